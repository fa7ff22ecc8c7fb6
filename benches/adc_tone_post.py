import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter, counting, decimate, spectrum
from ringadc.records import read_wrdata, setting

RATE = 10e6
BAND = 2.5e6
TONE_BIN = 3
SETTLING_WORDS = 4
WORDS = 64
CLOCKS = 1715


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    record = read_wrdata(folder / "adc_tone")
    span = converter.window(record, "v(xdut.clk_int)", vdd, 0, CLOCKS)
    bits = {}
    for ring in converter.RINGS:
        bits[ring] = np.stack([counting.fdc_bits(record["time"], record[f"v(fdc_{ring}{tap})"], span.instants, vdd / 2)
                               for tap in range(converter.TAPS)], axis=1)
    words = decimate.replay(bits["a"], bits["b"], folder / "replay")
    if words.size < SETTLING_WORDS + WORDS:
        raise decimate.ReplayError(f"the decimator gave {words.size} words, {SETTLING_WORDS + WORDS} are needed")
    record_words = words[SETTLING_WORDS:SETTLING_WORDS + WORDS]
    np.savetxt(folder / "words.txt", record_words, fmt="%d")
    result = spectrum.sndr(record_words, RATE, BAND, tone_bin=TONE_BIN, halfwidth=1, dc_bins=1)
    print(f"word_peak = {np.max(np.abs(record_words))}")
    print(f"hd3_dbc = {result.hd3_dbc:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")


if __name__ == "__main__":
    main()
