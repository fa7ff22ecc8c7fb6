import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.adc_tone_post import TONE, spice_number, tone_bin, tone_spectrum
from ringadc import converter, counting
from ringadc.records import read_wrdata, setting

TAP = "v(tap_{ring}{tap})"
# one word of 25 clocks, and adc_tone's 64 words from clock 100 (the clock's first rising edge is at 2 ns)
BLOCK = 100e-9
FIRST = 2e-9 + 100 * 4e-9
WORDS = 64
HARMONICS = 3


def ring_frequencies(time, taps, level, bounds):
    """Mean frequency of one ring in each interval between neighbouring bounds (Hz).

    Every tap's rising edges and every tap's falling edges count whole cycles, so each gives the ring's
    phase, linearly interpolated between its edges, at the bounds. The ten phases are averaged.
    """
    bounds = np.asarray(bounds, float)
    phases = []
    for wave in taps:
        for direction in (+1, -1):
            edges = counting.crossings(time, wave, level, direction)
            if edges.size < 2 or edges[0] > bounds[0] or edges[-1] < bounds[-1]:
                raise counting.MeasureError("a tap's edges do not cover the blocks")
            phases.append(np.interp(bounds, edges, np.arange(edges.size)))
    return np.diff(np.mean(phases, axis=0)) / np.diff(bounds)


def tone_fit(values, centres, tone, harmonics=HARMONICS):
    """Mean, then amplitude and phase (rad, of a sine against sin(2 pi tone t)) of each harmonic, by least squares."""
    centres, values = np.asarray(centres, float), np.asarray(values, float)
    columns = [np.ones_like(centres)]
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * tone * centres
        columns += [np.sin(angle), np.cos(angle)]
    solution = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)[0]
    parts = [(float(np.hypot(solution[2 * order - 1], solution[2 * order])), float(np.arctan2(solution[2 * order], solution[2 * order - 1])))
             for order in range(1, harmonics + 1)]
    return float(solution[0]), parts


def ring_lag(values, centres, tone, sign):
    """Delay (s) of a ring's fundamental behind the input, and its HD3 (dBc); sign is -1 for the ring that falls."""
    _, parts = tone_fit(sign * np.asarray(values, float), centres, tone)
    (first, phase), _, (third, _) = parts
    if first <= 0:
        raise counting.MeasureError("the ring does not follow the tone")
    lag = -np.angle(np.exp(1j * phase)) / (2 * np.pi * tone)
    return float(lag), float(20 * np.log10(third / first)) if third > 0 else float("-inf")


def figures(record, vdd, tone):
    bounds = FIRST + BLOCK * np.arange(WORDS + 1)
    centres = bounds[:-1] + BLOCK / 2
    frequency = {}
    for ring in converter.RINGS:
        taps = [record[TAP.format(ring=ring, tap=index)] for index in range(converter.TAPS)]
        frequency[ring] = ring_frequencies(record["time"], taps, vdd / 2, bounds)
    result = {}
    for ring, sign in zip(converter.RINGS, (+1, -1)):
        result[f"lag_{ring}_ns"], result[f"hd3_{ring}_dbc"] = ring_lag(frequency[ring], centres, tone, sign)
        result[f"lag_{ring}_ns"] *= 1e9
    difference = frequency["a"] - frequency["b"]
    result["lag_difference_ns"] = ring_lag(difference, centres, tone, +1)[0] * 1e9
    spectrum = tone_spectrum(difference, tone_bin(tone))
    result["hd3_dbc"], result["sndr_db"] = spectrum.hd3_dbc, spectrum.sndr_db
    return result


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    # signoff hands the tone over only when a run sets it (--at tone=...); otherwise the deck's own holds
    tone = spice_number(os.environ["SIGNOFF_TONE"]) if os.environ.get("SIGNOFF_TONE", "").strip() else TONE
    record = read_wrdata(folder / "core_tone", [TAP.format(ring=ring, tap=index) for ring in converter.RINGS for index in range(converter.TAPS)])
    for name, value in figures(record, vdd, tone).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
