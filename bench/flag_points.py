#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flag_points.py    PFD flag delay at the nine points
# ----------------------------------------------------------------------------
"""Usage: flag_points.py WORKDIR [--jobs N]

Runs the model bench's flag-delay deck on pfdcp at the nine corner and
temperature points, once on the schematic and once on the extracted netlist
(build/extracted/pfdcp.spice, from signoff extract signoff/pfdcp.toml).
T is the shorter of the reference and feedback delays.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitcells  # noqa: E402
import model     # noqa: E402
import points    # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = [os.path.join(ROOT, "ip", name) for name in ("pfdcp.spice", "pfd.spice", "cp.spice", "bias.spice")]
EXTRACTED = [os.path.join(ROOT, "build", "extracted", "pfdcp.spice"), os.path.join(ROOT, "ip", "bias.spice")]
NETLISTS = {"schematic": SCHEMATIC, "extracted": EXTRACTED}


def arguments(words):
    """Work folder and job count from the command line."""
    words = list(words)
    jobs = 1
    if "--jobs" in words:
        at = words.index("--jobs")
        if at + 1 >= len(words) or not words[at + 1].isdigit() or int(words[at + 1]) < 1:
            raise ValueError("--jobs takes a positive whole number")
        jobs = int(words[at + 1])
        del words[at:at + 2]
    if len(words) != 1 or words[0].startswith("-"):
        raise ValueError(__doc__.splitlines()[0])
    return os.path.abspath(words[0]), jobs


def joined(paths, target):
    """One netlist file from several, for the deck's single include."""
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise FileNotFoundError("missing netlist " + ", ".join(missing))
    with open(target, "w") as handle:
        for path in paths:
            with open(path) as part:
                handle.write(part.read() + "\n")
    return target


def spread(delays):
    """Least and largest T over the nine points, each with its point."""
    absent = [point for point in points.POINTS if point not in delays]
    if absent:
        raise ValueError("no delay at " + ", ".join(f"{process} {temp} C" for process, temp in absent))
    least = min(points.POINTS, key=lambda point: delays[point])
    largest = max(points.POINTS, key=lambda point: delays[point])
    return (least, delays[least]), (largest, delays[largest])


def main():
    try:
        folder, jobs = arguments(sys.argv[1:])
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)

    # Netlists, kit cells and headers
    kit = kitcells.extract(model.KIT_CELLS, os.path.join(folder, "kit.spice"))
    netlists = {}
    for kind, paths in NETLISTS.items():
        os.makedirs(os.path.join(folder, kind), exist_ok=True)
        try:
            netlists[kind] = joined(paths, os.path.join(folder, kind, "netlist.spice"))
        except FileNotFoundError as error:
            print(f"{error}; run make layout and signoff extract signoff/pfdcp.toml", file=sys.stderr)
            return 1
    headers = {point: points.write_header(*point, folder) for point in points.POINTS}

    # Eighteen runs
    def delay(task):
        kind, point = task
        vdd = points.CORNERS[point[0]][0]
        values = model.flag_delay(headers[point], netlists[kind], kit, os.path.join(folder, kind), vdd)
        return values["t_ref"], values["t_fb"]

    tasks = [(kind, point) for kind in NETLISTS for point in points.POINTS]
    failed = False
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for task, future in zip(tasks, [pool.submit(delay, task) for task in tasks]):
            try:
                results[task] = future.result()
            except model.BenchError as error:
                print(f"{task[0]} {task[1][0]} {task[1][1]} C: {error}", file=sys.stderr)
                failed = True

    # Table
    print("point        schematic t_ref  t_fb   extracted t_ref  t_fb   (ns)")
    for point in points.POINTS:
        cells = []
        for kind in NETLISTS:
            pair = results.get((kind, point))
            cells.append("%15.3f %6.3f" % tuple(value * 1e9 for value in pair) if pair else "%22s" % "failed")
        print("%-3s %4d C  %s %s" % (point[0], point[1], cells[0], cells[1]))
    for kind in NETLISTS:
        delays = {point: min(results[(kind, point)]) for point in points.POINTS if (kind, point) in results}
        if len(delays) < len(points.POINTS):
            continue
        (least_at, least), (largest_at, largest) = spread(delays)
        print("%s_least_ns = %.3f    (%s %d C)" % (kind, least * 1e9, *least_at))
        print("%s_largest_ns = %.3f    (%s %d C)" % (kind, largest * 1e9, *largest_at))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
