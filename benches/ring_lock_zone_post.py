import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter, lock_zone
from ringadc.records import read_wrdata, setting

INPUT = "v(vin_source)"
TAP = "v(tap_{ring}{tap})"

# en rises at 5 ns and both rings reach full swing within 40 ns of it. the stop is the deck's tran stop.
WINDOW = converter.Window(50e-9, 400e-9, None)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    taps = [TAP.format(ring=ring, tap=tap) for ring in converter.RINGS for tap in range(converter.TAPS)]

    levels, differences, nearest = {}, {}, []
    for label in lock_zone.OFFSETS:
        record = read_wrdata(folder / f"ring_lock_zone_{label}", [INPUT, *taps])
        levels[label] = lock_zone.input_level(record, INPUT)
        pair = lock_zone.ring_pair(record, vdd, WINDOW, tap=TAP)
        differences[label] = pair["f_a"] - pair["f_b"]
        if label in lock_zone.NEAREST:
            nearest.append(pair)
    x0, offsets = lock_zone.offsets(levels)
    figures = lock_zone.pulling_figures({offsets[label]: differences[label] for label in offsets})

    print(f"x0_v = {x0:.6f}")
    print(f"x0_offset_mv = {(x0 - converter.REFERENCE) * 1e3:.4f}")
    for label in lock_zone.OFFSETS:
        print(f"df_{label}_mhz = {differences[label] / 1e6:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")

    # resolution near x0, from the records 1 mV either side, where f_a + f_b is that of x0 to first order
    print(f"f_x0_mhz = {np.mean([pair['f_a'] + pair['f_b'] for pair in nearest]) / 2e6:.4f}")
    errors = [np.hypot(pair["error_a"], pair["error_b"]) for pair in nearest]
    print(f"df_resolution_khz = {np.sqrt(np.mean(np.square(errors))) / 1e3:.4g}")
    print(f"jitter_ps = {max(max(pair['jitter_a'], pair['jitter_b']) for pair in nearest) * 1e12:.4g}")


if __name__ == "__main__":
    main()
