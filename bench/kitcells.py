# ----------------------------------------------------------------------------
# kitcells.py    kit standard cells for bench decks
# ----------------------------------------------------------------------------
import os

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def extract(names, path, library=LIBRARY):
    """Write the named kit subcircuits to path and return path."""
    wanted = {"sky130_fd_sc_hd__" + name if not name.startswith("sky130_") else name
              for name in names}
    found = {}
    current = None
    with open(library) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1] in wanted:
                current = [line]
                continue
            if current is not None:
                current.append(line)
                if words and words[0].lower() == ".ends":
                    found[current[0].split()[1]] = "".join(current)
                    current = None
    missing = wanted - set(found)
    if missing:
        raise ValueError("kit cells not found: " + ", ".join(sorted(missing)))
    with open(path, "w") as handle:
        handle.write("* kit standard cells, extracted from " + library + "\n")
        for name in sorted(found):
            handle.write(found[name] + "\n")
    return path
