import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter, counting, fitting, model
from ringadc.records import RecordError, read_wrdata, setting

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("0.6", "0.7", "0.8", "0.9", "1.0")
FIRST_CLOCK = 12
CLOCKS = 100


def transistor_deck(folder, header, netlist):
    """adc_dc's deck with the corner's models and cells in place of the project's own, written into folder."""
    top = [line for line in (ROOT / "spice/ringadc.spice").read_text().splitlines() if not line.lower().startswith(".include")]
    (folder / "ringadc_top.spice").write_text("\n".join(top) + "\n")
    # the header sets vdd for the corner, so the deck's own default must go
    text = re.sub(r"(?m)^\.param vdd=.*\n", "", (ROOT / "benches/adc_dc.sp").read_text())
    for old, new in ((".include ../spice/ringadc.spice", f".include {header}\n.include {netlist}\n.include ringadc_top.spice"),
                     (".include fdc_loads.spice", f".include {ROOT}/benches/fdc_loads.spice"),
                     (".control", ".control\nset num_threads=1")):
        if old not in text:
            raise fitting.FitError(f"adc_dc.sp no longer holds '{old}'")
        text = text.replace(old, new, 1)
    (folder / "adc_dc.sp").write_text(text)


def transistor_counts(folder, vdd):
    """A minus B over the 100 clocks that adc_dc counts, at each input."""
    counts = {}
    for level in LEVELS:
        record = read_wrdata(folder / f"adc_dc_{level}")
        span = converter.window(record, "v(xdut.clk_int)", vdd, FIRST_CLOCK, CLOCKS)
        bits = {ring: converter.ring_counts(record, ring, vdd, span)[0] for ring in converter.RINGS}
        counts[float(level)] = bits["a"] - bits["b"]
    return counts


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")

    # the model is fitted without noise, because the transistor run has none, and without the lag, because a
    # DC input leaves the lag nothing to do
    fit = fitting.run_fit(folder / "fit", header, netlist, vdd, 2.5e6, 2.4e3, with_noise=False, with_lag=False)
    model.save(fit.parameters, folder / "model_parameters.json")

    transistor_deck(folder, header, netlist)
    fitting.simulate(folder, "adc_dc.sp")
    transistors = transistor_counts(folder, vdd)

    span = transistors[1.0] - transistors[0.6]
    if span <= 0:
        raise fitting.FitError(f"the transistors give a span of {span} counts")
    worst = 0
    for level, count in transistors.items():
        predicted = model.dc_difference(fit.parameters, folder / "model", level, clocks=CLOCKS)
        name = f"{level:.1f}".replace(".", "p")
        print(f"count_transistors_{name} = {count}")
        print(f"count_model_{name} = {predicted}")
        worst = max(worst, abs(predicted - count))
    print(f"span_counts = {span}")
    print(f"error_pct_span = {worst / span * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (fitting.FitError, model.ModelError, counting.MeasureError, RecordError) as error:
        sys.exit(f"adc_agreement: {error}")
