# ----------------------------------------------------------------------------
# logic.py    self-checking bench of the controller around the model
# ----------------------------------------------------------------------------
import os
import re
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "model"))
import sim  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_params.txt")
BENCH  = os.path.join(ROOT, "model", "stillock_bench.sv")
TARGET = 800e6

# Slowest band_fast step met so far, 6.19 us to the end at ss, 125 C
SLOW_FAST_STEP = 6.19e-6

# A ring wake within 1% from 100 ns after en, the specification's limit,
# shaped as the fourfold ring's wake at tt, 27 C: times after en and the
# frequency there over the final frequency
SLOW_WAKE = ([28e-9, 40e-9, 53e-9, 65e-9, 77e-9, 89e-9, 101e-9, 114e-9, 126e-9, 138e-9, 150e-9],
             [0.36, 0.46, 0.54, 0.64, 0.78, 0.91, 0.995, 1.0, 1.0, 1.0, 1.0])


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def read_bands(path):
    """Band centre frequencies by band and temperature from a parameter file."""
    bands = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "band":
                band, temp = int(fields[1]), float(fields[2])
                bands.setdefault(band, []).append((temp, float(fields[4])))
    if sorted(bands) != list(range(8)):
        raise ValueError("parameter file %s lacks a band" % path)
    return bands


def edge_ratio(path, band, temp, column):
    """A band's frequency at VL (column 3) or VH (column 5) over its centre."""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "band" and int(fields[1]) == band and float(fields[2]) == temp:
                return float(fields[column]) / float(fields[4])
    raise ValueError("parameter file %s lacks band %d at %g C" % (path, band, temp))


def centre(records, temp):
    records = sorted(records)
    if temp <= records[0][0]:
        return records[0][1]
    for (t0, f0), (t1, f1) in zip(records, records[1:]):
        if temp <= t1:
            return f0 + (temp - t0) / (t1 - t0) * (f1 - f0)
    return records[-1][1]


def right_band(bands, scale, temp=27.0):
    """The band whose centre lies nearest the target, by ratio."""
    def distance(band):
        ratio = scale * centre(bands[band], temp) / TARGET
        return max(ratio, 1 / ratio)
    return min(range(8), key=distance)


def midway(bands, low, temp=27.0):
    """Scale that puts the target at the geometric midpoint of two band centres."""
    product = centre(bands[low], temp) * centre(bands[low + 1], temp)
    return TARGET / product ** 0.5


def slow_profile(path, out_path, duration):
    """Copy of a parameter file whose band_fast steps take the given time."""
    import math
    times = " ".join("%.4g" % (duration / math.pi * math.acos(1 - 2 * k / 10)) for k in range(11))
    lines = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "step_fast":
                line = "step_fast %s %s\n" % (fields[1], times)
            lines.append(line)
    with open(out_path, "w") as handle:
        handle.writelines(lines)
    return out_path


def flag_profile(path, out_path, t_flag):
    """Copy of a parameter file with one flag delay at every temperature."""
    lines = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "t_flag":
                line = "t_flag %s %.4g\n" % (fields[1], t_flag)
            lines.append(line)
    with open(out_path, "w") as handle:
        handle.writelines(lines)
    return out_path


def band_shape(path, out_path, low, high):
    """Copy of a parameter file whose bands reach the given ratios of their
    centre frequency at VL and VH."""
    lines = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "band":
                middle = float(fields[4])
                line = "band %s %s %.6e %.6e %.6e\n" % (fields[1], fields[2], low * middle, middle,
                                                       high * middle)
            lines.append(line)
    with open(out_path, "w") as handle:
        handle.writelines(lines)
    return out_path


def edge_scale(bands, band, ratio, margin, temp=27.0):
    """Scale that puts the target the given margin inside a band's edge,
    the edge being the given ratio of the band's centre."""
    edge = ratio * centre(bands[band], temp)
    target = edge * (1 + margin) if ratio < 1 else edge / (1 + margin)
    return TARGET / target


def wake_profile(path, out_path, times, ratios):
    """Copy of a parameter file whose ring wakes along the given profile at
    every temperature of its icp records."""
    temps = []
    lines = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] in ("wake_time", "wake_ratio"):
                continue
            if fields and fields[0] == "icp":
                temps.append(fields[1])
            lines.append(line)
    for temp in temps:
        lines.append("wake_time  %s %s\n" % (temp, " ".join("%.4g" % value for value in times)))
        lines.append("wake_ratio %s %s\n" % (temp, " ".join("%.4g" % value for value in ratios)))
    with open(out_path, "w") as handle:
        handle.writelines(lines)
    return out_path


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def cases(workdir):
    bands = read_bands(PARAMS)
    slow = slow_profile(PARAMS, os.path.join(workdir, "params_slow_fast.txt"), SLOW_FAST_STEP)
    wake = wake_profile(PARAMS, os.path.join(workdir, "params_slow_wake.txt"), *SLOW_WAKE)
    plan = []
    for error in (0.002, 0.0125, 0.05):
        for sign in (1, -1):
            for seed in (11, 12):
                scale = 1 + sign * error
                plan.append(("search_%+.2f%%_seed%d" % (100 * sign * error, seed), PARAMS,
                             dict(case="search", scale=scale, seed=seed,
                                  expect_band=right_band(bands, scale))))
    for temp in (-40, 125):
        plan.append(("search_%+dC" % temp, PARAMS, dict(case="search", temp_c=temp, seed=15,
                                                        expect_band=right_band(bands, 1.0, temp))))

    # The neighbour is chosen by frequency count. Bands at -6% and +11.9% of
    # the target at the flag and release delays of ff, then the flag and
    # release delays that move with corner and extraction.
    ff_flag = flag_profile(PARAMS, os.path.join(workdir, "params_flag_4.6ns.txt"), 4.6e-9)
    for seed in (21, 22):
        plan.append(("count_ff_-6%%_+11.9%%_seed%d" % seed, ff_flag,
                     dict(case="search", scale=0.94, seed=seed, release_ns=1.68,
                          expect_band=right_band(bands, 0.94))))
    for t_flag in (4.0e-9, 5.5e-9):
        flagged = flag_profile(PARAMS, os.path.join(workdir, "params_flag_%.1fns.txt" % (t_flag * 1e9)),
                               t_flag)
        for release in (1.0, 1.7):
            for scale in (747.5 / 800, 1.066):
                for seed in (31, 32, 33):
                    plan.append(("count_T%.1f_d%.1f_band4_%+.1f%%_seed%d" % (t_flag * 1e9, release,
                                                                       100 * (scale - 1), seed),
                                 flagged, dict(case="search", scale=scale, seed=seed,
                                               release_ns=release,
                                               expect_band=right_band(bands, scale))))

    # At the geometric midpoint of two bands the band below is nearer in
    # frequency by 0.76% of the target, about 1.9 counts. Each count is off
    # by less than one, so the band below is never farther, and an exact tie
    # keeps it as the base of the successive approximation.
    for low in (3, 5):
        for seed in (11, 13):
            plan.append(("count_midway_band%d_seed%d" % (low, seed), PARAMS,
                         dict(case="search", scale=midway(bands, low), seed=seed, expect_band=low)))
        for offset in (-0.01, 0.01):
            scale = midway(bands, low) / (1 + offset)
            plan.append(("count_midway_band%d_target%+.0f%%" % (low, 100 * offset), PARAMS,
                         dict(case="search", scale=scale, seed=12, expect_band=right_band(bands, scale))))
    for seed in (11, 13):
        plan.append(("count_midway_ff_seed%d" % seed, ff_flag,
                     dict(case="search", scale=midway(bands, 3), seed=seed, release_ns=1.68,
                          expect_band=3)))

    # Targets just inside a band's VH, and just inside VL on bands that tune
    # 8% below their centre and 12% above, the only shape in which a target
    # that near VL is nearer that band's centre than the band below's.
    shaped = band_shape(PARAMS, os.path.join(workdir, "params_shaped.txt"), 0.92, 1.12)
    for margin in (0.015, 0.02):
        scale = edge_scale(bands, 3, edge_ratio(PARAMS, 3, 27.0, 5), margin)
        plan.append(("count_vh_band3_%.1f%%" % (100 * margin), PARAMS,
                     dict(case="search", scale=scale, seed=14, release_ns=1.68, expect_band=3)))
        scale = edge_scale(bands, 4, 0.92, margin)
        plan.append(("count_vl_band4_%.1f%%" % (100 * margin), shaped,
                     dict(case="search", scale=scale, seed=14, release_ns=1.68, expect_band=4)))
    plan += [
        ("calfail_top", PARAMS, dict(case="calfail", scale=0.5, expect_band=7)),
        ("calfail_bottom", PARAMS, dict(case="calfail", scale=2.6, expect_band=0)),
        ("standby_1us", PARAMS, dict(case="standby", standby_us=1)),
        ("standby_10us", PARAMS, dict(case="standby", standby_us=10)),
        ("standby_100us", PARAMS, dict(case="standby", standby_us=100)),
        ("standby_10us_register", PARAMS, dict(case="standby", standby_us=10, by_register=1)),
        # A ring that wakes as slowly as the specification allows
        ("wake_slow_default", wake, dict(case="standby", standby_us=10)),
        ("wake_slow_register", wake, dict(case="standby", standby_us=10, by_register=1,
                                          wake_select=2, wake_edges=16)),
        ("wake_short_wait", wake, dict(case="standby", standby_us=1, wake_select=3, wake_edges=3)),
        ("standby_drift_restart", PARAMS, dict(case="standby_drift", drift_scale=0.75)),
        ("standby_during_search", PARAMS, dict(case="standby_search")),
        # Targets near band 5 and band 3 make the search cross the target
        # while a band step is still moving, which a short search wait misreads.
        ("slow_band_fast_band5_-1.25%", slow, dict(case="search", scale=0.9875 / 1.19, seed=13,
                                                   expect_band=right_band(bands, 0.9875 / 1.19))),
        ("slow_band_fast_band3_+1.25%", slow, dict(case="search", scale=1.0125 * 1.19, seed=14,
                                                   expect_band=right_band(bands, 1.0125 * 1.19))),
        ("divider_stop_search", PARAMS, dict(case="divstop_search", scale=1.25, stop_hz=900e6,
                                             expect_band=right_band(bands, 1.25))),
        ("divider_stop_running", PARAMS, dict(case="divstop_run", scale=1.25, stop_hz=900e6,
                                              drop_hz=700e6)),
        ("registers", PARAMS, dict(case="registers")),
        ("drift_up", PARAMS, dict(case="drift", start_c=27, end_c=125, rate_c_per_ms=50,
                                  direction=1)),
        ("drift_down", PARAMS, dict(case="drift", temp_c=125, start_c=125, end_c=-40,
                                    rate_c_per_ms=50, direction=-1)),
        ("range_limit", PARAMS, dict(case="range", scale=0.549)),
        ("manual_band", PARAMS, dict(case="manual")),
        ("loss_of_lock", PARAMS, dict(case="loss", jump=1.10)),
    ]
    return plan


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def run_case(binary, workdir, name, params, options):
    """Run one case; returns (errors, notes) or raises on a failed run."""
    command = [binary, "+params=" + params]
    for key, value in options.items():
        command.append("+%s=%s" % (key, value))
    log = os.path.join(workdir, "logic_%s.log" % re.sub(r"[^A-Za-z0-9_.+-]", "_", name))
    result = sim.subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise sim.SimError("run failed with exit %d, see %s" % (result.returncode, log))
    notes = [line[6:] for line in result.stdout.splitlines() if line.startswith("note: ")]
    misses = [line[6:] for line in result.stdout.splitlines() if line.startswith("miss: ")]
    figures = sim.parse_figures("\n".join(line for line in result.stdout.splitlines()
                                          if not line.startswith(("note: ", "miss: "))))
    if "case_errors" not in figures:
        raise sim.SimError("no case_errors line, see %s" % log)
    if int(figures["case_errors"]) != len(misses):
        raise sim.SimError("case_errors disagrees with the misses listed, see %s" % log)
    return misses, notes


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="stillock_logic_")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    try:
        binary = sim.build(workdir, top="stillock_bench", extra=[BENCH])
    except sim.SimError as error:
        print("logic bench: %s" % error)
        return 1

    failures = 0
    broken = 0
    wanted = sys.argv[1:]
    for name, params, options in cases(workdir):
        if wanted and not any(re.search(pattern, name) for pattern in wanted):
            continue
        try:
            misses, notes = run_case(binary, workdir, name, params, options)
        except sim.SimError as error:
            print("%-28s error  %s" % (name, error))
            failures += 1
            broken += 1
            continue
        if misses:
            failures += 1
            print("%-28s MISS   %s" % (name, "; ".join(misses)))
        else:
            print("%-28s pass   %s" % (name, "; ".join(notes)))
    print("failures = %d" % failures)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
