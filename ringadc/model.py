"""Behavioural model of the converter in Icarus: parameters, runs, and its DC and tone figures."""

import argparse
import dataclasses
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/ringadc_model.sv", ROOT / "rtl/decimator.sv"]
RINGS = ("a", "b")
TAPS = 5
COEFFICIENTS = 5
REFERENCE = 0.8
FULL_SCALE = 0.2
CLOCK = 250e6
RATIO = 25
SETTLING_WORDS = 4
IDEAL_RISE = [0.0, 0.4, 0.8, 0.2, 0.6]

# a noise-free record's quantization error depends on where each ring starts, so noise-free figures pool
# these starts of ring A and ring B (cycles)
START_PHASES = [(0.0, 0.25), (0.13, 0.71), (0.37, 0.06), (0.58, 0.92)]


class ModelError(RuntimeError):
    """The model could not be built or run, or gave no usable output."""


@dataclasses.dataclass
class Parameters:
    """Fitted description of both rings, ideal by default.

    curve_a and curve_b hold each ring's frequency against x = vin - 0.8 V, lowest power first (Hz, Hz/V, ...
    up to Hz/V^4). rise holds each tap's rising edge as a phase in cycles and high the share of a cycle for
    which the tap is high. phase is each ring's phase at the first clock, in cycles. The noise terms are
    one-sided densities of white frequency noise (Hz^2/Hz): difference_noise is that of fa - fb, applied
    half to each ring in antiphase, and common_noise is one shared term that moves ring A by common_scale_a
    times it and ring B by common_scale_b times it.

    lag_a and lag_b hold each ring's time constant (s) against x, lowest power first, through which that ring's
    frequency follows its curve. It is read where the input is now and taken as zero where the polynomial
    falls below zero. The default of zero keeps the model static.
    """

    curve_a: list = dataclasses.field(default_factory=lambda: [55e6, 150e6, 0.0, 0.0, 0.0])
    curve_b: list = dataclasses.field(default_factory=lambda: [55e6, -150e6, 0.0, 0.0, 0.0])
    rise_a: list = dataclasses.field(default_factory=lambda: list(IDEAL_RISE))
    rise_b: list = dataclasses.field(default_factory=lambda: list(IDEAL_RISE))
    high_a: list = dataclasses.field(default_factory=lambda: [0.5] * TAPS)
    high_b: list = dataclasses.field(default_factory=lambda: [0.5] * TAPS)
    phase_a: float = 0.0
    phase_b: float = 0.25
    difference_noise: float = 0.0
    common_noise: float = 0.0
    common_scale_a: float = 1.0
    common_scale_b: float = 1.0
    lag_a: list = dataclasses.field(default_factory=lambda: [0.0] * COEFFICIENTS)
    lag_b: list = dataclasses.field(default_factory=lambda: [0.0] * COEFFICIENTS)

    def __post_init__(self):
        for ring in RINGS:
            for name in (f"curve_{ring}", f"lag_{ring}"):
                values = _numbers(getattr(self, name), name)
                if not 1 <= len(values) <= COEFFICIENTS:
                    raise ModelError(f"{name} needs 1 to {COEFFICIENTS} coefficients, {len(values)} given")
                setattr(self, name, values + [0.0] * (COEFFICIENTS - len(values)))
            for name in (f"rise_{ring}", f"high_{ring}"):
                values = _numbers(getattr(self, name), name)
                if len(values) != TAPS:
                    raise ModelError(f"{name} needs {TAPS} values, {len(values)} given")
                setattr(self, name, values)
            if not all(0 < high < 1 for high in getattr(self, f"high_{ring}")):
                raise ModelError(f"high_{ring} must lie between 0 and 1 cycle")
        for name in ("phase_a", "phase_b", "difference_noise", "common_noise", "common_scale_a", "common_scale_b"):
            setattr(self, name, _numbers([getattr(self, name)], name)[0])
        if self.difference_noise < 0 or self.common_noise < 0:
            raise ModelError("noise densities cannot be negative")


@dataclasses.dataclass
class Stimulus:
    """Input vin = dc + amplitude sin(2 pi tone t) in volts and hertz, the clock and the noise seed."""

    dc: float = REFERENCE
    amplitude: float = 0.0
    tone_hz: float = 0.0
    clock_hz: float = CLOCK
    seed: int = 1

    def __post_init__(self):
        values = _numbers([self.dc, self.amplitude, self.tone_hz, self.clock_hz], "stimulus")
        if values[3] <= 0 or values[1] < 0 or values[2] < 0:
            raise ModelError("the clock must be positive and the amplitude and tone not negative")
        if not isinstance(self.seed, int) or self.seed < 0:
            raise ModelError(f"the seed must be a whole number, not {self.seed!r}")


@dataclasses.dataclass
class Output:
    words: np.ndarray
    counts_a: np.ndarray
    counts_b: np.ndarray


def _numbers(values, name):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ModelError(f"{name} must hold numbers, not {values!r}") from None
    if any(isinstance(value, bool) for value in values) or not all(math.isfinite(value) for value in numbers):
        raise ModelError(f"{name} must hold finite numbers, not {values!r}")
    return numbers


def load(path):
    """Parameters from a JSON file, which must name every field of Parameters and nothing else."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: the parameters must be one JSON object")
    fields = [field.name for field in dataclasses.fields(Parameters)]
    if missing := [name for name in fields if name not in data]:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if unknown := [name for name in data if name not in fields]:
        raise ModelError(f"{path}: unknown {', '.join(unknown)}")
    try:
        return Parameters(**data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def save(parameters, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dataclasses.asdict(parameters), indent=2) + "\n")
    return path


def noise_rms(density, clock_hz):
    """Rms of the frequency held over one clock whose phase steps match white noise of this one-sided density.

    Its phase gains a variance of density / 2 x Ts in each clock, and a held frequency gives rms^2 x Ts^2.
    """
    return math.sqrt(density * clock_hz / 2)


def plusargs(parameters, stimulus):
    arguments = {
        "clock_hz": stimulus.clock_hz, "dc": stimulus.dc, "amplitude": stimulus.amplitude, "tone_hz": stimulus.tone_hz,
        "difference_rms": noise_rms(parameters.difference_noise, stimulus.clock_hz),
        "common_rms": noise_rms(parameters.common_noise, stimulus.clock_hz),
    }
    for ring in RINGS:
        arguments[f"phase_{ring}"] = getattr(parameters, f"phase_{ring}")
        arguments[f"common_scale_{ring}"] = getattr(parameters, f"common_scale_{ring}")
        for name in ("curve", "lag", "rise", "high"):
            for index, value in enumerate(getattr(parameters, f"{name}_{ring}")):
                arguments[f"{name}_{ring}{index}"] = value
    return [f"+{name}={value!r}" for name, value in arguments.items()] + [f"+seed={stimulus.seed}"]


def build(folder):
    """The compiled model in folder, compiled again whenever a source is newer."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    if not image.is_file() or any(source.stat().st_mtime > image.stat().st_mtime for source in SOURCES):
        _call(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], folder)
    return image


def run(parameters, folder, words=0, clocks=0, stimulus=None, ring_b_silent=False):
    """Decimated words (one per dout_valid, from the first) and per-clock FDC counts of each ring.

    words asks for that many words and clocks for that many clocks of counts; either may be zero.
    """
    stimulus = stimulus or Stimulus()
    if not isinstance(parameters, Parameters):
        raise ModelError("the model needs Parameters")
    if words < 0 or clocks < 0 or words + clocks == 0:
        raise ModelError("ask for words, clocks of counts, or both")
    folder = Path(folder).resolve()
    image = build(folder)
    words_file, counts_file = folder / "words.txt", folder / "counts.txt"
    for stale in (words_file, counts_file):
        stale.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), *plusargs(parameters, stimulus), f"+words={words}", f"+clocks={clocks}"]
    if words:
        command.append(f"+words_file={words_file}")
    if clocks:
        command.append(f"+counts_file={counts_file}")
    if ring_b_silent:
        command.append("+ring_b_silent")
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    _call(command, folder)
    output = Output(np.zeros(0, int), np.zeros(0, int), np.zeros(0, int))
    if words:
        output.words = _read(words_file, words, 1)[:, 0]
    if clocks:
        counts = _read(counts_file, clocks, 2)
        if np.any(counts < 0) or np.any(counts > TAPS):
            raise ModelError(f"{counts_file}: a count lies outside 0 to {TAPS}")
        output.counts_a, output.counts_b = counts[:, 0], counts[:, 1]
    return output


def _read(path, rows, columns):
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no output")
    try:
        values = np.array([[int(item) for item in line.split()] for line in path.read_text().splitlines() if line.strip()])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if values.shape != (rows, columns):
        raise ModelError(f"{path}: {rows} rows of {columns} were expected, the model wrote {values.shape}")
    return values


def _call(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{command[0]}: {error}") from None
    text = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or "error" in text.lower():
        raise ModelError(f"{command[0]} failed: {text[-400:]}")


def dc_difference(parameters, folder, vin, clocks=100, clock_hz=CLOCK, ring_b_silent=False):
    """Sum of ring A's count less ring B's over the first clocks at a DC input."""
    output = run(parameters, folder, clocks=clocks, stimulus=Stimulus(dc=vin, clock_hz=clock_hz), ring_b_silent=ring_b_silent)
    return int(np.sum(output.counts_a) - np.sum(output.counts_b))


def coherent_tone(target_hz, rate, size):
    """The odd bin nearest target_hz in a record of size samples at rate, and its frequency."""
    step = rate / size
    tone_bin = max(1, int(round(target_hz / step)))
    if tone_bin % 2 == 0:
        tone_bin += 1 if target_hz / step >= tone_bin else -1
    return tone_bin, tone_bin * step


def amplitude(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def tone_sndr(parameters, folder, words=4096, band=2.5e6, dbfs=-1.0, tone_hz=200e3, clock_hz=CLOCK, seed=1, dc=REFERENCE):
    """SNDR of the decimated words for a coherent tone near tone_hz, Hann window, noise and distortion in [0, band]."""
    rate = clock_hz / RATIO
    tone_bin, tone = coherent_tone(tone_hz, rate, words)
    stimulus = Stimulus(dc=dc, amplitude=amplitude(dbfs), tone_hz=tone, clock_hz=clock_hz, seed=seed)
    record = run(parameters, folder, words=SETTLING_WORDS + words, stimulus=stimulus).words[SETTLING_WORDS:]
    return spectrum.sndr(record, rate, band, tone_bin=tone_bin, halfwidth=1, dc_bins=1), record


def count_sndr(parameters, folder, clocks, bands, dbfs=-1.0, tone_hz=200e3, clock_hz=CLOCK, seed=1, dc=REFERENCE):
    """SNDR of the undecimated A-minus-B count at the clock rate in each band, for a coherent tone near tone_hz."""
    tone_bin, tone = coherent_tone(tone_hz, clock_hz, clocks)
    stimulus = Stimulus(dc=dc, amplitude=amplitude(dbfs), tone_hz=tone, clock_hz=clock_hz, seed=seed)
    output = run(parameters, folder, clocks=clocks, stimulus=stimulus)
    difference = output.counts_a - output.counts_b
    return [spectrum.sndr(difference, clock_hz, band, tone_bin=tone_bin, halfwidth=1, dc_bins=1) for band in bands]


def quiet_tone(parameters, folder, words, tone_hz, band=2.5e6, dbfs=-1.0, clock_hz=CLOCK, phases=START_PHASES):
    """SNDR and HD3 (dB, dBc) of the decimated tone with the noise terms off, pooled over the rings' start phases.

    A transient of the transistors carries no device noise, so this is the figure to set beside one.
    """
    quiet = dataclasses.replace(parameters, difference_noise=0.0, common_noise=0.0)
    results = []
    for phase_a, phase_b in phases:
        start = dataclasses.replace(quiet, phase_a=phase_a, phase_b=phase_b)
        results.append(tone_sndr(start, folder, words=words, band=band, dbfs=dbfs, tone_hz=tone_hz, clock_hz=clock_hz)[0])
    hd3 = sum(result.signal_power * 10 ** (result.hd3_dbc / 10) for result in results)
    signal = sum(result.signal_power for result in results)
    return pooled_sndr(results), 10 * math.log10(hd3 / signal) if hd3 > 0 else float("-inf")


def pooled_sndr(results):
    """SNDR in dB of several records taken together: their signal powers over their noise powers."""
    if not results:
        raise ModelError("no record to pool")
    signal = sum(result.signal_power for result in results)
    noise = sum(result.noise_power for result in results)
    if not (math.isfinite(signal) and math.isfinite(noise)) or signal <= 0 or noise <= 0:
        raise ModelError(f"pooled records give signal {signal:g} and noise {noise:g}")
    return 10 * math.log10(signal / noise)


def closed_form_sqnr(taps, clock_hz, kv, amplitude, band):
    """SQNR in dB of one ring with an ideal FDC, first-order shaped white quantization error, sine input."""
    signal = (2 * taps / clock_hz * kv * amplitude) ** 2 / 2
    noise = 8 * math.pi ** 2 * band ** 3 / (36 * clock_hz ** 3)
    return 10 * math.log10(signal / noise)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringadc.model", description="Run the behavioural model once.")
    parser.add_argument("--params", help="parameter JSON (ideal when not given)")
    parser.add_argument("--out", default=str(ROOT / "build" / "model"), help="folder for the build and the outputs")
    parser.add_argument("--words", type=int, default=4096, help="decimated words after settling, 0 for none")
    parser.add_argument("--clocks", type=int, default=0, help="clocks of per-clock counts, 0 for none")
    parser.add_argument("--clock-hz", type=float, default=CLOCK)
    parser.add_argument("--dc", type=float, default=REFERENCE, help="input DC level (V)")
    parser.add_argument("--dbfs", type=float, default=-1.0, help="tone amplitude against the 0.2 V full scale")
    parser.add_argument("--tone-hz", type=float, default=200e3, help="moved to the nearest odd coherent bin, 0 for DC only")
    parser.add_argument("--band", type=float, default=2.5e6)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--ring-b-silent", action="store_true", help="hold ring B's FDC at zero")
    for field in dataclasses.fields(Parameters):
        parser.add_argument("--" + field.name.replace("_", "-"), help="overrides the parameter file; lists with commas")
    options = parser.parse_args(arguments)

    parameters = load(options.params) if options.params else Parameters()
    for field in dataclasses.fields(Parameters):
        given = getattr(options, field.name)
        if given is not None:
            value = given.split(",") if isinstance(getattr(parameters, field.name), list) else given
            parameters = dataclasses.replace(parameters, **{field.name: value})

    folder = Path(options.out)
    words = options.words
    rate = options.clock_hz / RATIO
    tone_bin, tone = coherent_tone(options.tone_hz, rate, words) if options.tone_hz and words else (None, options.tone_hz)
    if options.tone_hz and options.clocks and not words:
        tone_bin, tone = coherent_tone(options.tone_hz, options.clock_hz, options.clocks)
    stimulus = Stimulus(dc=options.dc, amplitude=amplitude(options.dbfs) if tone else 0.0, tone_hz=tone,
                        clock_hz=options.clock_hz, seed=options.seed)
    save(parameters, folder / "parameters.json")
    output = run(parameters, folder, words=SETTLING_WORDS + words if words else 0, clocks=options.clocks,
                 stimulus=stimulus, ring_b_silent=options.ring_b_silent)
    print(f"tone_hz = {tone:.6g}")
    if words:
        record = output.words[SETTLING_WORDS:]
        np.savetxt(folder / "record.txt", record, fmt="%d")
        print(f"word_mean = {np.mean(record):.3f}")
        if tone:
            print(f"sndr_db = {spectrum.sndr(record, rate, options.band, tone_bin=tone_bin).sndr_db:.3f}")
    if options.clocks:
        print(f"count_a_mean = {np.mean(output.counts_a):.5f}")
        print(f"count_b_mean = {np.mean(output.counts_b):.5f}")
        if tone and not words:
            difference = output.counts_a - output.counts_b
            print(f"sqnr_db = {spectrum.sndr(difference, options.clock_hz, options.band, tone_bin=tone_bin).sndr_db:.3f}")
    print(f"outputs in {folder}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"model: {error}")
