# ----------------------------------------------------------------------------
# crossings.py    block benches at the crossings of the corners
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import points  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pfdcp", "pfd", "cp", "lf", "vco", "div2", "bias", "vwin", "outbuf"]

# ----------------------------------------------------------------------------
# Crossing points
# ----------------------------------------------------------------------------
# name: (process, vdd, temp, resistor and capacitor corner)
POINTS = {
    "slow_cold":       ("ss", 1.71, -40, "high"),
    "fast_hot_low":    ("ff", 1.71, 125, "low"),
    "slow_low_rc":     ("ss", 1.71, 125, "low"),
    "fast_high_rc":    ("ff", 1.89, -40, "high"),
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# Each is (name, argv, points). {header} and {dir} are filled per run.
BENCHES = [
    ("osc",     ["python3", "bench/osc.py"],                        None),
    ("divider", ["python3", "bench/divider.py"],                    None),
    ("pfd",     ["python3", "bench/pfd_check.py", "{header}", "{dir}"], None),
    ("vwin",    ["deck", "bench/vwin_check.sp"],                    None),
    ("bias",    ["deck", "bench/bias_check.sp"],                    None),
    ("model",   ["python3", "bench/model.py"],                      ["fast_hot_low"]),
]

# Benches print figures as "name = value", the development benches also as "name: value".
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*(?:=|:)\s*([-+0-9.eE]+|nan|inf)\s*$")


class CrossingError(RuntimeError):
    pass


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def deck_at(source, head_path, folder):
    """A development deck with its own kit, temperature and supply lines replaced."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().split("\n")
    kept = [line for line in lines
            if not re.match(r"^\s*\.(lib\s|temp\s|param\s+vdd\s*=)", line, re.I)]
    if len(kept) != len(lines) - 3:
        raise CrossingError(f"{source}: expected one .lib, one .temp and one .param vdd line")
    kept.insert(1, f".include {head_path}")
    path = os.path.join(folder, os.path.basename(source))
    with open(path, "w") as handle:
        handle.write("\n".join(kept))
    return path


def figures(text):
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def run_one(point, bench, out):
    process, vdd, temp, passives = POINTS[point]
    name, argv, _ = bench
    folder = os.path.join(out, point, name)
    os.makedirs(folder, exist_ok=True)
    head_path = os.path.join(folder, "header.spice")
    with open(head_path, "w") as handle:
        handle.write(points.header_text(process, temp, vdd=vdd, passives=passives) + ".option seed=1\n")
    cells_path = os.path.join(folder, "cells.spice")
    # The leaves' text, not includes, because benches read whole subcircuits
    # from this file (the model bench's pump and wake runs), as in sign-off
    with open(cells_path, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "ip", f"{cell}.spice")) as source:
                handle.write(f"* {cell}\n" + source.read() + "\n")
    spiceinit(folder)

    if argv[0] == "deck":
        argv = ["ngspice", "-b", deck_at(argv[1], head_path, folder)]
    else:
        argv = [word.format(header=head_path, dir=folder) for word in argv]
    environment = os.environ | {
        "SIGNOFF_HEADER": head_path, "SIGNOFF_NETLIST": cells_path, "SIGNOFF_DIR": folder,
        "SIGNOFF_CORNER": point, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": str(vdd),
        "SIGNOFF_TEMP": str(temp), "SIGNOFF_RES": passives, "SIGNOFF_CAP": passives, "SIGNOFF_SEED": "",
        "SPICE_USERINIT_DIR": folder, "OPENBLAS_NUM_THREADS": "1",
    }
    start = time.time()
    result = subprocess.run(argv, cwd=ROOT, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    seconds = time.time() - start
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    with open(os.path.join(folder, "exit"), "w") as handle:
        handle.write(f"{result.returncode} {seconds:.0f}\n")
    return {"point": point, "bench": name, "code": result.returncode,
            "seconds": seconds, "figures": figures(result.stdout)}


def logged(point, bench, out):
    """Result of an earlier run, from its log and exit record."""
    folder = os.path.join(out, point, bench[0])
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            text = handle.read()
        with open(os.path.join(folder, "exit")) as handle:
            code, seconds = handle.read().split()
    except (OSError, ValueError) as error:
        raise CrossingError(f"{folder}: no complete earlier run ({error})") from None
    return {"point": point, "bench": bench[0], "code": int(code), "seconds": float(seconds),
            "figures": figures(text)}


def report(results):
    lines = ["Crossing runs", "=============", "",
             "Generated by bench/crossings.py from one run of `make crossings`; schematic netlists.",
             ""]
    for point, (process, vdd, temp, passives) in POINTS.items():
        title = f"{point}: {process}, {vdd} V, {temp} C, resistors and capacitors {passives}"
        lines += [title, "-" * len(title), ""]
        for item in (r for r in results if r["point"] == point):
            state = "ran" if item["code"] == 0 else f"FAILED (exit {item['code']})"
            lines.append(f"- {item['bench']}: {state}, {item['seconds']:.0f} s")
            for name, value in item["figures"]:
                lines.append(f"  - {name} = {value:g}")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossings of the corners")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="bench names to run")
    parser.add_argument("--write", help="write the results as reStructuredText here")
    parser.add_argument("--report", action="store_true",
                        help="report the logs of the last run without running again")
    args = parser.parse_args()
    # The benches run from the project root and include the cells by this path
    args.out = os.path.abspath(args.out)

    plan = [(point, bench) for bench in BENCHES for point in POINTS
            if (bench[2] is None or point in bench[2]) and (not args.only or bench[0] in args.only)]
    if args.report:
        results = [logged(point, bench, args.out) for point, bench in plan]
    else:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda item: run_one(item[0], item[1], args.out), plan))
    text = report(results)
    print(text)
    if args.write:
        with open(args.write, "w") as handle:
            handle.write(text + "\n")
    return 0 if all(item["code"] == 0 for item in results) else 1


if __name__ == "__main__":
    sys.exit(main())
