# ----------------------------------------------------------------------------
# merge_fingers.py    extracted netlist with parallel fingers joined
# ----------------------------------------------------------------------------
"""Usage: merge_fingers.py EXTRACTED OUTPUT

Magic extracts every finger of a drawn transistor as a device of its own,
which triples the oscillator's simulation time. Fingers with the same gate,
bulk, model, length and width between the same two nets become one instance
with m set to their count. Junction areas and perimeters are summed on the
side that each finger puts on the kept drain, then shared out per finger.
Every other line, the parasitic capacitors among them, is copied unchanged.
"""
import collections
import re
import sys

SCALE = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SWAP  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[kmunpf]?)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def finger(words):
    """(drain, gate, source, bulk, model, parameters) of one transistor line."""
    if len(words) < 7:
        raise MergeError(f"short transistor line: {' '.join(words)}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unparsed word {word!r} in {words[0]}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise MergeError(f"{words[0]} has no {key}")
    if "m" in params or "nf" in params:
        raise MergeError(f"{words[0]} is already multiplied")
    return words[1], words[2], words[3], words[4], words[5], params


def joined(name, members):
    """One instance line for a group of parallel fingers."""
    drain, source = collections.Counter((m[0], m[2]) for m in members).most_common(1)[0][0]
    _, gate, _, bulk, model, params = members[0]
    count = len(members)
    sums = dict.fromkeys(SWAP, 0.0)
    for member in members:
        same = (member[0], member[2]) == (drain, source)
        for key in SWAP:
            sums[key] += number(member[5][key if same else SWAP[key]])
    shared = " ".join(f"{key}={sums[key] / count:.6g}" for key in ("ad", "as", "pd", "ps"))
    return f"{name} {drain} {gate} {source} {bulk} {model} w={params['w']} l={params['l']} m={count} {shared}"


def merge(lines):
    out, groups, inside = [], None, False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside, groups = True, collections.OrderedDict()
        elif head == ".ends":
            if not inside:
                raise MergeError(".ends without .subckt")
            out += [joined(members[0][6], [m[:6] for m in members]) for members in groups.values()]
            inside = False
        elif inside and head.startswith("x") and len(words) > 5 and "fet" in words[5].lower():
            drain, gate, source, bulk, model, params = finger(words)
            key = (gate, bulk, model, number(params["l"]), number(params["w"]), frozenset((drain, source)))
            groups.setdefault(key, []).append((drain, gate, source, bulk, model, params, words[0]))
            continue
        out.append(line.rstrip("\n"))
    if inside:
        raise MergeError("no .ends")
    return out


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as handle:
            lines = merge(handle.readlines())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in open(sys.argv[1]) if line[:1] in "xX" and "fet" in line)
    after = sum(1 for line in lines if line[:1] in "xX" and "fet" in line)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[1]} with parallel fingers joined by layout/merge_fingers.py\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{sys.argv[2]}: {before} fingers as {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
