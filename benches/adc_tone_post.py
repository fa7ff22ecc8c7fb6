import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter, counting, decimate, spectrum
from ringadc.records import read_wrdata, setting

RATE = 10e6
BAND = 2.5e6
TONE = 468.75e3
SETTLING_WORDS = 4
WORDS = 64
CLOCKS = 1715
# both rings are at full swing by then (ring_startup gives at most 50 ns after enable at 5 ns)
AUDIT_FIRST_CLOCK = 25
# the bin a Hann window gives each neighbour of a coherent tone, as a share of the centre bin's power
HANN_SIDE = 0.25
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "g": 1e9}


def spice_number(text):
    """A SPICE value such as 156.25k or 1.5meg."""
    word = text.strip().lower()
    for suffix, scale in SUFFIXES.items():
        if word.endswith(suffix):
            return float(word[:-len(suffix)]) * scale
    return float(word)


def tone_bin(tone, rate=RATE, words=WORDS):
    """The bin of a coherent tone in the record; a tone off the bin grid is an error."""
    exact = tone / rate * words
    if round(exact) < 1 or abs(exact - round(exact)) > 1e-6:
        raise counting.MeasureError(f"a tone of {tone:g} Hz is not coherent in {words} words at {rate:g} words/s")
    return int(round(exact))


def tone_spectrum(words, bin_index):
    """SNDR and HD3 in the band; a tone in bin 1 shares bin 0 with DC and with its own image under the Hann window.

    In bin 1 the tone is read from bins 1 and 2 and HD3 from bin 3 alone, each scaled to the three bins of a
    coherent tone, and the noise from bin 3 up.
    """
    if bin_index != 1:
        return spectrum.sndr(words, RATE, BAND, tone_bin=bin_index, halfwidth=1, dc_bins=1)
    words = np.asarray(words, float)
    power = spectrum.power_spectrum(words)
    last = int(np.floor(BAND / RATE * words.size))
    whole = 1 + 2 * HANN_SIDE
    signal = float(np.sum(power[1:3])) * whole / (1 + HANN_SIDE)
    noise = float(np.sum(power[3:last + 1]))
    third = float(power[3]) * whole
    if signal <= 0 or noise <= 0:
        raise spectrum.SpectrumError("the record holds no tone or no noise")
    return spectrum.Result(sndr_db=10 * np.log10(signal / noise), hd3_dbc=10 * np.log10(third / signal) if third > 0 else float("-inf"),
                           signal_bin=1, signal_power=signal, noise_power=noise)


def clock_edges(time, taps, rising, level):
    """Tap crossings of level in each clock (rising[k], rising[k + 1]], as an array of clocks x taps."""
    counts = np.zeros((len(rising) - 1, len(taps)), int)
    for index, wave in enumerate(taps):
        crossing = counting.crossings(time, wave, level)
        inside = crossing[(crossing > rising[0]) & (crossing <= rising[-1])]
        counts[:, index] = np.bincount(np.searchsorted(rising, inside) - 1, minlength=len(rising) - 1)
    return counts


def edge_audit(bits, edges):
    """Edges counted from the FDC reads (bits) against tap edges, clock by clock (arrays of clocks x taps).

    An edge that lands near a clock edge can be read one clock early or late, which shows as a bit missing in
    one clock and an extra bit in the next. Such neighbouring pairs are slips and cancel. What is left is a lost
    edge (an edge with no bit) or an extra bit. Differences in the first and last clock are left out, because
    their pair can lie outside the record. Returns the clocks where any tap differs, the slips, the lost
    edges, the extra bits and the edges counted.
    """
    bits, edges = np.asarray(bits, int), np.asarray(edges, int)
    if bits.shape != edges.shape or bits.ndim != 2 or bits.shape[0] < 3:
        raise counting.MeasureError("the audit needs bits and edges of one shape over three or more clocks")
    difference = (bits - edges)[1:-1].copy()
    differing = int(np.count_nonzero(np.any(difference != 0, axis=1)))
    slips = 0
    for tap in range(difference.shape[1]):
        column = difference[:, tap]
        for clock in range(column.size - 1):
            if column[clock] != 0 and column[clock + 1] == -column[clock] and abs(column[clock]) == 1:
                column[clock] = column[clock + 1] = 0
                slips += 1
    return {
        "edge_clocks_differing": differing,
        "edge_slips": slips,
        "lost_edges": int(-np.sum(difference[difference < 0])),
        "extra_bits": int(np.sum(difference[difference > 0])),
        "tap_edges": int(np.sum(edges[1:-1])),
    }


def output_delays(time, outputs, rising, level):
    """Latest change of any FDC output after the rising clock edge before it (s)."""
    latest = 0.0
    for wave in outputs:
        change = counting.crossings(time, wave, level)
        change = change[(change > rising[0]) & (change <= rising[-1])]
        if change.size:
            latest = max(latest, float(np.max(change - rising[np.searchsorted(rising, change) - 1])))
    return latest


def audit(record, vdd, first=AUDIT_FIRST_CLOCK, count=CLOCKS - AUDIT_FIRST_CLOCK):
    """Lost edges over count clocks from rising clock edge first, for both rings and all taps together."""
    time = record["time"]
    span = converter.window(record, "v(xdut.clk_int)", vdd, first, count)
    rising = counting.crossings(time, record["v(xdut.clk_int)"], vdd / 2, +1)
    rising = rising[(rising >= span.start) & (rising <= span.stop)]
    names = [(ring, tap) for ring in converter.RINGS for tap in range(converter.TAPS)]
    missing = [name for ring, tap in names for name in (f"v(fdc_{ring}{tap})", f"v(xdut.tap_{ring}{tap})") if name not in record]
    if missing:
        raise counting.MeasureError(f"the record holds no {', '.join(missing)}")
    counted = np.stack([counting.fdc_edges(time, record[f"v(fdc_{ring}{tap})"], span.instants, vdd / 2) for ring, tap in names], axis=1)
    edges = clock_edges(time, [record[f"v(xdut.tap_{ring}{tap})"] for ring, tap in names], rising, vdd / 2)
    figures = edge_audit(counted, edges)
    figures["fdc_delay_max_ns"] = output_delays(time, [record[f"v(fdc_{ring}{tap})"] for ring, tap in names], rising, vdd / 2) * 1e9
    return figures


def decimated(bits, folder):
    """The record's words from the RTL, for the reads of each ring's FDC outputs (reads x 5)."""
    words = decimate.replay(bits["a"], bits["b"], folder)
    if words.size < SETTLING_WORDS + WORDS:
        raise decimate.ReplayError(f"the decimator gave {words.size} words, {SETTLING_WORDS + WORDS} are needed")
    return words[SETTLING_WORDS:SETTLING_WORDS + WORDS]


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    # signoff hands the tone over only when a run sets it (--at tone=...); otherwise the deck's own holds
    tone = spice_number(os.environ["SIGNOFF_TONE"]) if os.environ.get("SIGNOFF_TONE", "").strip() else TONE
    bin_index = tone_bin(tone)
    record = read_wrdata(folder / "adc_tone")
    span = converter.window(record, "v(xdut.clk_int)", vdd, 0, CLOCKS)
    bits = {}
    for ring in converter.RINGS:
        bits[ring] = np.stack([counting.fdc_bits(record["time"], record[f"v(fdc_{ring}{tap})"], span.instants, vdd / 2)
                               for tap in range(converter.TAPS)], axis=1)
    record_words = decimated(bits, folder / "replay")
    np.savetxt(folder / "words.txt", record_words, fmt="%d")
    result = tone_spectrum(record_words, bin_index)

    # the same record with each FDC read replaced by its tap at the rising clock edge before, which leaves out
    # every edge that the FDC lost or moved
    rising = counting.crossings(record["time"], record["v(xdut.clk_int)"], vdd / 2, +1)
    rising = rising[(rising >= span.start) & (rising <= span.stop)]
    ideal = {ring: np.stack([counting.fdc_bits(record["time"], record[f"v(xdut.tap_{ring}{tap})"], rising, vdd / 2)
                             for tap in range(converter.TAPS)], axis=1)
             for ring in converter.RINGS}
    edges_result = tone_spectrum(decimated(ideal, folder / "replay_edges"), bin_index)
    print(f"tone_bin = {bin_index}")
    print(f"word_peak = {np.max(np.abs(record_words))}")
    for name, value in audit(record, vdd).items():
        print(f"{name} = {value:.6g}")
    print(f"edges_sndr_db = {edges_result.sndr_db:.3f}")
    print(f"edges_hd3_dbc = {edges_result.hd3_dbc:.3f}")
    print(f"hd3_dbc = {result.hd3_dbc:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")


if __name__ == "__main__":
    main()
