import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter
from ringadc.counting import MeasureError
from ringadc.records import read_wrdata, setting

TAP = "v(tap_{ring}{tap})"

# en rises at 5 ns and both rings reach full swing within 40 ns of it.
# each window stops at its input's tran stop in the deck.
START = 50e-9
STOPS = {"0.6": 220e-9, "0.7": 180e-9, "0.8": 160e-9, "0.9": 180e-9, "1.0": 220e-9}


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    points = {}
    taps = [TAP.format(ring=ring, tap=tap) for ring in converter.RINGS for tap in range(converter.TAPS)]
    for level, stop in STOPS.items():
        record = read_wrdata(folder / f"core_dc_{level}", taps)
        if record["time"][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"core_dc_{level} ends at {record['time'][-1] * 1e9:.1f} ns, before its window ends at {stop * 1e9:.0f} ns")
        window = converter.Window(START, stop, None)
        point = {}
        for ring in converter.RINGS:
            point[f"f_{ring}"] = converter.ring_frequency(record, ring, vdd, window, tap=TAP)
            print(f"f_{ring}_{level.replace('.', 'p')}_mhz = {point[f'f_{ring}'] / 1e6:.3f}")
        points[float(level)] = point
    for name, value in converter.tuning_figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
