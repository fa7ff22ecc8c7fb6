import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import model, spectrum

# closed form: Yoder, Ismail and Khalil, VCO-Based Quantizers Using Frequency-to-Digital and Time-to-Digital
# Converters, section 2.2, equation 2.17, SQNR = 9 fs^3 (2 N Ts Kv Am)^2 / (4 pi^2 fb^3). With N = 5,
# Ts = 4 ns, Kv = 150 MHz/V, Am = 0.178 V and fb = 2.5 MHz it gives 54.2 dB for one ring. A minus B doubles
# the signal and adds two independent quantization errors, so the pair gives 57.2 dB.
KV = 150e6
CLOCK = 250e6
BANDS = (2.5e6, 1.25e6)
DBFS = -1.0
TONE = 200e3
CLOCKS = 1 << 17

# one start alone reads within about 0.5 dB of the pool of four, and the pool lands about 1 dB above the
# closed form because the error of a slowly swept ring is not white.


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build" / "model_ideal")
    results = {band: [] for band in BANDS}
    for phase_a, phase_b in model.START_PHASES:
        parameters = model.Parameters(phase_a=phase_a, phase_b=phase_b)
        for band, result in zip(BANDS, model.count_sndr(parameters, folder, CLOCKS, BANDS, dbfs=DBFS, tone_hz=TONE, clock_hz=CLOCK)):
            results[band].append(result)

    sqnr = {band: model.pooled_sndr(results[band]) for band in BANDS}
    spread = [result.sndr_db for result in results[BANDS[0]]]
    closed_form = model.closed_form_sqnr(model.TAPS, CLOCK, KV, model.amplitude(DBFS), BANDS[0]) + 10 * math.log10(2)
    print(f"closed_form_db = {closed_form:.3f}")
    print(f"sqnr_spread_db = {max(spread) - min(spread):.3f}")
    print(f"octave_gain_db = {sqnr[BANDS[1]] - sqnr[BANDS[0]]:.3f}")
    print(f"sqnr_db = {sqnr[BANDS[0]]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"model_ideal: {error}")
