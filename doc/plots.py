"""Datasheet plots from a finished sign-off run: tuning curves, the tt tone on transistors and the model at its worst corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringadc.model import SETTLING_WORDS
from ringadc.spectrum import power_spectrum

RUN = ROOT / "build/signoff/ringadc/spec"
PLOTS = ROOT / "doc/plots"
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = (0.6, 0.7, 0.8, 0.9, 1.0)


def tuning():
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        text = (RUN / "adc_dc" / corner / "post.log").read_text()
        for ring, colour in (("a", "tab:blue"), ("b", "tab:red")):
            values = [float(re.search(rf"^f_{ring}_{str(level).replace('.', 'p')}_mhz = (\S+)", text, re.M)[1]) for level in LEVELS]
            axes.plot(LEVELS, values, style, color=colour, marker="o", markersize=3, label=f"ring {ring.upper()}, {corner}")
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Tuning curves, extracted ring_core, adc_dc")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning.png", dpi=110)


def spectrum_plot(words, title, path):
    power = power_spectrum(words)
    frequency = np.arange(power.size) * 10e6 / words.size / 1e6
    decibels = 10 * np.log10(np.maximum(power, 1e-30) / np.max(power))
    figure, axes = plt.subplots(figsize=(5, 3.4))
    short = words.size <= 256
    axes.plot(frequency, decibels, marker="o" if short else None, markersize=3, linewidth=1 if short else 0.6)
    axes.axvline(2.5, color="gray", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-100 if short else -130, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def tone():
    words = np.loadtxt(RUN / "adc_tone" / "tt" / "words.txt")
    spectrum_plot(words, "adc_tone, -1 dBFS, 64 words, extracted ring_core, tt", PLOTS / "tone_spectrum.png")


def worst_model_corner():
    """The corner whose adc_model run gave the lowest SNDR, and that SNDR."""
    figures = {}
    for corner in CORNERS:
        text = (RUN / "adc_model" / corner / "command.log").read_text()
        figures[corner] = float(re.search(r"^sndr_db = (\S+)", text, re.M)[1])
    corner = min(figures, key=figures.get)
    return corner, figures[corner]


def model_spectrum():
    corner, sndr = worst_model_corner()
    # the model's first words hold the filter's settling
    words = np.loadtxt(RUN / "adc_model" / corner / "model" / "words.txt")[SETTLING_WORDS:]
    spectrum_plot(words, f"adc_model at {corner}, -1 dBFS, {words.size} words, SNDR {sndr:.1f} dB", PLOTS / "model_spectrum.png")
    print(f"worst model corner: {corner}, parameters in {RUN / 'adc_model' / corner / 'model_parameters.json'}")


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    tuning()
    tone()
    model_spectrum()
