# Waveform measurements

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ROOM_KELVIN = 300.15

MIN_CYCLES = 3
PERIOD_SPREAD = 0.25
FREQUENCY_MATCH = 0.01
PHASE_COHERENCE = 0.9

ASCENDING_SCALES = ("time", "frequency")


class MeasureError(ValueError):
    """A file, waveform or figure that cannot be measured."""


# Reading wrdata files

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def load_waves(path):
    """Read an ngspice wrdata file into a dict of lower-case vector name -> array.

    The file must have been written with wr_singlescale and wr_vecnames.
    In an .ac file, ngspice writes a complex vector as two adjacent columns
    with the same name, which are returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # Split into numbered, non-blank lines
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header
    _, names = lines[0]
    if any(_is_number(word) for word in names):
        raise MeasureError(f"{path}: first line is not a header of vector names"
                           " (set wr_vecnames before wrdata)")
    names = [name.lower() for name in names]
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector after the scale")

    # Parse the rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns,"
                               f" header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    numbers = [number for number, _ in lines[1:]]

    # Check the scale
    scale = names[0]
    if scale in ASCENDING_SCALES:
        steps = np.diff(data[:, 0])
        if np.any(steps <= 0):
            bad = numbers[int(np.argmax(steps <= 0)) + 1]
            raise MeasureError(f"{path}:{bad}: {scale} does not increase")

    # Collect the vectors
    waves = {scale: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name in waves:
            raise MeasureError(f"{path}: vector {name} appears twice")
        paired = (scale == "frequency" and column + 1 < len(names)
                  and names[column + 1] == name)
        if paired:
            waves[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            waves[name] = data[:, column]
            column += 1
    return waves


# Input checks

def _trace(t, v, name="signal"):
    t = np.asarray(t, dtype=float)
    if np.iscomplexobj(v):
        raise MeasureError(f"{name} is complex, expected a transient waveform")
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{name}: time and values must be 1-D of equal length")
    if len(t) < 3:
        raise MeasureError(f"{name}: fewer than three samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return t, v


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, got {value}")
    return value


def _finite_list(name, values):
    values = np.atleast_1d(np.asarray(values, dtype=float)).ravel()
    if values.size == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: NaN or infinite value")
    return values


# Zero crossings and cycles

def crossings(t, v, start=0.0):
    """Times of rising zero crossings at or after start, linearly interpolated."""
    t, v = _trace(t, v)

    # Find samples just below zero followed by one at or above it
    below = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    fraction = -v[below] / (v[below + 1] - v[below])
    times = t[below] + fraction * (t[below + 1] - t[below])
    return times[times >= start]


def _edges(t, v, start, name):
    """Rising crossings of a steady oscillation, checked for glitches."""
    edges = crossings(t, v, start)
    if len(edges) < MIN_CYCLES + 1:
        raise MeasureError(f"{name}: {max(len(edges) - 1, 0)} cycles after"
                           f" {start:g} s, need {MIN_CYCLES} (not oscillating?)")

    # Reject extra or missing crossings
    # A single spurious crossing splits one period into two parts, and at
    # least one of them is then shorter than 75% of the median period.
    periods = np.diff(edges)
    median = np.median(periods)
    if np.any(np.abs(periods / median - 1) > PERIOD_SPREAD):
        raise MeasureError(f"{name}: irregular zero crossings (glitch, ringing"
                           " or frequency step after start)")
    return edges


def _rate(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def _vertex(x, y, k):
    """Position and value of the parabolic peak through samples k-1, k, k+1.

    Sample k itself is returned when it is not a local peak.
    """
    if k == 0 or k == len(y) - 1:
        return x[k], y[k]
    x0, x1, x2 = x[k - 1:k + 2]
    y0, y1, y2 = y[k - 1:k + 2]
    if y1 < y0 or y1 < y2:
        return x[k], y[k]
    slope = (y1 - y0) / (x1 - x0)
    curvature = ((y2 - y1) / (x2 - x1) - slope) / (x2 - x0)
    if curvature >= 0:
        return x[k], y[k]
    top = 0.5 * (x0 + x1) - slope / (2 * curvature)
    return top, y0 + slope * (top - x0) + curvature * (top - x0) * (top - x1)


def _swings(t, v, edges):
    """Peak-to-peak of every cycle between successive edges, and its mid time."""
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        low, high = np.searchsorted(t, [first, last])
        top = low + int(np.argmax(v[low:high]))
        bottom = low + int(np.argmin(v[low:high]))
        swings.append(_vertex(t, v, top)[1] + _vertex(t, -v, bottom)[1])
    middles = 0.5 * (edges[:-1] + edges[1:])
    return np.array(swings), middles


# Frequency, phase and swing

def frequency(t, v, start=0.0):
    """Mean frequency in Hz over the whole cycles after start."""
    t, v = _trace(t, v)
    return _rate(_edges(t, v, start, "signal"))


def lead_deg(t, i_diff, q_diff, start=0.0):
    """Phase in degrees, in (-180, 180], by which I leads Q (I crosses first)."""
    t, i_diff = _trace(t, i_diff, "I")
    t, q_diff = _trace(t, q_diff, "Q")
    i_edges = _edges(t, i_diff, start, "I")
    q_edges = _edges(t, q_diff, start, "Q")

    # Compare the two frequencies
    i_rate, q_rate = _rate(i_edges), _rate(q_edges)
    if abs(i_rate - q_rate) > FREQUENCY_MATCH * 0.5 * (i_rate + q_rate):
        raise MeasureError(f"I at {i_rate:.6g} Hz and Q at {q_rate:.6g} Hz differ by more"
                           f" than {FREQUENCY_MATCH:.0%}")

    # Measure the delay from every I edge to the next Q edge
    following = np.searchsorted(q_edges, i_edges[:-1])
    valid = following < len(q_edges)
    if not np.any(valid):
        raise MeasureError("no Q edge follows an I edge")
    delays = q_edges[following[valid]] - i_edges[:-1][valid]
    periods = np.diff(i_edges)[valid]
    angles = 2 * np.pi * delays / periods

    # Average on the unit circle to avoid a wrap at +-180
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < PHASE_COHERENCE:
        raise MeasureError("I to Q phase drifts over the window (not locked?)")
    lead = math.degrees(np.angle(mean))
    if lead <= -180:
        lead += 360
    return lead


def offset_from_start(t, v, start, end=None):
    """Time-weighted mean of v from start to end (default: the last sample)
    less its value at t = 0, the operating point of a transient."""
    t, v = _trace(t, v)
    if t[0] != 0:
        raise MeasureError(f"waveform starts at {t[0]:g} s, not at its operating point")
    end = t[-1] if end is None else end
    if not 0 < start < end <= t[-1]:
        raise MeasureError(f"window {start:.3e} to {end:.3e} s lies outside the waveform")

    # Integrate over the window with its ends interpolated
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (end - start) - v[0])


def fundamental_lead_deg(t, i_diff, q_diff, start=0.0):
    """Phase in degrees, in (-180, 180], by which I's fundamental leads Q's.

    Both are projected on I's own frequency over the whole I cycles after start,
    so an offset or a harmonic, which moves a zero crossing, leaves it alone.
    """
    t, i_diff = _trace(t, i_diff, "I")
    t, q_diff = _trace(t, q_diff, "Q")
    edges = _edges(t, i_diff, start, "I")
    rate = _rate(edges)

    # Project both on one uniform grid over whole cycles
    grid = np.linspace(edges[0], edges[-1], 64 * (len(edges) - 1), endpoint=False)
    carrier = np.exp(-2j * np.pi * rate * grid)
    i_phasor = np.mean(np.interp(grid, t, i_diff) * carrier)
    q_phasor = np.mean(np.interp(grid, t, q_diff) * carrier)
    if abs(q_phasor) < 0.1 * abs(i_phasor):
        raise MeasureError("Q has no fundamental at I's frequency")
    lead = math.degrees(np.angle(i_phasor * np.conj(q_phasor)))
    if lead <= -180:
        lead += 360
    return lead


def quad_error_deg(leads):
    """Worst |lead - 90| over the given leads in degrees."""
    leads = _finite_list("leads", leads)
    return float(np.max(np.abs(leads - 90)))


def peak_to_peak(t, v, start=0.0):
    """Mean peak-to-peak swing over the whole cycles after start, in the unit of v."""
    t, v = _trace(t, v)
    swings, _ = _swings(t, v, _edges(t, v, start, "signal"))
    return float(np.mean(swings))


def amplitude_mismatch_db(amp_i, amp_q):
    """|20 log10(amp_i / amp_q)| in dB."""
    amp_i = _positive("amp_i", amp_i)
    amp_q = _positive("amp_q", amp_q)
    return abs(20 * math.log10(amp_i / amp_q))


# Start-up

def t90(t, v, start=0.0, settle_fraction=0.9, tail_fraction=0.2, flat_tolerance=0.03):
    """Time from t = 0 at which the per-cycle swing reaches settle_fraction of
    its final value and stays above it.

    The final value is the mean swing over the last tail_fraction of the
    cycles, whose linear trend must change by less than flat_tolerance of it
    across that tail. Each cycle's swing is placed at the cycle's mid time.
    When the first cycle is already above the level, its mid time is returned.
    """
    t, v = _trace(t, v)
    if not 0 < settle_fraction < 1 or not 0 < tail_fraction < 1:
        raise MeasureError("settle_fraction and tail_fraction must lie in (0, 1)")

    # Build the envelope, one point per cycle
    # Start-up is irregular by nature, so the glitch check on periods is skipped.
    edges = crossings(t, v, start)
    if len(edges) < 2:
        raise MeasureError(f"signal does not oscillate after {start:g} s")
    swings, middles = _swings(t, v, edges)

    # Take the final value from the tail
    count = int(round(tail_fraction * len(swings)))
    if count < MIN_CYCLES:
        raise MeasureError(f"{len(swings)} cycles, too few to judge the final swing")
    final = float(np.mean(swings[-count:]))
    if final <= 0:
        raise MeasureError("final swing is not positive")

    # Reject an envelope that is still moving
    slope = np.polyfit(middles[-count:], swings[-count:], 1)[0]
    drift = slope * (middles[-1] - middles[-count]) / final
    if abs(drift) > flat_tolerance:
        raise MeasureError(f"swing still changes by {drift:+.1%} over the last"
                           f" {count} cycles, final value unknown")

    # Interpolate after the last cycle below the level
    level = settle_fraction * final
    below = np.nonzero(swings < level)[0]
    if len(below) == 0:
        return float(middles[0])
    k = below[-1]
    if k == len(swings) - 1:
        raise MeasureError("swing falls below the level in the last cycle")
    share = (level - swings[k]) / (swings[k + 1] - swings[k])
    return float(middles[k] + share * (middles[k + 1] - middles[k]))


# Phase noise

def leeson_dbc(f0, q_loaded, noise_factor, ps_watts, offset, temp_k=ROOM_KELVIN):
    """Leeson phase noise in dBc/Hz at offset, without a flicker corner."""
    f0 = _positive("f0", f0)
    q_loaded = _positive("q_loaded", q_loaded)
    noise_factor = _positive("noise_factor", noise_factor)
    ps_watts = _positive("ps_watts", ps_watts)
    offset = _positive("offset", offset)
    temp_k = _positive("temp_k", temp_k)
    floor = 2 * noise_factor * BOLTZMANN * temp_k / ps_watts
    return 10 * math.log10(floor * (1 + (f0 / (2 * q_loaded * offset)) ** 2))


def fm_noise_dbc(kvco_hz_per_v, resistance_ohm, offset, temp_k=ROOM_KELVIN):
    """Phase noise in dBc/Hz from the 4kTR noise of a resistor at the tuning input."""
    kvco = _positive("kvco_hz_per_v", kvco_hz_per_v)
    resistance = _positive("resistance_ohm", resistance_ohm)
    temp_k = _positive("temp_k", temp_k)
    return fm_density_dbc(kvco, 4 * BOLTZMANN * temp_k * resistance, offset)


def combine_dbc(*values):
    """Power sum of dBc/Hz figures, given as arguments or as one list."""
    if not values:
        raise MeasureError("no values to combine")
    values = _finite_list("values", np.concatenate([np.ravel(value) for value in values]))
    return float(10 * np.log10(np.sum(10 ** (values / 10))))


# Tank and tuning

def loaded_q(f, z):
    """Resonance frequency and loaded Q of a tank from an .ac impedance sweep.

    Returns (f0, q) with f0 at the maximum of |Z| and q = f0 / (-3 dB bandwidth).
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or z.shape != f.shape or len(f) < 5:
        raise MeasureError("f and z must be 1-D of equal length, five points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise MeasureError("NaN or infinite point in the sweep")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency does not increase")

    # Locate the peak
    magnitude = np.abs(z)
    k = int(np.argmax(magnitude))
    if k == 0 or k == len(f) - 1:
        raise MeasureError(f"|Z| peaks at the sweep edge ({f[k]:.6g} Hz)")
    if z[k].real <= 0:
        raise MeasureError(f"Re(Z) = {z[k].real:.4g} ohm at the peak, the tank has a net"
                           " negative conductance")
    f0, peak = _vertex(f, magnitude, k)
    level = peak / math.sqrt(2)

    # Interpolate the -3 dB edges on both sides
    lower = np.nonzero(magnitude[:k] < level)[0]
    upper = np.nonzero(magnitude[k:] < level)[0]
    if len(lower) == 0 or len(upper) == 0:
        raise MeasureError("-3 dB edges lie outside the sweep")
    left = lower[-1]
    right = k + upper[0]
    f_low = np.interp(level, magnitude[left:left + 2], f[left:left + 2])
    f_high = np.interp(level, magnitude[right - 1:right + 1][::-1], f[right - 1:right + 1][::-1])
    return float(f0), float(f0 / (f_high - f_low))


def slope_reversals(values):
    """Sign changes of the successive differences, exact zero steps skipped.

    A monotonic staircase gives 0 and a single bump gives 2, whether the
    staircase rises or falls.
    """
    values = _finite_list("values", values)
    if values.size < 3:
        raise MeasureError("need three values or more to see a reversal")
    signs = np.sign(np.diff(values))
    signs = signs[signs != 0]
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


# Rotation components

def rotation_amplitudes(t, i_diff, q_diff, start, end, points=512):
    """Forward (I leading Q) and reverse amplitudes of the phasor I + jQ
    between start and end, from its positive and negative frequencies."""
    t, i_diff = _trace(t, i_diff, "I")
    _, q_diff = _trace(t, q_diff, "Q")
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"window {start:.3e} to {end:.3e} s lies outside the waveform")

    # Resample on an even grid and window it
    grid = np.linspace(start, end, points, endpoint=False)
    phasor = np.interp(grid, t, i_diff) + 1j * np.interp(grid, t, q_diff)
    phasor = phasor - phasor.mean()
    weight = np.hanning(points)
    spectrum = np.fft.fft(phasor * weight)
    bins = np.fft.fftfreq(points)

    # I leading Q turns the phasor counter-clockwise, at positive frequency
    scale = points * np.sum(weight ** 2)
    forward = math.sqrt(np.sum(np.abs(spectrum[bins > 0]) ** 2) / scale)
    reverse = math.sqrt(np.sum(np.abs(spectrum[bins < 0]) ** 2) / scale)
    if forward == 0 and reverse == 0:
        raise MeasureError("no signal in the window")
    return forward, reverse


def growth_per_second(amplitude_early, amplitude_late, interval):
    """Exponential growth rate between two amplitudes, negative for decay."""
    amplitude_early = _positive("early amplitude", amplitude_early)
    amplitude_late = _positive("late amplitude", amplitude_late)
    return math.log(amplitude_late / amplitude_early) / _positive("interval", interval)


# Loop gain

def double_injection_gain(tv, ti):
    """Loop gain at one break from Tian's double injection.

    tv is v(return side) / v(drive side) with the series voltage source on.
    ti is -i(return side) / i(drive side) with the shunt current source on,
    both currents flowing from the break into the circuit. The gain is 1 at
    a pole of the closed loop and 0 across a passive, reciprocal path.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasureError("tv and ti must have the same, non-zero length")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = 1 - 1 / (1 / (1 - tv) + 1 / (1 - ti))
    if not np.all(np.isfinite(gain)):
        raise MeasureError("NaN or infinite loop gain (tv or ti equal to 1, or not finite)")
    return gain


def loop_q(f, gain, near):
    """Crossing frequency, Q and |gain| where the loop phase falls through 0 (mod 360).

    Q is (f / 2) |d phase / d f| at the crossing nearest to near. The sweep
    must be fine enough that the phase moves by less than 45 deg a step.
    """
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or gain.shape != f.shape or len(f) < 5:
        raise MeasureError("f and gain must be 1-D of equal length, five points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise MeasureError("NaN, infinite or zero point in the loop gain")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency does not increase")
    near = _positive("near", near)

    # Unwrap, rejecting a sweep too coarse to follow the phase
    phase = np.unwrap(np.angle(gain))
    if np.any(np.abs(np.diff(phase)) > np.pi / 4):
        raise MeasureError("loop phase jumps by more than 45 deg between points")

    # Find every falling pass through a multiple of 360 deg
    turns = np.floor(phase / (2 * np.pi))
    falls = np.nonzero(turns[1:] < turns[:-1])[0]
    if len(falls) == 0:
        raise MeasureError("loop phase does not fall through 0 deg in the sweep")
    found = []
    for k in falls:
        level = 2 * np.pi * turns[k]
        share = (phase[k] - level) / (phase[k] - phase[k + 1])
        found.append(f[k] + share * (f[k + 1] - f[k]))
    crossing = min(found, key=lambda value: abs(value - near))

    # Read the slope and gain there
    slope = np.interp(crossing, f, np.gradient(phase, f))
    magnitude = np.interp(crossing, f, np.abs(gain))
    return float(crossing), float(crossing / 2 * abs(slope)), float(magnitude)


def fm_density_dbc(k_hz_per_v, density, offset):
    """Phase noise in dBc/Hz from a voltage density in V^2/Hz on a node of sensitivity k."""
    k = float(k_hz_per_v)
    if not math.isfinite(k) or k == 0:
        raise MeasureError(f"sensitivity must be finite and non-zero, got {k}")
    density = _positive("density", density)
    offset = _positive("offset", offset)
    return 10 * math.log10(k ** 2 * density / (2 * offset ** 2))


# Referred tank figures and bias lines

def referred_q(f, admittance, near, amplitudes, power):
    """Loaded Q referred to the loss that takes power, from the stored energy at alike cuts.

    admittance is one cut's admittance with every cut driven alike, and amplitudes
    the peak RF amplitude at each cut. The stored energy is sum(A^2) dB/dw / 4 with
    the susceptance slope read at near, and Q = 2 pi near W / power.
    """
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or admittance.shape != f.shape or len(f) < 5:
        raise MeasureError("f and admittance must be 1-D of equal length, five points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(admittance))):
        raise MeasureError("NaN or infinite point in the admittance")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency does not increase")
    near = _positive("near", near)
    if not f[0] < near < f[-1]:
        raise MeasureError(f"{near:.6g} Hz lies outside the sweep")
    amplitudes = _finite_list("amplitudes", amplitudes)
    if np.any(amplitudes <= 0):
        raise MeasureError("amplitudes must be positive")
    power = _positive("power", power)

    # Susceptance slope at near
    slope = np.interp(near, f, np.gradient(admittance.imag, 2 * np.pi * f))
    if slope <= 0:
        raise MeasureError(f"susceptance slope {slope:.4g} F at {near:.6g} Hz, not a resonance")
    energy = float(np.sum(amplitudes ** 2)) * slope / 4
    return 2 * math.pi * near * energy / power


def coherent_fm_dbc(sources, offset):
    """Phase noise in dBc/Hz of independent sources.

    Each source is a list of (k in Hz/V, density in V^2/Hz) over the nodes it
    reaches. Its nodes add in amplitude, the worst case where the sign is not
    known, and the sources add in power.
    """
    offset = _positive("offset", offset)
    total = 0.0
    for source in sources:
        amplitude = 0.0
        for k, density in source:
            k, density = float(k), float(density)
            if not (math.isfinite(k) and math.isfinite(density)) or density < 0:
                raise MeasureError(f"a node needs a finite sensitivity and a density of 0 or more, got {k}, {density}")
            amplitude += abs(k) * math.sqrt(density)
        total += amplitude ** 2
    if total <= 0:
        raise MeasureError("no FM noise from the sources")
    return 10 * math.log10(total / (2 * offset ** 2))


def signed_fm_dbc(sources, offset):
    """Phase noise in dBc/Hz of independent noise currents whose paths to f are known with sign.

    Each source is (density in A^2/Hz, [(transimpedance in ohm, k in Hz/V), ...]) over
    the nodes it reaches. A transimpedance may be complex or a signed real. A source's
    nodes add as sum(Z k), so opposite moves cancel, and the sources add in power.
    """
    offset = _positive("offset", offset)
    if not sources:
        raise MeasureError("no noise sources")
    total = 0.0
    for source in sources:
        try:
            density, paths = source
            density = float(density)
        except (TypeError, ValueError):
            raise MeasureError(f"not a density and its paths: {source!r}") from None
        density = _positive("current density", density)
        if not paths:
            raise MeasureError("a noise source reaches no node")
        shift = 0j
        for path in paths:
            try:
                transimpedance, k = complex(path[0]), float(path[1])
                if len(path) != 2:
                    raise ValueError
            except (TypeError, ValueError, IndexError):
                raise MeasureError(f"not a transimpedance and sensitivity: {path!r}") from None
            if not (math.isfinite(abs(transimpedance)) and math.isfinite(k)):
                raise MeasureError(f"a node needs a finite transimpedance and sensitivity, got {transimpedance}, {k}")
            shift += transimpedance * k
        total += abs(shift) ** 2 * density
    if total <= 0:
        raise MeasureError("no FM noise from the sources")
    return 10 * math.log10(total / (2 * offset ** 2))
