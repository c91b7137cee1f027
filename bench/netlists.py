# ----------------------------------------------------------------------------
# netlists.py    parse check of the leaf netlists and the core
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE_PINS = ("ref band0 band1 band2 band_fast pump_en pfd_en preset vco_en div_rst out_en "
             "clk_adc fb fb_half ref_fast fb_fast vctrl_hi vctrl_lo vdd 0")


def netlist_lines(path, seen=None):
    """Lines of a netlist, its .include files read in place, with comments,
    blank lines and continuations folded away."""
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read netlist {path} ({error})") from None
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
            continue
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            child = match.group(1)
            if not os.path.isabs(child):
                child = os.path.join(os.path.dirname(path), child)
            lines += netlist_lines(child, seen)
            continue
        lines.append(line.strip())
    return lines


def inner_net(netlist, instance, *path):
    """Probe name of a net inside an instance of pfdcp or another parent.

    An extracted parent is flat, with x1/n written x1_n, while its schematic
    keeps the hierarchy. A child instance is named x and its subcircuit's
    name, so the cells file tells which of the two it holds.
    """
    with open(netlist) as handle:
        text = handle.read().lower()
    if not path:
        raise ValueError("no net named")
    parents = path[:-1]
    hierarchical = all(f".subckt {parent[1:]} " in text for parent in parents)
    return instance + "." + ("." if hierarchical else "_").join(path)


def described(netlist):
    """Words for the runs' logs: which view of the drawn pfdcp the cells hold."""
    with open(netlist) as handle:
        text = handle.read().lower()
    if ".subckt pfdcp " not in text:
        raise ValueError(f"{netlist}: no pfdcp")
    if ".subckt pfd " in text:
        return "schematic netlists"
    return "pfdcp extracted, the other blocks schematic"

def expose(netlist, cell, nets, path):
    """Write a copy of cell, named cell_exposed, with inner nets as extra ports.

    A DC reading can then hold nets that a dynamic stage drives, such as the
    PFD's outputs, which have no defined level at an operating point.
    """
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    body, inside, header = [], False, 0
    for line in lines:
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            line = " ".join([words[0], cell + "_exposed"] + words[2:])
        if inside:
            body.append(line)
            if len(body) == header + 1 and (header == 0 or line.startswith("+")):
                header += 1
            if words and words[0].lower() == ".ends":
                break
    if not inside or not body[-1].lower().startswith(".ends"):
        raise ValueError(f"{netlist}: no whole subcircuit {cell}")

    # new ports go after the last line of the header, which may continue
    body[header - 1] += " " + " ".join(nets)
    text = "\n".join(body[header:]).lower()
    for net in nets:
        if not re.search(rf"(^|\s){re.escape(net)}(\s|$)", text, re.M):
            raise ValueError(f"{netlist}: {cell} has no net {net}")
    with open(path, "w") as handle:
        handle.write("\n".join(body) + "\n")
    return path

def main(folder, cells):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "netlists.sp")
    with open(deck, "w") as handle:
        handle.write("stillock netlist parse check\n")
        handle.write(f".lib {KIT} tt\n")
        for cell in cells:
            handle.write(f".include {ROOT}/ip/{cell}.spice\n")
        handle.write(f".include {ROOT}/ip/stillock_core.spice\n")
        handle.write(f"xcore {CORE_PINS} stillock_core\n")
        handle.write("vdd vdd 0 1.8\n")
        handle.write(".control\nset num_threads=1\nlisting e\nquit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                            cwd=folder)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "netlists.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines()
              if "error" in line.lower() or "unknown subckt" in line.lower()
              or "could not find" in line.lower()]
    if result.returncode != 0 or errors:
        print("\n".join(errors) or log[-2000:], file=sys.stderr)
        print(f"netlist check failed, see {folder}/netlists.log", file=sys.stderr)
        return 1
    print(f"netlists parse: {len(cells)} leaves and the core")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
