# ----------------------------------------------------------------------------
# measure.py    waveform measurements for the benches
# ----------------------------------------------------------------------------

import math

import numpy as np


def _vectors(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise ValueError("time and value arrays differ in shape")
    if len(t) < 2:
        raise ValueError("fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite value in input")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is decreasing")
    return t, v


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def read_table(path, columns):
    if isinstance(columns, str):
        columns = [columns]
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0]
    for name in columns:
        if name not in names:
            raise ValueError(f"{path}: no column {name!r} in {names}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, "
                             f"expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}: row {number} holds NaN or inf")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows")

    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path}: scale {names[0]} decreases")

    # ngspice repeats a time point at some breakpoints. An identical repeat is
    # dropped, while a repeat with new values is kept as a step.
    repeat = np.concatenate(([False], np.all(data[1:] == data[:-1], axis=1)))
    data = data[~repeat]
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than 2 distinct rows")

    wanted = [names[0]] + [name for name in columns if name != names[0]]
    return {name: data[:, names.index(name)].copy() for name in wanted}


# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

def ngspice_error(log):
    """The first error line of an ngspice log that the run did not recover from.

    A kit resistor's behavioural body can overflow a power inside a dynamic
    gmin step. ngspice then drops that step and finishes the operating point
    by true gmin stepping, so such a line counts only if no stepping completed
    after it. Every other error line counts.
    """
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if "error" not in line.lower():
            continue
        recovered = "out of range for ^" in line and any(
            "gmin stepping completed" in later.lower() for later in lines[number + 1:])
        if not recovered:
            return line.strip()
    return None

# ----------------------------------------------------------------------------
# edges and frequency
# ----------------------------------------------------------------------------

def crossings(t, v, level, direction=+1):
    t, v = _vectors(t, v)
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    if not math.isfinite(level):
        raise ValueError("level is not finite")

    before, after = v[:-1], v[1:]
    if direction > 0:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=2):
    edges = crossings(t, v, level, +1)[skip:]
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} rising crossings after skipping {skip}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def edge_offsets(ref_edges, fb_edges):
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    if ref.size == 0 or fb.size == 0:
        raise ValueError("empty edge list")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise ValueError("NaN in edge list")

    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


def both_high_time(t, first, second, level, start, end):
    """Time in start..end with first and second both above level, s.

    Both waves must be low at the window's ends, so that every pulse is whole.
    """
    t, first = _vectors(t, first)
    _, second = _vectors(t, second)
    if not t[0] <= start < end <= t[-1]:
        raise ValueError("window outside the waveform")
    grid = np.unique(np.concatenate(([start, end], t[(t > start) & (t < end)])))
    both = np.minimum(np.interp(grid, t, first), np.interp(grid, t, second))
    if both[0] >= level or both[-1] >= level:
        raise ValueError("a pulse is cut by the window")
    rises = crossings(grid, both, level, +1)
    falls = crossings(grid, both, level, -1)
    if len(rises) != len(falls) or np.any(falls < rises):
        raise ValueError("unpaired edges in the window")
    return float(np.sum(falls - rises))

# ----------------------------------------------------------------------------
# oscillator bands
# ----------------------------------------------------------------------------

def band_overlap_pct(ranges):
    bands = np.asarray(ranges, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or len(bands) < 2:
        raise ValueError("need at least 2 bands of (f_at_vl, f_at_vh)")
    if not np.all(np.isfinite(bands)):
        raise ValueError("NaN in band ranges")
    bottom = bands.min(axis=1)
    top = bands.max(axis=1)
    width = top - bottom
    if np.any(width <= 0):
        raise ValueError("band of zero range")

    least = math.inf
    for i in range(len(bands) - 1):
        lower, upper = i, i + 1
        if bottom[lower] + top[lower] > bottom[upper] + top[upper]:
            lower, upper = upper, lower
        overlap = (top[lower] - bottom[upper]) / min(width[i], width[i + 1]) * 100
        least = min(least, overlap)
    return least


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def rise_time_10_90(t, y):
    t, y = _vectors(t, y)
    change = y[-1] - y[0]
    if change == 0:
        raise ValueError("no change from first to last value")
    direction = 1 if change > 0 else -1

    low = crossings(t, y, y[0] + 0.1 * change, direction)
    high = crossings(t, y, y[0] + 0.9 * change, direction)
    if len(low) == 0:
        raise ValueError("no 10% crossing")
    high = high[high >= low[0]]
    if len(high) == 0:
        raise ValueError("no 90% crossing after the 10% crossing")
    return high[0] - low[0]


# ----------------------------------------------------------------------------
# tones and spurs
# ----------------------------------------------------------------------------

def tone_amplitude(t, v, freq):
    t, v = _vectors(t, v)
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError("frequency must be positive")
    periods = math.floor((t[-1] - t[0]) * freq * (1 + 1e-12))
    if periods < 1:
        raise ValueError("record holds less than one period")

    # The window ends at the last sample because the end of a record is the
    # most settled part.
    per_period = max(64, math.ceil(len(t) / periods))
    count = periods * per_period
    start = t[-1] - periods / freq
    grid = start + np.arange(count) / (per_period * freq)
    samples = np.interp(grid, t, v)
    phasor = np.exp(-2j * np.pi * np.arange(count) / per_period)
    return 2 * abs(np.dot(samples, phasor)) / count


def spur_dbc(ripple_v, kvco_hz_per_v, offset_hz):
    values = (ripple_v, kvco_hz_per_v, offset_hz)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("spur inputs must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * offset_hz))


# ----------------------------------------------------------------------------
# supply power
# ----------------------------------------------------------------------------

def mean_power(t, current, vdd):
    t, current = _vectors(t, current)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")
    span = t[-1] - t[0]
    if span <= 0:
        raise ValueError("zero time span")

    charge = np.sum((current[1:] + current[:-1]) * np.diff(t)) / 2
    power = -vdd * charge / span

    # A supply that absorbs power on average means the current was passed with
    # the wrong sign or from the wrong source, so it is refused.
    if power <= 0:
        raise ValueError(f"supply delivers no power ({power:.3g} W)")
    return power

