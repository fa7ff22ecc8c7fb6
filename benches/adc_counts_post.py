import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adc_dc_post import CLOCKS, FIRST_CLOCK, counts, frequencies, sampler
from ringadc import converter
from ringadc.records import read_wrdata, setting

LEVELS = ("0.6", "0.8", "1.0")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    points = {}
    for level in LEVELS:
        record = read_wrdata(folder / f"adc_counts_{level}")
        span = converter.window(record, "v(xdut.clk_int)", vdd, FIRST_CLOCK, CLOCKS)
        points[float(level)] = frequencies(record, vdd, span, level) | counts(record, vdd, span) | sampler(record, vdd, span)
    tuning = converter.tuning_figures(points)
    for name, value in ({"fmax_mhz": tuning["fmax_mhz"], "fmin_mhz": tuning["fmin_mhz"]} | converter.count_figures(points) | converter.sampler_figures(points)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
