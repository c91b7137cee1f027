# ----------------------------------------------------------------------------
# equations.py    linear loop equations of the stillock PLL
# ----------------------------------------------------------------------------
import math

import numpy as np

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
F_REF = 50e6
N_DIV = 16
F_OUT = N_DIV * F_REF
DELAY = 0.5 / F_REF                  # sampling delay, half a reference period

# Loop-gain reference point
ICP_NOMINAL  = 50e-6
R1_NOMINAL   = 8.2e3
KVCO_NOMINAL = 300e6

F_LOW, F_HIGH = 1e3, 1e9             # search span of crossover and bandwidth


class Loop:
    """Phase detector gain (A), filter (ohm, F), oscillator gain (Hz/V) and divider.

    icp is the pump's charge per unit of skew at lock, the phase detector's
    gain times 2 pi, which near lock can differ from the DC current of the
    switches held on. The oscillator follows vctrl through its V-to-I as
    fast + (1 - fast) / (1 + s lag), 1 when both are zero.
    """

    def __init__(self, icp, r1, c1, c2, r3, c3, kvco, n=N_DIV, delay=DELAY, fast=0.0, lag=0.0):
        values = dict(icp=icp, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, kvco=kvco, n=n)
        for name, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"loop value {name} = {value!r} must be positive and finite")
        for name, value in dict(delay=delay, fast=fast, lag=lag).items():
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"loop value {name} = {value!r} must be finite and not negative")
        self.icp, self.r1, self.c1, self.c2 = icp, r1, c1, c2
        self.r3, self.c3, self.kvco, self.n, self.delay = r3, c3, kvco, n, delay
        self.fast, self.lag = fast, lag

    def __repr__(self):
        return (f"Loop(icp={self.icp:.4g}, r1={self.r1:.4g}, c1={self.c1:.4g}, c2={self.c2:.4g}, "
                f"r3={self.r3:.4g}, c3={self.c3:.4g}, kvco={self.kvco:.4g}, n={self.n}, "
                f"fast={self.fast:.3g}, lag={self.lag:.3g})")


def plan_loop(**changes):
    """The loop of the plan: 50 uA, 300 MHz/V, the nominal filter."""
    values = dict(icp=ICP_NOMINAL, r1=R1_NOMINAL, c1=100e-12, c2=2.6e-12, r3=9.3e3,
                  c3=0.45e-12, kvco=KVCO_NOMINAL)
    values.update(changes)
    return Loop(**values)


def loop_gain(icp, r1, kvco):
    """Icp x R1 x Kvco at 800 MHz against 50 uA x 8.2 kohm x 300 MHz/V."""
    return icp * r1 * kvco / (ICP_NOMINAL * R1_NOMINAL * KVCO_NOMINAL)


def kvco_at_carrier(frequency, slope, carrier=F_OUT):
    """A band's gain scaled to the carrier: carrier x (df/dv) / f."""
    if not (frequency > 0 and math.isfinite(slope)):
        raise ValueError(f"band point {frequency!r} Hz, slope {slope!r} Hz/V")
    return carrier * slope / frequency


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def _s(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def filter_admittances(s, loop):
    zero = s * loop.c1 / (1 + s * loop.r1 * loop.c1)
    ripple = s * loop.c3 / (1 + s * loop.r3 * loop.c3)
    return zero, s * loop.c2, ripple


def filter_impedance(f, loop):
    """vctrl over pump current, V/A."""
    s = _s(f)
    zero, pole, ripple = filter_admittances(s, loop)
    return 1 / ((zero + pole + ripple) * (1 + s * loop.r3 * loop.c3))


def resistor_to_vctrl(f, loop):
    """vctrl over a noise voltage in series with R1, and with R3, pump open."""
    s = _s(f)
    zero, pole, ripple = filter_admittances(s, loop)
    total = zero + pole + ripple
    from_r1 = zero / total / (1 + s * loop.r3 * loop.c3)

    # A source in series with R3 sees the rest of the filter at vcp and C3
    # at vctrl.
    rest = zero + pole
    conductance = 1 / loop.r3
    capacitor = s * loop.c3
    from_r3 = rest * conductance / (rest * (conductance + capacitor) + capacitor * conductance)
    return from_r1, from_r3


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------

def tuning(f, loop):
    """Oscillator frequency over its static gain times vctrl, the V-to-I's response."""
    s = _s(f)
    return loop.fast + (1 - loop.fast) / (1 + s * loop.lag)


def open_loop(f, loop):
    """Open-loop gain of the phase loop, with the sampling delay."""
    s = _s(f)
    return (loop.icp * loop.kvco * tuning(f, loop) * filter_impedance(f, loop) / (loop.n * s)
            * np.exp(-s * loop.delay))


def jitter_transfer(f, loop):
    """Output phase over reference phase, divided by N (1 at low frequency)."""
    gain = open_loop(f, loop)
    return gain / (1 + gain)


def error_transfer(f, loop):
    """Output phase over the oscillator's own phase."""
    return 1 / (1 + open_loop(f, loop))


def pump_transfer(f, loop):
    """Output phase at the carrier over pump noise current, rad/A, through
    the phase detector's gain."""
    return 2 * np.pi * loop.n / loop.icp * jitter_transfer(f, loop)


def resistor_transfers(f, loop):
    """Output phase at the carrier over the R1 and R3 noise voltages, rad/V."""
    s = _s(f)
    oscillator = 2 * np.pi * loop.kvco * tuning(f, loop) / s * error_transfer(f, loop)
    from_r1, from_r3 = resistor_to_vctrl(f, loop)
    return oscillator * from_r1, oscillator * from_r3


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _bisect(function, low, high, count=80):
    """Root of function between low and high, by halving in log frequency."""
    f_low, f_high = function(low), function(high)
    if np.sign(f_low) == np.sign(f_high):
        raise ValueError(f"no crossing between {low:.3g} and {high:.3g} Hz")
    for _ in range(count):
        middle = math.sqrt(low * high)
        value = function(middle)
        if np.sign(value) == np.sign(f_low):
            low, f_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def _first_crossing(function, grid_points=4000):
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), grid_points)
    values = function(grid)
    signs = np.sign(values)
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if len(changes) == 0:
        return None
    index = changes[0]
    return _bisect(function, grid[index], grid[index + 1])


def crossover(loop):
    """Lowest frequency at which the open-loop gain falls to 1, Hz."""
    found = _first_crossing(lambda f: np.abs(open_loop(f, loop)) - 1)
    if found is None:
        raise ValueError(f"open-loop gain never crosses 1 between {F_LOW:g} and {F_HIGH:g} Hz")
    return found


def phase_margin(loop):
    """180 degrees plus the open-loop phase at crossover, degrees."""
    gain = open_loop(crossover(loop), loop)
    return 180 + math.degrees(np.angle(gain))


def bandwidth(loop):
    """Lowest frequency at which the jitter transfer falls 3 dB under 1, Hz."""
    level = 1 / math.sqrt(2)
    found = _first_crossing(lambda f: np.abs(jitter_transfer(f, loop)) - level)
    if found is None:
        raise ValueError("jitter transfer never falls 3 dB")
    return found


def peaking_db(loop):
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 4000)
    return 20 * math.log10(np.max(np.abs(jitter_transfer(grid, loop))))


def figures(loop):
    """Crossover and bandwidth in Hz, phase margin in degrees, peaking in dB."""
    return {"crossover": crossover(loop), "phase_margin": phase_margin(loop),
            "bandwidth": bandwidth(loop), "peaking_db": peaking_db(loop)}
