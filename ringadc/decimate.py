"""Replaying FDC bits through the decimator RTL in Icarus, and the reference sinc-squared filter."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/decimator.sv", ROOT / "benches/decimator_replay.sv"]
RATIO = 25


class ReplayError(RuntimeError):
    """The RTL could not be built or run on the given bits."""


def replay(bits_a, bits_b, folder):
    """Decimated words of the RTL for the per-clock FDC reads of rings A and B (arrays of shape clocks x 5).

    Each read is the ring's taps as the FDC puts them out, and the decimator counts the taps that change
    between two reads. Bit k of each ring drives fdc_a[k] and fdc_b[k].
    """
    bits_a, bits_b = np.asarray(bits_a, int), np.asarray(bits_b, int)
    if bits_a.shape != bits_b.shape or bits_a.ndim != 2 or bits_a.shape[1] != 5 or not bits_a.size:
        raise ReplayError("the bits of both rings must be arrays of clocks x 5 of one shape")
    if not np.all(np.isin(bits_a, (0, 1))) or not np.all(np.isin(bits_b, (0, 1))):
        raise ReplayError("FDC bits must be 0 or 1")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ReplayError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["".join(str(bit) for bit in list(row_a[::-1]) + list(row_b[::-1])) for row_a, row_b in zip(bits_a, bits_b)]
    (folder / "bits.mem").write_text("\n".join(lines) + "\n")
    image = folder / "replay.vvp"
    _call(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], folder)
    _call(["vvp", "-n", str(image), f"+bits={folder / 'bits.mem'}", f"+words={folder / 'words.txt'}", f"+clocks={len(lines)}"], folder)
    text = (folder / "words.txt").read_text().split()
    if not text:
        raise ReplayError(f"{folder / 'words.txt'}: the decimator gave no word")
    return np.array([int(word) for word in text])


def _call(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise ReplayError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")


def sinc2(difference, ratio=RATIO):
    """Reference sinc-squared decimation: the sum of ratio x ratio triangular taps, one word every ratio clocks."""
    kernel = np.convolve(np.ones(ratio), np.ones(ratio))
    filtered = np.convolve(np.asarray(difference, float), kernel)[: len(difference)]
    return filtered[ratio - 1::ratio]
