# ----------------------------------------------------------------------------
# sim.py    build and run a scenario of the real-number loop model
# ----------------------------------------------------------------------------
import hashlib
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)

SOURCES = (
    [os.path.join(MODEL, "stillock_model_pkg.sv")]
    + sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
             if name.endswith(".sv"))
    + [os.path.join(MODEL, name) for name in (
        "pll_temp.sv", "pll_pfd.sv", "pll_pump_filter.sv", "pll_window.sv", "pll_osc.sv",
        "pll_divider.sv", "stillock_model.sv")]
)

# Figures that each scenario must print, besides the per-cycle phases of step
EXPECTED = {
    "coldstart": ["cold_start_us", "band", "cal_fail", "restarts"],
    "relock":    ["relock_us", "lol_after_wake", "band"],
    "relock_step": ["relock_us", "lol_after_wake", "band", "restarts"],
    "ramp":      ["ramp_flags", "ramp_band_steps", "ramp_hot_band_steps", "range_limit"],
    "step":      ["vctrl_end_v"],
}

OPTIONS = {"temp_c", "standby_us", "ramp_c_per_ms", "ramp_start_c", "ramp_edge", "band", "vctrl_v",
           "phase_ps", "cycles", "step_ns", "seed", "sample_us", "freq_scale", "pump_scale",
           "ref_step_ps", "ref_step_cycle", "c1_v", "cp_v"}

VERILATOR = ["verilator", "--binary", "--timing", "--assert", "-j", "1", "-O3",
             "-CFLAGS", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
             "--no-sched-zero-delay", "--timescale", "1ns/1fs"]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
BUILD_LOCK = threading.Lock()


def build(workdir, top="stillock_scenario", extra=()):
    """Compile the model with the given top into workdir, once per source set.

    Runs that go side by side in threads wait for one build.
    """
    with BUILD_LOCK:
        return build_once(workdir, top, extra)


def build_once(workdir, top, extra):
    sources = list(SOURCES) + list(extra)
    if top == "stillock_scenario":
        sources.append(os.path.join(MODEL, "stillock_scenario.sv"))
    digest = hashlib.sha256()
    for path in sources:
        with open(path, "rb") as handle:
            digest.update(path.encode() + b"\0" + handle.read())
    folder = os.path.join(os.path.abspath(workdir), "model_" + top)
    binary = os.path.join(folder, top)
    stamp = os.path.join(folder, "sources.sha256")
    if os.path.exists(binary) and os.path.exists(stamp):
        with open(stamp) as handle:
            if handle.read() == digest.hexdigest():
                return binary
    if shutil.which("verilator") is None:
        raise SimError("verilator is not installed")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    command = VERILATOR + ["--top-module", top, "--Mdir", os.path.join(folder, "obj_dir"),
                           "-o", binary] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "build.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(binary):
        raise SimError("model build failed, see %s" % os.path.join(folder, "build.log"))
    with open(stamp, "w") as handle:
        handle.write(digest.hexdigest())
    return binary


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def parse_figures(text):
    """Every `name = number` line of a run, failing on a garbled one."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("%Error") or line.startswith("%Fatal") or "Assertion failed" in line:
            raise SimError("simulation error: " + line.strip())
        if line.startswith("assertion failed"):
            raise SimError("model assertion: " + line.strip())
        if line.startswith("- ") or line.startswith("trace "):
            continue
        if "=" not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise SimError("garbled output line: %r" % line)
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise SimError("garbled value in line: %r" % line) from None
        if not math.isfinite(value):
            raise SimError("value is not finite: %r" % line)
        if name in figures:
            raise SimError("figure printed twice: %s" % name)
        figures[name] = value
    return figures


def check_figures(figures, scenario, options):
    expected = list(EXPECTED[scenario])
    if scenario == "ramp" and "ramp_start_c" in options:
        expected.remove("ramp_hot_band_steps")
    if scenario == "step":
        expected += ["%s_%d" % (name, k) for k in range(int(options.get("cycles", 100)))
                     for name in ("phase_ps", "c1_v", "cp_v", "c3_v")]
    missing = [name for name in expected + ["assert_failures"] if name not in figures]
    if missing:
        raise SimError("missing figures: " + ", ".join(missing[:5]))
    if figures["assert_failures"] != 0:
        raise SimError("%d model assertions failed" % figures["assert_failures"])
    return {name: figures[name] for name in expected}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def run_scenario(params_path, scenario, options, workdir):
    """Run one scenario, return its figures as floats (with cpu_s of the run)."""
    if scenario not in EXPECTED:
        raise SimError("unknown scenario %s" % scenario)
    unknown = set(options) - OPTIONS
    if unknown:
        raise SimError("unknown options: " + ", ".join(sorted(unknown)))
    if not os.path.isfile(params_path):
        raise SimError("no parameter file %s" % params_path)
    binary = build(workdir)
    command = [binary, "+params=" + os.path.abspath(params_path), "+scenario=" + scenario]
    command += ["+%s=%s" % (name, repr(float(value))) for name, value in sorted(options.items())]
    code, stdout, stderr, cpu_s = run_timed(command, os.path.abspath(workdir))
    with open(log_path(workdir, scenario, options), "w") as handle:
        handle.write(" ".join(command) + "\n" + stdout + stderr)
    if code != 0:
        raise SimError("model run %s failed (exit %d): %s" % (
            scenario, code, (stderr or stdout)[-400:]))
    figures = check_figures(parse_figures(stdout + "\n" + stderr), scenario, options)
    figures["cpu_s"] = cpu_s
    return figures


def log_path(workdir, scenario, options):
    """Where run_scenario keeps the output of a run, named by its options."""
    tag = scenario + "".join("_%s%s" % (key, value) for key, value in sorted(options.items()))
    return os.path.join(workdir, "model_%s.log" % tag)


def run_timed(command, cwd):
    """Exit code, output, error output and CPU seconds of one run.

    The CPU time is that of this child alone (wait4), so that runs may go
    side by side in threads.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read(), err.read(), usage.ru_utime + usage.ru_stime
