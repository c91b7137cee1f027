# ----------------------------------------------------------------------------
# lf_values.py    loop filter values from an ac run of lf
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

AC_START, AC_STOP, AC_POINTS = 1e3, 1e8, 5      # points a decade
RESIDUAL = 0.02                                  # largest relative misfit of the admittance


class FilterError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# The lf cell is driven at vcp with vctrl open. v(nzero) / v(vcp) gives R1 C1
# and v(vctrl) / v(vcp) gives R3 C3, after which the input admittance is
# linear in C1, C2 and C3. The inputs that load vctrl are not in the cell.

def time_constant(f, ratio):
    """tau of 1 / (1 + j w tau) from its samples, weighted to where it turns."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    inverse = 1 / np.asarray(ratio, dtype=complex) - 1
    taus = inverse.imag / w
    weights = np.abs(inverse) / (1 + np.abs(inverse)) ** 2
    if not np.all(np.isfinite(taus)) or not weights.sum() > 0:
        raise FilterError("filter: time constant not readable")
    tau = float(np.sum(weights * taus) / weights.sum())
    if tau <= 0:
        raise FilterError(f"filter: time constant {tau:.3g} s")
    return tau


def fit(f, admittance, to_zero, to_vctrl):
    """R1, C1, C2, R3, C3 of the cell from its input admittance and node ratios."""
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(f) < 4 or len(admittance) != len(f) or len(to_zero) != len(f) \
            or len(to_vctrl) != len(f):
        raise FilterError("filter: too few or uneven frequency points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(admittance))):
        raise FilterError("filter: NaN in the ac record")
    tau1 = time_constant(f, to_zero)
    tau3 = time_constant(f, to_vctrl)
    s = 2j * np.pi * f
    columns = [s / (1 + s * tau1), s, s / (1 + s * tau3)]

    # Every point weighs the same relative error.
    scale = 1 / np.abs(admittance)
    matrix = np.vstack([np.concatenate([(c * scale).real, (c * scale).imag]) for c in columns]).T
    target = np.concatenate([(admittance * scale).real, (admittance * scale).imag])
    (c1, c2, c3), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if min(c1, c2, c3) <= 0:
        raise FilterError(f"filter fit: C1 {c1:.3g}, C2 {c2:.3g}, C3 {c3:.3g} F")
    model = sum(c * value for c, value in zip(columns, (c1, c2, c3)))
    residual = float(np.max(np.abs(model / admittance - 1)))
    if residual > RESIDUAL:
        raise FilterError(f"filter fit leaves {residual * 100:.1f}% of the admittance")
    return {"r1": tau1 / c1, "c1": float(c1), "c2": float(c2), "r3": tau3 / c3, "c3": float(c3)}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def deck(header, netlist, vdd, data):
    return f"""loop filter values
.include {os.path.abspath(header)}
.include {os.path.abspath(netlist)}

vac     vcp    0 dc {0.5 * vdd:.6g} ac 1
xlf     vcp    vctrl 0 lf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}
let yr = real(-i(vac))
let yi = imag(-i(vac))
let zr = real(v(xlf.nzero))
let zi = imag(v(xlf.nzero))
let cr = real(v(vctrl))
let ci = imag(v(vctrl))
wrdata {data} yr yi zr zi cr ci
quit
.endc
.end
"""


def cell_values(header, netlist, workdir, vdd):
    """R1, C1, C2, R3 and C3 of the lf cell in the netlist, ohm and F."""
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, "lf_values.sp")
    data = os.path.join(workdir, "lf_values.dat")
    if os.path.exists(data):
        os.remove(data)
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, vdd, data))
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or measure.ngspice_error(log):
        raise FilterError(f"ngspice failed on {path}")
    try:
        table = measure.read_table(data, ["yr", "yi", "zr", "zi", "cr", "ci"])
    except ValueError as error:
        raise FilterError(f"filter: {error}") from None
    return fit(table["frequency"], table["yr"] + 1j * table["yi"], table["zr"] + 1j * table["zi"],
               table["cr"] + 1j * table["ci"])
