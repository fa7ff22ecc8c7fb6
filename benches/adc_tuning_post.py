import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adc_dc_post import FIRST_CLOCK, LEVELS, frequencies, ring_nodes
from ringadc import converter
from ringadc.records import read_wrdata, setting

# a ring near 20 MHz still gives three rising edges a tap in 50 clocks
CLOCKS = 50


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    points = {}
    for level in LEVELS:
        record = read_wrdata(folder / f"adc_tuning_{level}")
        span = converter.window(record, "v(xdut.clk_int)", vdd, FIRST_CLOCK, CLOCKS, reads=False)
        ring_nodes(record, span, level)
        points[float(level)] = frequencies(record, vdd, span, level)
    for name, value in converter.curve_figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
