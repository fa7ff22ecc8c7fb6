import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter
from ringadc.records import read_wrdata, setting

LEVELS = ("0.6", "0.7", "0.8", "0.9", "1.0")
TAP = "v(tap_{ring}{tap})"

# en rises at 5 ns and both rings reach full swing within 40 ns of it
WINDOW = converter.Window(50e-9, 300e-9, None)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    points = {}
    for level in LEVELS:
        taps = [TAP.format(ring=ring, tap=tap) for ring in converter.RINGS for tap in range(converter.TAPS)]
        record = read_wrdata(folder / f"core_dc_{level}", taps)
        point = {}
        for ring in converter.RINGS:
            point[f"f_{ring}"] = converter.ring_frequency(record, ring, vdd, WINDOW, tap=TAP)
            print(f"f_{ring}_{level.replace('.', 'p')}_mhz = {point[f'f_{ring}'] / 1e6:.3f}")
        points[float(level)] = point
    for name, value in converter.tuning_figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
