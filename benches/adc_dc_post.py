import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter
from ringadc.records import read_wrdata, setting

LEVELS = ("0.6", "0.7", "0.8", "0.9", "1.0")
FIRST_CLOCK = 12
CLOCKS = 100


def suffix(level):
    return level.replace(".", "p")


def frequencies(record, vdd, span, level):
    point = {}
    for ring in converter.RINGS:
        point[f"f_{ring}"] = converter.ring_frequency(record, ring, vdd, span)
        print(f"f_{ring}_{suffix(level)}_mhz = {point[f'f_{ring}'] / 1e6:.3f}")
    return point


def ring_nodes(record, span, level):
    inside = (record["time"] > span.start) & (record["time"] <= span.stop)
    for ring in converter.RINGS:
        print(f"vring_{ring}_{suffix(level)} = {record[f'v(xdut.xcore.ring_{ring})'][inside].mean():.4f}")


def counts(record, vdd, span):
    point = {}
    for ring in converter.RINGS:
        point[f"count_{ring}"], point[f"edges_{ring}"] = converter.ring_counts(record, ring, vdd, span)
    point["phase"] = min(converter.ring_shortest_phase(record, ring, vdd, span) for ring in converter.RINGS)
    return point


def sampler(record, vdd, span):
    edges = [converter.ring_edge_times(record, ring, vdd, span) for ring in converter.RINGS]
    return {
        "rise": max(rise for rise, _ in edges),
        "fall": max(fall for _, fall in edges),
        "latest": converter.fdc_latest_change(record, vdd, span),
    }


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    points = {}
    for level in LEVELS:
        record = read_wrdata(folder / f"adc_dc_{level}")
        span = converter.window(record, "v(xdut.clk_int)", vdd, FIRST_CLOCK, CLOCKS)
        ring_nodes(record, span, level)
        point = frequencies(record, vdd, span, level) | counts(record, vdd, span) | sampler(record, vdd, span)
        # vin and vref deliver power at their sources, ahead of their series resistors
        supplies = {"i(vvdd)": vdd, "i(vvin)": "v(vin_source)", "i(vvref)": "v(vref_source)"}
        point["power"] = converter.mean_power(record, supplies, span.start, span.stop)
        points[float(level)] = point
    for name, value in (converter.dc_figures(points) | converter.sampler_figures(points)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
