"""Model parameters fitted from transistor runs: ring curves and tap skews from tap edges, noise from .noise."""

import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import counting, model, records
from .converter import REFERENCE, RINGS, TAPS, tuning_fit

ROOT = Path(__file__).resolve().parent.parent
# five inputs set the degree-4 curve that the model carries
LEVELS = tuple(round(0.6 + 0.1 * step, 2) for step in range(5))
DEGREE = 4
# span over which the lag's curve is sampled for the model's polynomial (V either side of the reference)
LAG_SPAN = 0.2
RING_SOURCE_GATES = ("pdiode_a", "pdiode_b", "pcas")
FRONT_END = ("xgm", "xbias", "xdivider_in", "xdivider_ref")
NOISE_OUTPUTS = ("a", "b", "difference")


class FitError(RuntimeError):
    """A record, netlist or noise report that does not hold what the fit needs."""


@dataclasses.dataclass
class RingTiming:
    """One ring at one input: frequency (Hz), each tap's rising edge as a phase after tap 0's, and each tap's high share."""

    frequency: float
    rise: list
    high: list


def level_name(level):
    return f"{level:.4f}"


def deck(template, replacements):
    """The template's text with each @NAME@ replaced; a placeholder left over is an error."""
    text = Path(template).read_text()
    for name, value in replacements.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise FitError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def ring_timing(record, ring, vdd, start, stop, tap="v(tap_{ring}{tap})"):
    """Frequency and tap skew of one ring from its restored taps' crossings of vdd / 2 inside (start, stop].

    The frequency is the mean of a straight-line fit through each tap's rising and each tap's falling
    edges. Phases are taken against tap 0's rising edges, so rise[0] is 0.
    """
    time = record["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise FitError(f"ring {ring}: the record ends at {time[-1] * 1e9:.3f} ns, before the window's end at {stop * 1e9:.3f} ns")
    rising, falling = [], []
    for index in range(TAPS):
        wave = record[tap.format(ring=ring, tap=index)]
        for direction, store in ((+1, rising), (-1, falling)):
            edges = counting.crossings(time, wave, vdd / 2, direction)
            edges = edges[(edges > start) & (edges <= stop)]
            if edges.size < 3:
                raise FitError(f"ring {ring} tap {index}: fewer than three edges of one direction in the window")
            store.append(edges)
    periods = [np.polyfit(np.arange(edges.size), edges, 1)[0] for edges in rising + falling]
    period = float(np.mean(periods))
    if not period > 0:
        raise FitError(f"ring {ring}: the tap edges give no positive period")
    reference = rising[0]
    rise, high = [], []
    for index in range(TAPS):
        offsets = [_phase_after(edge, reference, period) for edge in rising[index]]
        rise.append(_circular_mean(offsets))
        widths = []
        for edge in rising[index]:
            later = falling[index][falling[index] > edge]
            if later.size:
                widths.append((later[0] - edge) / period)
        if not widths:
            raise FitError(f"ring {ring} tap {index}: no falling edge follows a rising one")
        high.append(float(np.mean(widths)))
    rise[0] = 0.0
    return RingTiming(1 / period, rise, high)


def _phase_after(edge, reference, period):
    earlier = reference[reference <= edge]
    base = earlier[-1] if earlier.size else reference[0] - period
    return ((edge - base) / period) % 1.0


def _circular_mean(phases):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases))))
    return float((angle / (2 * np.pi)) % 1.0)


def step_delays(record, ring, vdd, start, step_time, stop, shift, tap="v(tap_{ring}{tap})"):
    """Each tap edge's delay (s) after an input step at step_time, against the ring jumping to its new frequency at once.

    Every tap's rising and every tap's falling edges before the step set that edge train's frequency and phase,
    and shift (Hz) is the static curve's change over the step. A train with no edge after the step gives no
    delay, because the slowest ring's period can exceed the window. Returns the times after the step and the delays.
    """
    time = record["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise FitError(f"ring {ring}: the record ends at {time[-1] * 1e9:.3f} ns, before the step's window ends at {stop * 1e9:.3f} ns")
    after, delays = [], []
    for index in range(TAPS):
        wave = record[tap.format(ring=ring, tap=index)]
        for direction in (+1, -1):
            edges = counting.crossings(time, wave, vdd / 2, direction)
            before = edges[(edges > start) & (edges <= step_time)]
            later = edges[(edges > step_time) & (edges <= stop)]
            if before.size < 3:
                raise FitError(f"ring {ring} tap {index}: fewer than three edges of one direction before the input step")
            period, first = np.polyfit(np.arange(before.size), before, 1)
            frequency = 1 / period
            new = frequency + shift
            if not (frequency > 0 and new > 0):
                raise FitError(f"ring {ring}: no positive frequency either side of the input step")
            cycles = (step_time - first) / period
            predicted = step_time + (np.arange(before.size, before.size + later.size) - cycles) / new
            after.append(later - step_time)
            delays.append((later - predicted) * new / shift)
    after, delays = np.concatenate(after), np.concatenate(delays)
    if after.size < MIN_STEP_EDGES:
        raise FitError(f"ring {ring}: {after.size} tap edges after the input step, {MIN_STEP_EDGES} are needed")
    return after, delays


def step_lag(after, delays):
    """The ring's lag (s): the delay at which its edges settle after a step, each delay scaled to a whole step.

    The front end, the mirror and the ring node make a response of several poles, which the edges show as a
    dead time followed by one pole: a delay of t for t up to the dead time d, then d + tau (1 - exp(-(t - d) / tau)).
    Least squares over a grid of d and tau gives d + tau, the response's whole delay, which a single pole of that
    time constant shares at low frequencies.
    """
    after, delays = np.asarray(after, float), np.asarray(delays, float)
    if after.size < 3 or not (np.all(np.isfinite(after)) and np.all(np.isfinite(delays))):
        raise FitError("the step gives too few finite delays for a lag")
    dead = np.linspace(0.0, 0.8 * np.max(after), 41)
    tau = np.geomspace(1e-10, 1e-6, 161)
    best_dead, best_tau, column = _grid_fit(after, delays, dead, tau)
    # a fast ring can settle as a dead time alone, so only the longest time constant fails
    if column == tau.size - 1:
        raise FitError(f"the step's delays give a time constant beyond {tau.max():g} s")

    # the coarse grid moves the lag by up to half a nanosecond between like circuits, which the curvature of
    # the lag against the input turns into decibels of third harmonic, so the fit is refined around its best
    dead_step, tau_ratio = dead[1] - dead[0], tau[1] / tau[0]
    for _ in range(3):
        dead = np.clip(np.linspace(best_dead - dead_step, best_dead + dead_step, 21), 0.0, None)
        tau = np.geomspace(best_tau / tau_ratio, best_tau * tau_ratio, 21)
        best_dead, best_tau, _ = _grid_fit(after, delays, dead, tau)
        dead_step, tau_ratio = dead_step / 10, tau_ratio ** 0.1
    return float(best_dead + best_tau)


def _grid_fit(after, delays, dead, tau):
    """Dead time and time constant of least squared error on a grid, and the time constant's index."""
    dead, tau = dead[:, None, None], tau[None, :, None]
    late = np.clip(after - dead, 0.0, None)
    shape = np.where(after < dead, after, dead + tau * -np.expm1(-late / tau))
    error = np.sum((shape - delays) ** 2, axis=2)
    row, column = np.unravel_index(np.argmin(error), error.shape)
    return float(dead[row, 0, 0]), float(tau[0, column, 0]), int(column)


def curves(levels, frequencies):
    """Fitted coefficients of each ring's frequency against x = vin - 0.8 V, and the largest residual (Hz).

    frequencies maps each ring to its frequencies at the given levels.
    """
    fitted, worst = {}, 0.0
    for ring in RINGS:
        values = np.asarray(frequencies[ring], float)
        coefficients = tuning_fit(levels, values, REFERENCE, DEGREE)
        residual = values - np.polynomial.polynomial.polyval(np.asarray(levels) - REFERENCE, coefficients)
        fitted[ring] = [float(value) for value in coefficients]
        worst = max(worst, float(np.max(np.abs(residual))))
    if fitted["a"][1] <= 0 or fitted["b"][1] >= 0:
        raise FitError("ring A must rise with the input and ring B fall")
    return fitted, worst


def read_noise(path):
    """Integrated noise of an ascii raw file written after .noise: {name: volts rms}, with inoise_total and onoise_total."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: noise report missing")
    text = path.read_text(errors="replace")
    if "Values:" not in text or "Variables:" not in text:
        raise FitError(f"{path}: not an ascii raw file")
    head, body = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1], re.M)
    words = body.split()
    if not names or len(words) != len(names) + 1:
        raise FitError(f"{path}: {len(names)} variables but {max(len(words) - 1, 0)} values")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise FitError(f"{path}: a value is not a number") from None
    report = {}
    for name, value in zip(names, values):
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        report[name.lower()] = value
    for name in ("inoise_total", "onoise_total"):
        if name not in report or not math.isfinite(report[name]) or report[name] <= 0:
            raise FitError(f"{path}: no finite {name}")
    return report


def device_noise(report, kind):
    """Each noise generator's total of one kind (inoise or onoise), keyed by its instance path.

    ngspice lists a device's total and each of its mechanisms (a MOS as m.xgm.xm_a.msky130...,
    its flicker as ...msky130....1overf, a resistor as r.xgm.x0.rbody with ..._thermal), so a name
    counts as a total when another name extends it by one mechanism. The totals must add up, in
    power, to the report's own total.
    """
    prefix = f"{kind}_total"
    names = {}
    for name, value in report.items():
        if name.startswith(prefix) and len(name) > len(prefix) + 1:
            names[name[len(prefix) + 1:]] = value
    stems = set()
    for name in names:
        for separator in (".", "_"):
            stem, _, mechanism = name.rpartition(separator)
            if stem in names and mechanism and "." not in mechanism:
                stems.add(stem)
    totals = {}
    for stem in stems:
        path = stem.split(".", 1)[1] if "." in stem else stem
        totals[path] = totals.get(path, 0.0) + names[stem] ** 2
    overall = report[prefix] ** 2
    if not totals or abs(sum(totals.values()) - overall) > 0.01 * overall:
        raise FitError(f"the {kind} of the generators found does not add up to {prefix}")
    return totals


def ring_source_devices(netlist, cell="ring_core"):
    """Instance names inside the cell whose gate is a ring source or cascode bias (the ring sources' own noise)."""
    text = Path(netlist).read_text().lower()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S)
    if not match:
        raise FitError(f"{netlist}: no subcircuit {cell}")
    kept = set()
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[2] in RING_SOURCE_GATES:
            kept.add(words[0])
    if not kept:
        raise FitError(f"{netlist}: no device of {cell} takes its gate from {', '.join(RING_SOURCE_GATES)}")
    return kept


def counted(path, sources, core="xcore"):
    """Whether a generator belongs to the front end or to a ring source inside the core."""
    parts = path.split(".")
    return parts[0] in FRONT_END or (parts[0] == core and len(parts) > 1 and parts[1] in sources)


def front_end_share(totals, sources):
    """Sum, in power, of the generators of the front end and of the ring sources; the rings, restorers and tap loads are left out."""
    kept = sum(power for path, power in totals.items() if counted(path, sources))
    if kept <= 0:
        raise FitError("no front-end generator in the noise report")
    return kept


def noise_terms(reports, sources, slope_a, slope_b, band):
    """Model noise densities (Hz^2/Hz) from the integrated .noise of the ring nodes over the band.

    reports holds the reports with outputs v(ring_a), v(ring_b) and v(ring_a, ring_b), each with vin as
    input. The difference is referred to vin by its own gain and turned into f_a - f_b by the slopes'
    difference. Common mode per generator is (2 a + 2 b - d) / 4 in power, referred to vin by the mean
    gain to the two nodes, and moves each ring by its own slope. Returns the input-referred difference
    and common-mode noise in volts rms over the band as well.
    """
    difference = front_end_share(device_noise(reports["difference"], "inoise"), sources)
    output = {name: device_noise(reports[name], "onoise") for name in NOISE_OUTPUTS}
    common = 0.0
    for path in output["difference"]:
        if counted(path, sources):
            share = (2 * output["a"].get(path, 0.0) + 2 * output["b"].get(path, 0.0) - output["difference"][path]) / 4
            common += max(share, 0.0)
    gain = np.mean([reports[name]["onoise_total"] / reports[name]["inoise_total"] for name in ("a", "b")])
    common /= gain ** 2
    mean_slope = (abs(slope_a) + abs(slope_b)) / 2
    return {
        "difference_noise": difference / band * (slope_a - slope_b) ** 2,
        "common_noise": common / band * mean_slope ** 2,
        "common_scale_a": abs(slope_a) / mean_slope,
        "common_scale_b": abs(slope_b) / mean_slope,
        "difference_uv": math.sqrt(difference) * 1e6,
        "common_uv": math.sqrt(common) * 1e6,
    }


def parameters(fitted, timing, noise=None, lags=None):
    """Model parameters from the fitted curves, the mid-input tap timing of each ring, the noise terms and the lags."""
    values = {f"curve_{ring}": fitted[ring] for ring in RINGS}
    if lags:
        values.update({f"lag_{ring}": lags[ring] for ring in RINGS})
    for ring in RINGS:
        values[f"rise_{ring}"] = timing[ring].rise
        values[f"high_{ring}"] = timing[ring].high
    if noise:
        values.update({name: noise[name] for name in ("difference_noise", "common_noise", "common_scale_a", "common_scale_b")})
    return model.Parameters(**values)


@dataclasses.dataclass
class Fit:
    """What one fitting run gives: curves, the mid-input tap timing, the model parameters and their figures."""

    levels: tuple
    frequencies: dict
    curves: dict
    residual: float
    timing: dict
    noise: dict
    parameters: model.Parameters
    taus: dict = dataclasses.field(default_factory=dict)
    lags: dict = dataclasses.field(default_factory=dict)


TEMPLATE = ROOT / "benches/adc_fit.sp"
STEP = 200e-12
WINDOW_START = 60e-9
MIDDLE = 0.8
# the lag step: 20 mV moves each ring by 3.5 to 4.5 MHz at tt. The 50 ns after it hold over twice the longest
# lag and about one period of the slowest ring, so most of its ten edge trains give an edge
STEP_SIZE = 0.02
SETTLE = 50e-9
MIN_STEP_EDGES = 6


def stop_time(level):
    """Each input's run length (s), set by its slower ring, and the longest at mid input for the tap timing.

    The window opens after start-up. The slower ring runs near 19 MHz at the span's ends (ss_cold), where
    250 ns keeps over three of its periods, and above 37 MHz a quarter of the span inside them, where
    160 ns keeps over three. Mid input keeps 250 ns, because its tap timing, read over fewer periods,
    lowered the model's SNDR at ss_cold by 0.7 dB.
    """
    distance = abs(level - MIDDLE)
    return 250e-9 if distance > 0.15 or distance < 0.05 else 160e-9


def run_fit(folder, header, netlist, vdd, band, band_low, with_noise=True, levels=LEVELS, with_lag=True):
    """Runs the fitting deck once in folder (one ngspice run, so one mismatch draw) and fits the model's parameters.

    Without the lag, each input ends at its window and the model's lag stays zero.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(TEMPLATE, {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "LEVELS": " ".join(level_name(level) for level in levels),
        "STEP": f"{STEP * 1e12:g}p", "STEP_SIZE": f"{STEP_SIZE:g}", "SETTLE": f"{SETTLE if with_lag else 0:g}", "STOPS": " ".join(f"{stop_time(level):g}" for level in levels), "NOISE": int(with_noise), "BAND_LOW": f"{band_low:g}", "BAND": f"{band:g}"})
    (folder / "adc_fit.sp").write_text(text)
    simulate(folder, "adc_fit.sp")

    frequencies = {ring: [] for ring in RINGS}
    timing = {}
    for level in levels:
        record = records.read_wrdata(folder / f"fit_{level_name(level)}")
        for ring in RINGS:
            ring_at_level = ring_timing(record, ring, vdd, WINDOW_START, stop_time(level))
            frequencies[ring].append(ring_at_level.frequency)
            if abs(level - MIDDLE) < 1e-9:
                timing[ring] = ring_at_level
    if set(timing) != set(RINGS):
        raise FitError(f"the levels hold no point at {MIDDLE} V for the tap timing")
    fitted, residual = curves(levels, frequencies)
    taus, lags = lag_fit(folder, vdd, levels, fitted) if with_lag else ({}, {})

    noise = {}
    if with_noise:
        reports = {name: read_noise(folder / f"noise_{name}.raw") for name in NOISE_OUTPUTS}
        noise = noise_terms(reports, ring_source_devices(netlist), fitted["a"][1], fitted["b"][1], band - band_low)
    return Fit(tuple(levels), frequencies, fitted, residual, timing, noise, parameters(fitted, timing, noise, lags), taus, lags)


def lag_fit(folder, vdd, levels, fitted):
    """Each ring's lag after the step at each input, and the model's polynomial in x for it.

    The five lags scatter by about half a nanosecond between like runs, and a quartic through them turned that
    into 1.5 to 3 dB of the model's tone. The lag is set by the mirror diode and the ring node, whose
    impedances fall as the ring current rises, so it is fitted as k0 + k1 / f(x) with f the ring's fitted
    curve (least squares), and that curve is sampled over the span for the model's fourth-degree polynomial.
    """
    middles = np.array([level + STEP_SIZE / 2 - REFERENCE for level in levels])
    taus = {ring: [] for ring in RINGS}
    for level in levels:
        record = records.read_wrdata(Path(folder) / f"fit_{level_name(level)}")
        stop = stop_time(level)
        for ring in RINGS:
            shift = float(np.diff(np.polynomial.polynomial.polyval([level - REFERENCE, level + STEP_SIZE - REFERENCE], fitted[ring]))[0])
            taus[ring].append(step_lag(*step_delays(record, ring, vdd, WINDOW_START, stop, stop + SETTLE, shift)))
    lags = {ring: inverse_lag(middles, taus[ring], fitted[ring]) for ring in RINGS}
    return taus, lags


def inverse_lag(inputs, lags, curve):
    """Coefficients in x (lowest first, degree 4) of k0 + k1 / f(x) fitted to the lags (s) at the inputs (V from the reference)."""
    span = np.linspace(-LAG_SPAN, LAG_SPAN, 41)
    frequencies = np.polynomial.polynomial.polyval(np.concatenate([inputs, span]), curve)
    if not np.all(frequencies > 0):
        raise FitError("the fitted curve is not positive over the span, so it gives no lag")
    design = np.stack([np.ones(len(inputs)), 1 / frequencies[:len(inputs)]], axis=1)
    (k0, k1), *_ = np.linalg.lstsq(design, np.asarray(lags, float), rcond=None)
    return [float(value) for value in np.polynomial.polynomial.polyfit(span, k0 + k1 / frequencies[len(inputs):], DEGREE)]


# ngspice stops a transient on these and still runs the rest of the control block, wrdata included
STOPPED = ("timestep too small", "simulation(s) aborted", "doanalyses")


def log_failures(text):
    """Lines of an ngspice log that begin with "error" or tell of an analysis that stopped."""
    failures = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(message in lowered for message in STOPPED):
            failures.append(line.strip())
    return failures


def simulate(folder, deck_name):
    """One ngspice run in folder; a non-zero exit, an error line or a stopped analysis fails it."""
    log = Path(folder) / f"{Path(deck_name).stem}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failures = log_failures(text)
    if done.returncode != 0 or failures:
        raise FitError(f"ngspice failed on {deck_name} (exit {done.returncode}): {(failures or text.splitlines()[-3:] or [''])[0][:300]}")


def edge_skew(timing):
    """Largest distance of any tap edge from the ten evenly spaced edges of a period, in cycles."""
    worst = 0.0
    for ring in timing.values():
        for rise, high in zip(ring.rise, ring.high):
            for edge in (rise, rise + high):
                worst = max(worst, abs(edge * 10 - round(edge * 10)) / 10)
    return worst
