import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter, counting
from ringadc.records import read_wrdata, setting

LEVELS = ("0.6", "1.0")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    worst = worst_period = 0.0
    for level in LEVELS:
        record = read_wrdata(folder / f"ring_startup_{level}")
        time = record["time"]
        enable = counting.crossings(time, record["v(en)"], vdd / 2, +1)
        if enable.size != 1:
            raise counting.MeasureError(f"ring_startup_{level}: expected one enable edge, found {enable.size}")
        for ring in converter.RINGS:
            swing = period = 0.0
            for tap in range(converter.TAPS):
                value = record[f"v(xdut.tap_{ring}{tap})"]
                swing = max(swing, counting.first_full_swing(time, value, 0.1 * vdd, 0.9 * vdd, enable[0]) - enable[0])
                # the ring must keep running, so its periods are judged too
                period = max(period, counting.settle_time(time, value, vdd / 2, enable[0], tail=3))
            suffix = f"{ring}_{level.replace('.', 'p')}"
            print(f"settle_{suffix}_ns = {swing * 1e9:.3f}")
            print(f"period_settle_{suffix}_ns = {period * 1e9:.3f}")
            worst, worst_period = max(worst, swing), max(worst_period, period)
    print(f"period_settle_ns = {worst_period * 1e9:.3f}")
    print(f"settle_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main()
