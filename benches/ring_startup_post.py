import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter, counting
from ringadc.records import read_wrdata, setting

LEVELS = ("0.6", "1.0")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    worst = 0.0
    for level in LEVELS:
        record = read_wrdata(folder / f"ring_startup_{level}")
        time = record["time"]
        enable = counting.crossings(time, record["v(en)"], vdd / 2, +1)
        if enable.size != 1:
            raise counting.MeasureError(f"ring_startup_{level}: expected one enable edge, found {enable.size}")
        for ring in converter.RINGS:
            settled = 0.0
            for tap in range(converter.TAPS):
                value = record[f"v(xdut.tap_{ring}{tap})"]
                after = enable[0] + counting.settle_time(time, value, vdd / 2, enable[0], tail=3)
                # full swing: every later sample reaches within 10% of each rail
                tail = value[time >= after]
                if tail.min() > 0.1 * vdd or tail.max() < 0.9 * vdd:
                    raise counting.MeasureError(f"ring_startup_{level}: tap_{ring}{tap} never swings rail to rail")
                settled = max(settled, after - enable[0])
            print(f"settle_{ring}_{level.replace('.', 'p')}_ns = {settled * 1e9:.3f}")
            worst = max(worst, settled)
    print(f"settle_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main()
