# ----------------------------------------------------------------------------
# results.py    README results table from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import fnmatch
import json
import os
import re
import sys
import tomllib
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONFIGS = ("stillock", "pfdcp", "vco")

BEGIN = "<!-- results: made by doc/results.py from a sign-off run; do not edit by hand -->"
END   = "<!-- results end -->"

# What each bench or drawn check simulates or reads, by bench or by
# configuration and bench
SOURCES = {
    "osc":     "schematic",
    "vco:osc": "extracted vco alone, schematic bias and div2",
    "pump":    "extracted pfdcp, other blocks schematic",
    "divider": "schematic",
    "model":   "block runs with pfdcp extracted, loop equations, real-number model, jitter estimate",
    "loop":    "extracted pfdcp, other blocks schematic, controller RTL through d_cosim",
    "logic":   "controller RTL around the real-number model (Verilator)",
    "reset":   "RTL (Icarus)",
    "flow":    "OpenROAD flow of the controller, routed",
    "offset":  "extracted pfdcp, loop filter as load",
    "drc":     "kit DRC deck on the drawn layout",
    "lvs":     "drawn layout against its schematic",
    "pex":     "extraction of the drawn layout",
    "lef":     "LEF abstract against the drawn layout",
    "spec":    "signoff's own item",
}

# Limits of the items that no [[spec]] row states
CHECK_LIMITS = {
    "drc":           "no violation",
    "lvs":           "layout matches schematic",
    "pex":           "wiring extracted",
    "lef":           "abstract true of the layout",
    "spec:corners":  "tt and two extremes",
}

STATUSES = ("pass", "fail", "error")
FAULT_STATUS = {"pass": "caught", "fail": "not caught", "error": "failed"}

FIGURE = re.compile(
    r"^(?P<value>-?\d[\d.]*(?:e[+-]?\d+)?)(?: (?P<unit>[^\s(]+))?"
    r" \((?P<limits>at (?:least|most) [^)]*)\) at (?P<where>[^;]+?)"
    r"(?:; (?P<count>\d+) values from \S+ to [^,\s]+(?:, (?P<outside>\d+) outside)?)?$")
BAR = re.compile(r"at (least|most) ([^,\s]+)")
FIGURE_START = re.compile(r"^-?\d[\d.e+-]*(?: \S+)? \(at (?:least|most) ")
STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<status>met|missed|measured|not measured)"
                     r"(?: on the schematic)?: (?P<text>.*)$")
CAUGHT = re.compile(r"^caught by (?P<check>\S+): (?P<text>.*)$")
SMALL_WORDS = {"a", "an", "and", "at", "by", "from", "in", "of", "on", "over", "the", "to", "with"}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_toml(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_rows(project, name):
    """The [[spec]] rows of the locked limits, then the project's own, and the faults."""
    config = read_toml(os.path.join(project, "signoff", f"{name}.toml"))
    limits = read_toml(os.path.join(project, config["include"]))
    rows = [dict(row, own=False) for row in limits.get("spec", [])]
    rows += [dict(row, own=True) for row in config.get("spec", [])]
    return rows, config.get("fault", [])


def read_pending(project):
    path = os.path.join(project, "signoff", "pending")
    if not os.path.exists(path):
        raise SystemExit(f"missing {path}")
    pending = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line and not line.startswith("#"):
                key, _, reason = line.partition(" ")
                pending[key] = reason.strip()
    return pending


def read_report(run, name):
    path = os.path.join(run, "build", "signoff", name, "report.json")
    if not os.path.exists(path):
        raise SystemExit(f"missing report {path}")
    with open(path) as handle:
        try:
            return path, json.load(handle)
        except ValueError as error:
            raise SystemExit(f"cannot read {path}: {error}")


# ----------------------------------------------------------------------------
# Words and numbers
# ----------------------------------------------------------------------------
def with_unit(number, unit):
    if not unit:
        return str(number)
    return f"{number}{unit}" if unit == "%" else f"{number} {unit}"


def limit_words(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        if low == -high:
            return "within +/-" + with_unit(f"{high:g}", unit)
        return f"{low:g} to " + with_unit(f"{high:g}", unit)
    if low is not None:
        return "at least " + with_unit(f"{low:g}", unit)
    if high is not None:
        return "at most " + with_unit(f"{high:g}", unit)
    return "no limit"


def margin(row, value):
    """Signed distance to the nearer limit, in the figure's own digits."""
    value = Decimal(value)
    sides = []
    if row.get("min") is not None:
        sides.append(value - Decimal(str(row["min"])))
    if row.get("max") is not None:
        sides.append(Decimal(str(row["max"])) - value)
    if not sides:
        return ""
    nearest = min(sides)
    words = "0" if nearest == 0 else format(nearest, "+f")
    return with_unit(words, row.get("unit", ""))


def place(where):
    """'ff temp=-40' as 'ff, -40 C', 'ss sample 8' as 'ss, sample 8'."""
    words = where.split()
    parts = [words[0]]
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        key, equals, value = word.partition("=")
        if key == "sample" and rest:
            parts.append(f"sample {rest.pop(0)}")
        elif equals and key == "temp":
            parts.append(f"{value} C")
        elif equals and key == "vdd":
            parts.append(f"{value} V")
        else:
            parts.append(word.replace("=", " "))
    return ", ".join(parts)


def shorten(text, most=12):
    """The first clause of a reason, at most a dozen words."""
    clause = re.split(r", |; |\. |: | \(", text.strip(), maxsplit=1)[0].rstrip(".")
    words = clause.split()
    if len(words) <= most:
        return clause
    words = words[:most]
    while words and words[-1].lower() in SMALL_WORDS:
        words.pop()
    return " ".join(words) + " ..."


def cell(text):
    return text.replace("|", r"\|")


# ----------------------------------------------------------------------------
# Figures of the report
# ----------------------------------------------------------------------------
def parse_figure(text, row=None):
    """The worst figure of a spec text, or None for a text that holds no figure."""
    match = FIGURE.match(text)
    if not match:
        if FIGURE_START.match(text):
            raise SystemExit(f"cannot read the figure in {text!r}")
        return None
    if row is not None:
        judged = dict(BAR.findall(match["limits"]))
        bars = (("least", row.get("min")), ("most", row.get("max")))
        if judged != {word: f"{bar:.7g}" for word, bar in bars if bar is not None}:
            raise SystemExit(f"row {row['name']} was judged against ({match['limits']}), not its limits")
    figure = with_unit(match["value"], match["unit"] or "") + " at " + place(match["where"])
    if match["outside"]:
        figure += f"; {match['outside']} of {match['count']} values outside"
    return {"value": match["value"], "figure": figure}


def first_clause(text):
    """A check's text without asides, later clauses or a closing file path."""
    text = re.sub(r"\s*\([^()]*\)", "", text).split("; ")[0]
    return re.sub(r" in \S*/\S*$", "", text)


# ----------------------------------------------------------------------------
# Table rows
# ----------------------------------------------------------------------------
def source(bench, config=None):
    key = f"{config}:{bench}" if f"{config}:{bench}" in SOURCES else bench
    if key not in SOURCES:
        raise SystemExit(f"the bench {bench} has no entry in the SOURCES table of doc/results.py")
    return f"{bench}, {SOURCES[key]}"


def label(name, config, *tags):
    tags = [tag for tag in (config if config != CONFIGS[0] else "", *tags) if tag]
    return f"{name} ({', '.join(tags)})" if tags else name


def open_reason(key, item, pending):
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return shorten(reason)
    return shorten(item["pending"])


def item_status(config, check, item, pending):
    if item["status"] not in STATUSES:
        raise SystemExit(f"{config}: item {check}:{item['name']} has the unknown status {item['status']!r}")
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return "pending: " + open_reason(f"{config}:{check}:{item['name']}", item, pending)
    return "failed"


def spec_line(config, row, items, notes, pending):
    bench = row["figure"].rpartition(".")[0]
    line = {"row": label(row["name"], config, "own row" if row["own"] else ""),
            "limit": limit_words(row), "source": source(bench, config)}
    if row.get("stretch"):
        found = [match for match in map(STRETCH.match, notes) if match and match["name"] == row["name"]]
        if not found:
            raise SystemExit(f"{config}: the stretch row {row['name']} has no note in the report")
        status, text = found[0]["status"], found[0]["text"]
        line["status"] = f"{status} (stretch)"
    else:
        if row["name"] not in items:
            raise SystemExit(f"{config}: the row {row['name']} has no item in the report")
        item = items[row["name"]]
        text = item["text"]
        line["status"] = item_status(config, "spec", item, pending)
    figure = parse_figure(text, row)
    if figure is None and line["status"] == "met":
        raise SystemExit(f"{config}: the met row {row['name']} gives no figure: {text!r}")
    line["figure"] = figure["figure"] if figure else "no figure: " + first_clause(text)
    line["margin"] = margin(row, figure["value"]) if figure else ""
    return line


def check_line(config, check, item, pending):
    name = item["name"] if check == "spec" else check if item["name"] == config else f"{check} {item['name']}"
    figure = parse_figure(item["text"])
    return {"row": label(name, config),
            "limit": CHECK_LIMITS.get(f"{check}:{item['name']}", CHECK_LIMITS.get(check, "passes")),
            "figure": figure["figure"] if figure else first_clause(item["text"]),
            "margin": "",
            "source": source(check, config),
            "status": item_status(config, check, item, pending)}


def fault_line(config, fault, items, rows):
    if fault["name"] not in items:
        raise SystemExit(f"{config}: the fault {fault['name']} has no item in the report")
    item = items[fault["name"]]
    if item["status"] not in FAULT_STATUS:
        raise SystemExit(f"{config}: fault {fault['name']} has the unknown status {item['status']!r}")
    check, _, target = fault["fails"].partition(":")
    text = item["text"]
    caught = CAUGHT.match(text)
    if item["status"] == "pass":
        if not caught:
            raise SystemExit(f"{config}: cannot read the caught fault {fault['name']}: {text!r}")
        text = caught["text"]
    if check == "spec" and target not in rows:
        raise SystemExit(f"{config}: the fault {fault['name']} fails {fault['fails']}, which is no row")
    bench = rows[target]["figure"].rpartition(".")[0] if check == "spec" else check
    figure = parse_figure(text)
    return {"row": label(fault["name"], config, "fault"),
            "limit": f"fails {fault['fails']}",
            "figure": figure["figure"] if figure else first_clause(text),
            "margin": "",
            "source": source(bench, config),
            "status": FAULT_STATUS[item["status"]]}


def config_lines(config, report, rows, faults, pending):
    """Table rows of one configuration's report: spec rows, other items, drawn checks, faults."""
    checks = report.get("checks", {})
    spec = checks.get("spec", {})
    items = {item["name"]: item for item in spec.get("items", [])}
    lines = [spec_line(config, row, items, spec.get("notes", []), pending) for row in rows]
    named = {row["name"] for row in rows}
    lines += [check_line(config, "spec", item, pending) for name, item in items.items() if name not in named]

    # Drawn checks; the lock check compares file copies and gives no result
    for check, result in checks.items():
        if check not in ("lock", "spec", "faults"):
            lines += [check_line(config, check, item, pending) for item in result.get("items", [])]

    found = {item["name"]: item for item in checks.get("faults", {}).get("items", [])}
    by_name = {row["name"]: row for row in rows}
    lines += [fault_line(config, fault, found, by_name) for fault in faults]
    return lines


# ----------------------------------------------------------------------------
# Table and README
# ----------------------------------------------------------------------------
COLUMNS = (("row", "Row"), ("limit", "Limit"), ("figure", "Worst figure and where"), ("margin", "Margin"),
           ("source", "Bench and source"), ("status", "Status"))


def table(lines):
    cells = [[title for _, title in COLUMNS]] + [[cell(line[key]) for key, _ in COLUMNS] for line in lines]
    widths = [max(len(row[k]) for row in cells) for k in range(len(COLUMNS))]
    text = ["| " + " | ".join(value.ljust(width) for value, width in zip(row, widths)) + " |" for row in cells]
    text.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(line.rstrip() for line in text) + "\n"


def rewrite(readme, block):
    """readme with the text between the markers replaced by block."""
    begin, end = readme.find(BEGIN + "\n"), readme.find("\n" + END)
    if begin < 0 or end < begin or readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise SystemExit(f"the README needs one pair of lines {BEGIN} and {END}")
    return readme[:begin] + BEGIN + "\n\n" + block.strip("\n") + "\n\n" + readme[end + 1:]


def main():
    parser = argparse.ArgumentParser(description="README results table from a sign-off run")
    parser.add_argument("run", nargs="?", default=ROOT, help="root of the run, holding build/signoff/")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    args = parser.parse_args()

    pending = read_pending(ROOT)
    lines = []
    for config in CONFIGS:
        path, report = read_report(args.run, config)
        print(f"{path}: SIGNOFF {report.get('verdict', '(no verdict)')}")
        rows, faults = read_rows(ROOT, config)
        lines += config_lines(config, report, rows, faults, pending)

    with open(args.readme) as handle:
        readme = handle.read()
    with open(args.readme, "w") as handle:
        handle.write(rewrite(readme, table(lines)))
    print(f"{args.readme}: {len(lines)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
