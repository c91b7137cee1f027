# ----------------------------------------------------------------------------
# points.py    deck headers for the nine corner and temperature points
# ----------------------------------------------------------------------------
import os

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

# process: (supply, resistor and capacitor corner)
CORNERS = {
    "tt": (1.80, "typical"),
    "ss": (1.71, "high"),
    "ff": (1.89, "low"),
}
TEMPS = (-40, 27, 125)
POINTS = [(process, temp) for process in CORNERS for temp in TEMPS]


def header_text(process, temp, kit=KIT, vdd=None, passives=None):
    """Models, temperature and supply of one point.

    vdd and passives default to those of the process corner's sign-off point.
    """
    if process not in CORNERS:
        raise ValueError(f"unknown process corner {process}")
    if passives not in (None, "typical", "high", "low"):
        raise ValueError(f"unknown passive corner {passives}")
    if not os.path.isdir(os.path.join(kit, "continuous")):
        raise FileNotFoundError(f"no kit models under {kit}")
    vdd = vdd or CORNERS[process][0]
    passives = passives or CORNERS[process][1]
    parameters = "nom" if passives == "typical" else passives
    rescap = f"res_{passives}__cap_{passives}"
    lines = [f"* {process} temp={temp}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{parameters}.spice",
             f".include {kit}/continuous/parameters_cap_{parameters}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def write_header(process, temp, folder, kit=KIT):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"header_{process}_{temp}.spice")
    with open(path, "w") as handle:
        handle.write(header_text(process, temp, kit))
    return path
