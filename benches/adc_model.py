import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from ringadc import counting, fitting, model, spectrum
from ringadc.converter import FULL_SCALE, fit_zero
from ringadc.records import RecordError, setting

WORDS = 4096
BAND = 2.5e6
OUTPUT_RATE = model.CLOCK / model.RATIO
TONE = 200e3
DBFS = -1.0

# adc_tone's record on transistors: 64 words after four to settle, the tone in bin 3
TONE_RECORD_WORDS = 64
TONE_RECORD_HZ = 3 * OUTPUT_RATE / TONE_RECORD_WORDS

# word per hertz of fa - fb: the sinc-squared gain of 625 times ten FDC edges a ring period, per clock of 4 ns
WORD_PER_HZ = model.RATIO ** 2 * 2 * model.TAPS / model.CLOCK
# the architecture's planned Kv of each ring at tt, which makes the nominal gain 9250 word/V. gain_error_pct
# is the untrimmed gain against that design value, never against an earlier run.
DESIGN_KV = 185e6
NOMINAL_GAIN = 2 * DESIGN_KV * WORD_PER_HZ


def gain_offset(curve_a, curve_b):
    """Word gain (word/V) of the end-point chord of fa - fb over the span, and the input (V) where fa = fb."""
    difference = np.subtract(curve_a, curve_b)
    ends = np.polynomial.polynomial.polyval([-FULL_SCALE, FULL_SCALE], difference)
    return (ends[1] - ends[0]) / (2 * FULL_SCALE) * WORD_PER_HZ, fit_zero(difference, -FULL_SCALE, FULL_SCALE)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # the lowest bin of the record is the band's lower edge, because the FFT puts what lies below it at DC
    fit = fitting.run_fit(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), vdd, BAND, OUTPUT_RATE / WORDS)
    fitting_file = folder / "model_parameters.json"
    model.save(fit.parameters, fitting_file)

    result, _ = model.tone_sndr(fit.parameters, folder / "model", words=WORDS, band=BAND, dbfs=DBFS, tone_hz=TONE, seed=seed)

    record_sndr, record_hd3 = model.quiet_tone(fit.parameters, folder / "model", TONE_RECORD_WORDS, TONE_RECORD_HZ, band=BAND, dbfs=DBFS)

    gain, offset = gain_offset(fit.curves["a"], fit.curves["b"])

    for ring in ("a", "b"):
        print(f"fit_f_{ring}_mhz = {fit.curves[ring][0] / 1e6:.4f}")
        print(f"fit_slope_{ring}_mhz_per_v = {fit.curves[ring][1] / 1e6:.3f}")
    print(f"tap_edge_skew_pct = {fitting.edge_skew(fit.timing) * 100:.3f}")
    print(f"noise_estimate_uv = {fit.noise['difference_uv']:.2f}")
    print(f"noise_common_estimate_uv = {fit.noise['common_uv']:.2f}")
    print(f"gain_word_per_v = {gain:.1f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"gain_error_pct = {(gain / NOMINAL_GAIN - 1) * 100:.3f}")
    print(f"tone_record_hd3_dbc = {record_hd3:.2f}")
    print(f"tone_record_sndr_db = {record_sndr:.3f}")
    print(f"hd3_dbc = {result.hd3_dbc:.2f}")
    print(f"sndr_db = {result.sndr_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (fitting.FitError, model.ModelError, spectrum.SpectrumError, counting.MeasureError, RecordError) as error:
        sys.exit(f"adc_model: {error}")
