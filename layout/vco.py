# ----------------------------------------------------------------------------
# vco.py    layout of the ring oscillator block
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "vco.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),  "diff":    (65, 20),  "tap":     (65, 44),
    "poly":    (66, 20),  "licon":   (66, 44),  "npc":     (95, 20),
    "nsdm":    (93, 44),  "psdm":    (94, 20),  "lvtn":    (125, 44),
    "rpm":     (86, 20),  "urpm":    (79, 20),  "polyres": (66, 13),
    "li":      (67, 20),  "mcon":    (67, 44),  "m1":      (68, 20),
    "via1":    (68, 44),  "m2":      (69, 20),  "via2":    (69, 44),
    "m3":      (70, 20),  "via3":    (70, 44),  "m4":      (71, 20),
    "capm":    (89, 44),  "m2label": (69, 5),   "m2pin":   (69, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
current = [top]


def box(layer, x0, y0, x1, y1):
    current[0].shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Schematic devices
# ----------------------------------------------------------------------------
def read_devices(path):
    found = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        found[words[0]] = dict(model=model, nodes=nodes, w=float(params.get("w", 0)),
                               l=float(params.get("l", 0)), nf=int(params.get("nf", 1)))
    return found


devices = read_devices(os.path.join(ROOT, "ip", "vco.spice"))

PORTS = "vctrl band0 band1 band2 band_fast en ibias islew clk vdd vss".split()
RING_NETS = {"r%d%s" % (stage, side) for stage in (1, 2, 3) for side in "pn"}
NOISY_NETS = RING_NETS | {"tail1", "tail2", "tail3", "bo", "bo1", "bi1", "bi2", "na", "clk", "btail"}
QUIET_NETS = {"vctrl", "vbn", "vg", "ibias", "ibf", "ibh", "nbt", "nbh", "nbr", "pbt", "tlo", "thi", "thi2",
              "ps1", "ps2", "ns1", "ns2", "ms1", "ms2", "pt1", "pt2", "nt1", "nt2", "mt1", "mt2", "vbt",
              "vbr1", "vbr2", "vbr3", "vrs", "ts1", "ts2", "ts3", "fixd", "nfa", "islew", "vsn"}

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------
END_SD      = 0.285   # licon 0.17, 0.055 to the gate, 0.06 diffusion enclosure
MID_SD      = 0.28
GATE_PAD    = 0.45    # gate contact centre beyond the diffusion
GAP         = 0.8
GAP_FACING  = 1.6     # two gate contacts face each other
RES_GAP     = 1.6     # precision resistor to diffusion and poly
WELL_GAP    = 4.5     # between diffusions of two n-wells
MIM_GAP     = 4.0     # between slew capacitors, room for the top plate's drop
STUB        = 0.26
TRACK       = 0.32
TRACK_PITCH = 0.5
RISER       = 0.34
RISER_PITCH = 0.7
ROW_Y0      = 0.81    # diffusion bottom above the row's tap strip

terminals = []        # (net, x, y, row): m1 stubs rising to the channel above the row
plates = []           # (row, x, plate box, net) m3 plates joined to a drain below


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------
def licon_column(cx, y0, y1, layer="licon", pitch=0.34):
    count = max(1, int((y1 - y0 - 0.17) / pitch + 1e-6) + 1)
    start = snap((y0 + y1) / 2 - ((count - 1) * pitch + 0.17) / 2)
    for k in range(count):
        y = start + k * pitch
        box(layer, cx - 0.085, y, cx + 0.085, y + 0.17)
    return start, start + (count - 1) * pitch + 0.17


def sd_contact(net, cx, y0, y1, row, lifted):
    bottom, top_ = licon_column(cx, y0 + 0.06, y1 - 0.06)
    box("li", cx - 0.085, bottom - 0.08, cx + 0.085, top_ + 0.08)
    licon_column(cx, bottom, top_, "mcon", 0.36)
    if net in lifted:
        # drain taken straight up to the capacitor plate above
        mid = snap((y0 + y1) / 2)
        box("m1", cx - 0.145, bottom - 0.06, cx + 0.145, top_ + 0.06)
        box("via1", cx - 0.075, mid - 0.075, cx + 0.075, mid + 0.075)
        box("m2", cx - 0.2, mid - 0.3, cx + 0.2, mid + 0.3)
        box("via2", cx - 0.1, mid - 0.1, cx + 0.1, mid + 0.1)
        plates.append((row, cx, mid, net))
        return
    terminals.append((net, cx, bottom - 0.06, row))


def gate_contact(net, cx, bar_y, row):
    box("poly", cx - 0.165, bar_y, cx + 0.165, bar_y + 0.33)
    box("licon", cx - 0.085, bar_y + 0.08, cx + 0.085, bar_y + 0.25)
    box("npc", cx - 0.185, bar_y - 0.02, cx + 0.185, bar_y + 0.35)
    box("li", cx - 0.165, bar_y + 0.05, cx + 0.165, bar_y + 0.28)
    box("mcon", cx - 0.085, bar_y + 0.08, cx + 0.085, bar_y + 0.25)
    terminals.append((net, cx, bar_y + 0.02, row))


# ----------------------------------------------------------------------------
# Transistor with fingers
# ----------------------------------------------------------------------------
# Gates join in a poly bar above the diffusion, contacted beyond one end
# (the right end when flipped, which mirrors the whole device).
def transistor(name, x0, y0, row, fingers, width, flip, lifted=()):
    device = devices[name.split("/")[0]]
    drain, gate, source, body = device["nodes"]
    length = device["l"]
    total = 2 * END_SD + fingers * length + (fingers - 1) * MID_SD
    box("diff", x0, y0, x0 + total, y0 + width)

    bar_y = y0 + width + 0.13
    centres = [x0 + 0.145]
    for finger in range(fingers):
        gate_x = x0 + END_SD + finger * (length + MID_SD)
        box("poly", gate_x, y0 - 0.13, gate_x + length, bar_y + 0.33)
        centres.append(gate_x + length + 0.14)
    pad_x = x0 + total + GATE_PAD if flip else x0 - GATE_PAD
    box("poly", min(pad_x, x0 + END_SD), bar_y, max(pad_x, x0 + total - END_SD), bar_y + 0.33)
    gate_contact(gate, pad_x, bar_y, row)

    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    if flip:
        nets.reverse()
    for net, cx in zip(nets, centres):
        sd_contact(net, cx, y0, y0 + width, row, lifted)

    if "lvt" in device["model"]:
        box("lvtn", x0 - 0.18, y0 - 0.18, x0 + total + 0.18, y0 + width + 0.18)
    implant = "psdm" if "pfet" in device["model"] else "nsdm"
    return total, implant, y0 + width, bar_y + 0.33


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Precision poly in straight segments joined by li at alternate ends. The
# heads carry the kit's 2 um contact slots, as Magic's xpc rule wants.
def precise_resistor(name, x0, y0, row, segments):
    device = devices[name]
    end_a, end_b = device["nodes"][:2]
    width = device["w"]
    marker = "urpm" if "xhigh" in device["model"] else "rpm"
    body_length = snap(device["l"] / segments)
    pitch = snap(width + 1.0)
    head = 2.16
    y0 = y0 + 0.1
    top_ = y0 + 2 * head + body_length
    slots = max(1, int((width - 0.16) / 0.51 + 1e-6))
    slot_x0 = snap((width - (slots - 1) * 0.51 - 0.19) / 2)
    for k in range(segments):
        x = x0 + k * pitch
        box("poly", x, y0, x + width, top_)
        box("polyres", x, y0 + head, x + width, top_ - head)
        for y in (y0, top_ - head):
            for slot in range(slots):
                sx = x + slot_x0 + slot * 0.51
                box("licon", sx, y + 0.08, sx + 0.19, y + 2.08)
            box("li", x + slot_x0 - 0.08, y, x + slot_x0 + (slots - 1) * 0.51 + 0.27, y + head)
        if k < segments - 1:
            y = top_ - head if k % 2 == 0 else y0
            box("li", x + slot_x0 - 0.08, y, x + pitch + slot_x0 + (slots - 1) * 0.51 + 0.27, y + 0.4)
    ends = [(0, end_a), (segments - 1, end_b)]
    span = (segments - 1) * pitch + width
    if segments % 2:
        # odd count ends at the top, taken sideways past the body
        ends = [(0, end_a)]
        x = x0 + (segments - 1) * pitch
        box("li", x + slot_x0 - 0.08, top_ - 0.4, x + width + 0.6, top_)
        box("mcon", x + width + 0.345, top_ - 0.3, x + width + 0.515, top_ - 0.13)
        terminals.append((end_b, x + width + 0.43, top_ - 0.36, row))
        span += 0.68
    for k, net in ends:
        x = x0 + k * pitch + slot_x0 + 0.095
        box("mcon", x - 0.085, y0 + 0.3, x + 0.085, y0 + 0.47)
        terminals.append((net, x, y0 + 0.24, row))
    x1 = x0 + (segments - 1) * pitch + width
    box(marker, x0 - 0.46, y0 - 0.2, x1 + 0.46, top_ + 0.2)
    box("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, top_ + 0.1)
    box("psdm", x0 - 0.11, y0 - 0.3, x1 + 0.11, top_ + 0.11)
    return span, None, top_, top_


# Plain n+ poly, one body as wide as the device with a contact row at each
# end. The far end's li runs back beside the body to a stub at the bottom.
def poly_resistor(name, x0, y0, row):
    device = devices[name]
    end_a, end_b = device["nodes"][:2]
    width, length = device["w"], device["l"]
    y0 = y0 + 0.1
    head = 0.5
    top_ = y0 + 2 * head + length
    box("poly", x0, y0, x0 + width, top_)
    box("polyres", x0, y0 + head, x0 + width, top_ - head)
    count = max(1, int((width - 0.4) / 0.34) + 1)
    for y in (y0, top_ - head):
        for k in range(count):
            cx = x0 + 0.2 + k * 0.34
            box("licon", cx, y + 0.165, cx + 0.17, y + 0.335)
        box("npc", x0 - 0.1, y + 0.065, x0 + width + 0.1, y + 0.435)
        box("li", x0 + 0.12, y + 0.085, x0 + 0.2 + (count - 1) * 0.34 + 0.25, y + 0.415)
    box("li", x0 + width + 0.4, y0 + 0.085, x0 + width + 0.73, top_ - 0.085)
    box("li", x0 + 0.12, top_ - head + 0.085, x0 + width + 0.73, top_ - 0.085)
    mid = x0 + width / 2
    box("mcon", mid - 0.085, y0 + 0.165, mid + 0.085, y0 + 0.335)
    terminals.append((end_a, mid, y0 + 0.105, row))
    box("mcon", x0 + width + 0.48, y0 + 0.165, x0 + width + 0.65, y0 + 0.335)
    terminals.append((end_b, x0 + width + 0.565, y0 + 0.105, row))
    return width + 0.73, None, top_, top_


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# The top plate is reached by one m4 strip across its middle, because an m4
# sheet over the whole plate extracted as 0.11 fF/um2 more on the ring node.
# The m3 bottom plate reaches out by reach on the given side (negative:
# left) over its switch's drains.
def mim(name, x0, y0, reach=0.0):
    side = devices[name]["w"]
    box("capm", x0, y0, x0 + side, y0 + side)
    left = x0 - 0.3 + min(reach, 0.0)
    right = x0 + side + 0.3 + max(reach, 0.0)
    box("m3", left, y0 - 0.3, right, y0 + side + 0.3)
    middle = y0 + side / 2
    count = max(1, int((side - 2.2) / 1.0) + 1)
    start = snap(x0 + (side - (count - 1) * 1.0 - 0.2) / 2)
    for i in range(count):
        box("via3", start + i * 1.0, middle - 0.1, start + i * 1.0 + 0.2, middle + 0.1)
    box("m4", x0 + 0.8, middle - 0.4, x0 + side - 0.8, middle + 0.4)
    return side


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Fingers of the wide devices; every other device is one finger. Tails and
# the reference stack are split into units of 16 um fingers for the
# interdigitated row below the ring.
FINGERS = {
    "XMpi1": 20, "XMpi2": 20, "XMpt1": 10, "XMps1": 4, "XMps2": 5, "XMpt2": 2, "XMpbd": 2,
    "XMcap": 5, "XMnbc": 4, "XMfix": 2, "XMfsw": 3, "XMvp": 2, "XMvc": 2, "XMni1": 2, "XMni2": 2,
    "XMmi1": 5, "XMmi2": 5, "XMmt1": 2, "XMmt2": 2, "XMms1": 2, "XMms2": 2, "XMslrb": 3,
    "XMslm": 3, "XMsln": 3, "XMobt": 2,
}
for stage in (1, 2, 3):
    for side in "pn":
        FINGERS["XMd%d%s" % (stage, side)] = 12
        FINGERS["XMl%d%s" % (stage, side)] = 10
        FINGERS["XMx%d%s" % (stage, side)] = 8
UNITS = {"XMt1": (4, 5), "XMt2": (4, 5), "XMt3": (4, 5),
         "XMref1": (6, 3), "XMref2": (6, 3), "XMref3": (6, 3), "XMref4": (6, 3)}

STAGE      = 35.7     # pitch of the ring stages and their band tiles
X0         = 23.8     # left edge of stage 1, right of the riser field
CAP_RIGHT  = 15.2     # right edge of a stage's p-side capacitors
SPINE      = 16.8     # p-side ring spine, on the riser grid like the n-side one
SPINE_STEP = 1.4


def item(name, flip=False, at=None, lifted=()):
    base = name.split("/")[0]
    device = devices[base]
    entry = dict(name=name, flip=flip, at=at, lifted=set(lifted))
    if "cap_mim" in device["model"]:
        entry.update(kind="mim", width=device["w"])
    elif "res_generic" in device["model"]:
        entry.update(kind="poly")
    elif "res" in device["model"]:
        entry.update(kind="precise", segments=max(1, round(device["l"] / 12.0)))
    elif base in UNITS:
        count, fingers = UNITS[base]
        entry.update(kind="mos", fingers=fingers, width=snap(device["w"] / count / fingers))
    else:
        fingers = device["nf"] if device["nf"] > 1 else FINGERS.get(base, 1)
        entry.update(kind="mos", fingers=fingers, width=snap(device["w"] / fingers))
    return entry


def span_of(entry):
    device = devices[entry["name"].split("/")[0]]
    if entry["kind"] == "mos":
        return 2 * END_SD + entry["fingers"] * device["l"] + (entry["fingers"] - 1) * MID_SD
    return entry["width"]


def names(*groups):
    return [name for group in groups for name in group.split()]


# Tails and reference units, mirrored about the row's centre
TAIL_ORDER = [1, 2, 3, 3, 2, 1, 1, 2, 3, 3, 2, 1]
tail_row = []
taken_units = {}
for group, stage in enumerate(TAIL_ORDER):
    for base in ("XMt%d" % stage, "XMref%d" % (2 * group % 4 + 1), "XMref%d" % ((2 * group + 1) % 4 + 1)):
        unit = taken_units.get(base, 0)
        taken_units[base] = unit + 1
        tail_row.append(item("%s/%d" % (base, unit)))
tail_row += [item("XMobt"), item("XRref"), item("XRt1"), item("XRt2"), item("XRt3")]

# Ring stages, each centred on its pair of spines
ring_n, ring_p = [], []
for stage in (1, 2, 3):
    base = X0 + (stage - 1) * STAGE
    centre = base + SPINE + SPINE_STEP / 2
    width_d = span_of(item("XMd%dp" % stage))
    ring_n += [item("XMd%dp" % stage, at=centre - 0.8 - width_d), item("XMd%dn" % stage, True, at=centre + 0.8)]
    width_l = span_of(item("XMl%dp" % stage))
    width_x = span_of(item("XMx%dp" % stage))
    ring_p += [item("XMl%dp" % stage, at=centre - 0.8 - width_x - GAP - width_l),
               item("XMx%dp" % stage, at=centre - 0.8 - width_x),
               item("XMx%dn" % stage, True, at=centre + 0.8),
               item("XMl%dn" % stage, True, at=centre + 0.8 + width_x + GAP)]
buffer_x = X0 + 3 * STAGE + 2.0
ring_n += [item("XMod_p", at=buffer_x)] + [item(name) for name in names("XMod_n XMob1n XMna_n0 XMna_n1 XMob3n")]
ring_p += [item("XMoml", at=buffer_x)] + [item(name) for name in names("XMomo XMob1p XMna_p0 XMna_p1 XMob3p")]


# Band tiles: each unit's switch beside its capacitor, the capacitors of a
# stage on either side of its two spines
def band_row(unit):
    entries = []
    for stage in (1, 2, 3):
        base = X0 + (stage - 1) * STAGE
        for side in "pn":
            cap = "XCb%d%d%s" % (unit, stage, side)
            switch = "XMb%d%d%s" % (unit, stage, side)
            drain = devices[switch]["nodes"][0]
            size = devices[cap]["w"]
            width = span_of(item(switch))
            if side == "p":
                cap_x = base + CAP_RIGHT - size
                entries += [item(switch, at=cap_x - 1.0 - width, lifted=[drain]), item(cap, at=cap_x)]
            else:
                cap_x = base + SPINE + SPINE_STEP + 1.3
                entries += [item(cap, at=cap_x), item(switch, True, at=cap_x + size + 1.0, lifted=[drain])]
    return entries


SLEW_CAPS = [item("XCs%d" % unit) for unit in range(1, 8)]
SLEW_CAPS[0]["at"] = X0

GUARDED = 3           # rows 0 to 2 hold the shaper behind its guard ring
ROWS = [
    dict(kind="n", segments=[("vss", [item(name) for name in
        ["XRl%d" % k for k in range(1, 21)] + names("XRpd XRnd XRmd XRfb XRnf")])]),
    dict(kind="n", segments=[("vss", [item(name) for name in names(
        "XMpbn XMnbd XMnhs XMnbc XMvbt XMvbs XMnt1 XMns1 XMni1 XMni2 XMns2 XMnt2",
        "XMmt1 XMms1 XMmi1 XMmi2 XMms2 XMmt2")])]),
    dict(kind="p", segments=[
        ("vdd", [item(name) for name in names("XMrecv XMhold XMcap XMfix XMlsw XMpbd XMpt1 XMpt2 XMnf XMvp XMvc")]),
        ("fixd", [item("XMfsw")]), ("nfa", [item("XMnfs")]), ("pt1", [item("XMps1")]),
        ("ps1", [item("XMpi1")]), ("ps2", [item("XMpi2")]), ("pt2", [item("XMps2")])]),
    dict(kind="n", segments=[("vss", [item(name) for name in names(
        "XMeninn XMoffn XMbfin XMbi0n XMbi1n XMbi2n XMg4n XMg1n0 XMg1n1 XMg1n2 XMg2n0 XMg2n1",
        "XMg3n0 XMg3n1 XMg3n2 XMg5n0 XMg5n1 XMg5n2 XMg6n0 XMg6n1 XMg7n0 XMg7n1 XMg7n2 XMsln")]
        + [item("XMs%d%s" % (unit, kind)) for unit in range(1, 8) for kind in ("n", "ns")])]),
    dict(kind="p", segments=[("vdd", [item(name) for name in names(
        "XMeninp XMoffp XMoffg XMbfip XMbi0p XMbi1p XMbi2p XMg4p XMg1p0 XMg1p1 XMg1p2 XMg2p0 XMg2p1",
        "XMg3p0 XMg3p1 XMg3p2 XMg5p0 XMg5p1 XMg5p2 XMg6p0 XMg6p1 XMg7p0 XMg7p1 XMg7p2",
        "XMslr XMslrb XMslrs XMslro XMslm")]
        + [item("XMs%d%s" % (unit, kind)) for unit in range(1, 8) for kind in ("p", "ps")])]),
    dict(kind="n", segments=[("vss", tail_row)]),
    dict(kind="n", segments=[("vss", ring_n)]),
    dict(kind="p", segments=[("vdd", ring_p)]),
] + [dict(kind="n", segments=[("vss", band_row(unit))], band=True) for unit in range(1, 8)] + [
    dict(kind="n", segments=[("vss", SLEW_CAPS)], band=True, slew=True),
]
RING_ROWS = (6, 7)

# every schematic device placed once
placed = [entry["name"] for row in ROWS for _, entries in row["segments"] for entry in entries]
single = [name for name in placed if "/" not in name]
missing = sorted(set(devices) - {name.split("/")[0] for name in placed})
if missing or len(single) != len(set(single)):
    raise RuntimeError("devices missing or placed twice: %s" % ", ".join(missing))

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
row_cells = []
mims = []             # (row, name, x, y, side)
for row_number, row in enumerate(ROWS):
    current[0] = layout.create_cell("row%d" % row_number)
    row_cells.append(current[0])
    y0 = ROW_Y0
    x = 0.0
    spans = []
    places = {}
    strips = []
    for segment, (tap_net, entries) in enumerate(row["segments"]):
        if segment:
            x += WELL_GAP
        first = None
        previous_flip = True
        for entry in entries:
            name = entry["name"]
            kind = entry["kind"]
            if entry["at"] is not None:
                x = entry["at"]
            elif kind == "precise" or spans and spans[-1][2] is None and kind == "mos":
                x += RES_GAP
            elif kind == "mim":
                x += MIM_GAP
            elif spans:
                x += GAP_FACING if previous_flip and not entry["flip"] else GAP
            else:
                x += 1.6
            if kind == "mos":
                result = transistor(name, x, y0, row_number, entry["fingers"], entry["width"], entry["flip"],
                                    entry["lifted"])
            elif kind == "precise":
                result = precise_resistor(name, x, y0, row_number, entry["segments"])
            elif kind == "poly":
                result = poly_resistor(name, x, y0, row_number)
            else:
                side = entry["width"]
                mims.append((row_number, name, x, y0 + 0.3, side))
                result = (side, None, y0, y0 + 0.3 + side + 0.3)
            width, implant, diff_top, top_ = result
            if first is None:
                first = x
            spans.append((x, x + width, implant, diff_top, top_))
            places[name] = (x, x + width)
            x += width
            previous_flip = entry["flip"]
            if kind == "precise":
                x += RES_GAP - GAP
                previous_flip = False
        strips.append((tap_net, first - 1.6, x + 1.0))
    row_x1 = x + 1.0

    # implants meet halfway across each gap
    for k, (sx0, sx1, implant, diff_top, _) in enumerate(spans):
        if implant is None:
            continue
        left = (spans[k - 1][1] + sx0) / 2 if k and spans[k - 1][2] == implant else sx0 - 0.4
        right = (sx1 + spans[k + 1][0]) / 2 if k + 1 < len(spans) and spans[k + 1][2] == implant else sx1 + 0.4
        box(implant, snap(left), y0 - 0.2, snap(right), diff_top + 0.125)

    diff_top = max(span[3] for span in spans)
    row_top = max(span[4] for span in spans)
    tall = diff_top > 14
    tap_implant = "nsdm" if row["kind"] == "p" else "psdm"
    for tap_net, tap_x0, tap_x1 in strips:
        count = int((tap_x1 - tap_x0 - 0.4) / 0.6)
        last = tap_x0 + 0.38 + (count - 1) * 0.6 + 0.17
        box("tap", tap_x0, 0, tap_x1, 0.41)
        box(tap_implant, tap_x0 - 0.125, -0.125, tap_x1 + 0.125, y0 - 0.2)
        for k in range(count):
            cx = tap_x0 + 0.3 + k * 0.6
            box("licon", cx, 0.12, cx + 0.17, 0.29)
            box("mcon", cx, 0.12, cx + 0.17, 0.29)
        box("li", tap_x0 + 0.22, 0.12, last, 0.29)
        box("m1", tap_x0 + 0.24, 0.06, last + 0.02, 0.35)
        terminals.append((tap_net, tap_x0 + 0.43, 0.06, row_number))
        well_top = diff_top + 0.3
        if tall:
            # second strip over tall rows, li only
            ty0 = row_top + 0.65
            box("tap", tap_x0, ty0, tap_x1, ty0 + 0.41)
            box(tap_implant, tap_x0 - 0.125, ty0 - 0.125, tap_x1 + 0.125, ty0 + 0.535)
            for k in range(count):
                cx = tap_x0 + 0.3 + k * 0.6
                box("licon", cx, ty0 + 0.12, cx + 0.17, ty0 + 0.29)
            box("li", tap_x0 + 0.22, ty0 + 0.12, last, ty0 + 0.29)
            box("li", tap_x0 + 0.22, 0.12, tap_x0 + 0.39, ty0 + 0.29)
            well_top = ty0 + 0.59
        if row["kind"] == "p":
            box("nwell", tap_x0 - 0.2, -0.2, tap_x1 + 0.2, well_top)
    if tall:
        row_top += 1.06
    row["x1"] = row_x1
    row["top"] = row_top
    row["places"] = places
current[0] = top

# ----------------------------------------------------------------------------
# Capacitor connections
# ----------------------------------------------------------------------------
# Slew capacitors reach their channel through a drop: the top plate's m4
# and an m3 pad down to the switch gate's track, the bottom plate's m3 tab
# down to the vss track.
drops = []            # (net, x, row, layer)
for row_number, name, x, y, side in mims:
    if not name.startswith("XCs"):
        continue
    top_net, bottom_net = devices[name]["nodes"]
    drops.append((top_net, snap(x + side + 2.0), row_number, "m4"))
    drops.append((bottom_net, snap(x + 1.0), row_number, "m3"))

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
# Nets in more than one channel rise in m3 on their own column. Ring nodes
# take the columns under their spines; no riser crosses the capacitors.
net_rows = {}
for net, x, y, row in terminals:
    net_rows.setdefault(net, {}).setdefault(row, []).append(x)
for net, x, row, _ in drops:
    net_rows.setdefault(net, {}).setdefault(row, []).append(x)

BAND_ROWS = [number for number, row in enumerate(ROWS) if row.get("band")]
mim_x1 = max(x + side for _, _, x, _, side in mims)
blocked = set(range(round((X0 - 2.0) / RISER_PITCH), round((mim_x1 + 2.0) / RISER_PITCH) + 1))
riser_x = {}
used = {}


def kind(net):
    return "noisy" if net in NOISY_NETS else "quiet" if net in QUIET_NETS else None


def taken(column, span, net):
    for offset in (-2, -1, 0, 1, 2):
        for low, high, other in used.get(column + offset, []):
            if not (span[0] <= high and low <= span[1]):
                continue
            if offset == 0 or {kind(net), kind(other)} == {"noisy", "quiet"}:
                return True
    return False


def take(column, span, net):
    used.setdefault(column, []).append((span[0], span[1], net))


spine_x = {}
for stage in (1, 2, 3):
    base = X0 + (stage - 1) * STAGE
    for offset, side in ((0.0, "p"), (SPINE_STEP, "n")):
        net = "r%d%s" % (stage, side)
        column = round((base + SPINE + offset) / RISER_PITCH)
        take(column, (min(net_rows[net]), max(net_rows[net])), net)
        riser_x[net] = column * RISER_PITCH
        spine_x[net] = riser_x[net]

for net in sorted(net_rows, key=lambda name: (-len(net_rows[name]), name)):
    if net in riser_x or len(net_rows[net]) < 2:
        continue
    rows = net_rows[net]
    xs = sorted(x for row in rows for x in rows[row])
    span = (min(rows), max(rows))
    crossing = span[1] >= BAND_ROWS[0]
    start = round(xs[len(xs) // 2] / RISER_PITCH)
    for step in range(2000):
        found = None
        for column in (start + step, start - step):
            if column < 2 or (crossing and column in blocked) or taken(column, span, net):
                continue
            found = column
            break
        if found is not None:
            break
    else:
        raise RuntimeError("no riser column for %s" % net)
    take(found, span, net)
    riser_x[net] = found * RISER_PITCH

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# One m2 track a net above each row, packed from the left. Ring nodes and
# the tuning and bias nets keep an empty track and 2 um between them.
track_y = {}
row_y = []
guard_y = None
y = 0.0
for row_number, row in enumerate(ROWS):
    row_y.append(y)
    intervals = {}
    for net, rows in net_rows.items():
        if row_number in rows:
            points = rows[row_number] + ([riser_x[net]] if net in riser_x else [])
            intervals[net] = (min(points) - 0.3, max(max(points), min(points) + 0.3) + 0.3)
    occupied = []
    assignment = {}

    def fits(net, number):
        left, right = intervals[net]
        for other_number in (number - 1, number, number + 1):
            if not 0 <= other_number < len(occupied):
                continue
            for other, (other_left, other_right) in occupied[other_number]:
                apart = 2.0 if {kind(net), kind(other)} == {"noisy", "quiet"} else 0.5
                if other_number != number and apart == 0.5:
                    continue
                if left < other_right + apart and right > other_left - apart:
                    return False
        return True

    for net in sorted(intervals, key=lambda name: intervals[name][0]):
        number = 0
        while not fits(net, number):
            number += 1
        while number >= len(occupied):
            occupied.append([])
        occupied[number].append((net, intervals[net]))
        assignment[net] = number
    channel_y0 = y + row["top"] + 0.6
    for net, (left, right) in intervals.items():
        ty = channel_y0 + 0.25 + assignment[net] * TRACK_PITCH
        track_y[(net, row_number)] = ty
        box("m2", snap(left), ty - TRACK / 2, snap(right), ty + TRACK / 2)
    y = channel_y0 + max(len(occupied) * TRACK_PITCH + 0.4, 1.6)
    if row_number == GUARDED - 1:
        # guard ring strip above the shaper's last channel
        guard_y = y + 0.2
        y += 1.6

for row_number, cell in enumerate(row_cells):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0.0, row_y[row_number])))

for net, x, y, row in terminals:
    ty = track_y[(net, row)]
    box("m1", x - STUB / 2, row_y[row] + y, x + STUB / 2, ty + 0.16)
    box("via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)

for net, x in riser_x.items():
    ys = [track_y[(net, row)] for row in net_rows[net]]
    box("m3", x - RISER / 2, min(ys) - 0.17, x + RISER / 2, max(ys) + 0.17)
    for ty in ys:
        box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

# ----------------------------------------------------------------------------
# Capacitors and ring spines
# ----------------------------------------------------------------------------
# A band capacitor's bottom plate spreads over its switch's drains; its top
# plate joins the ring node's m4 spine, which drops onto the node's riser
# in the top ring channel.
lifted = {}
for row, cx, mid, net in plates:
    lifted.setdefault(net, []).append(cx)
spine_top = {}
for row_number, name, x, y, side in mims:
    y += row_y[row_number]
    top_net, bottom_net = devices[name]["nodes"]
    if name.startswith("XCb"):
        drains = lifted[bottom_net]
        reach = min(0.0, min(drains) - 0.3 - (x - 0.3)) + max(0.0, max(drains) + 0.3 - (x + side + 0.3))
        mim(name, x, y, reach)
        middle = y + side / 2
        spine = spine_x[top_net]
        edge = x + side - 0.8 if spine > x else x + 0.8
        box("m4", min(edge, spine), middle - 0.4, max(edge, spine), middle + 0.4)
        spine_top[top_net] = max(spine_top.get(top_net, 0.0), middle + 0.4)
        continue
    mim(name, x, y)
    for net, drop_x, row, layer in drops:
        if row != row_number or not x < drop_x < x + side + 2.5:
            continue
        ty = track_y[(net, row)]
        if layer == "m4":
            # beside the capacitor, 1.34 um from its edge as capm.11 wants
            box("m4", x + side - 1.6, y + side / 2 - 0.4, drop_x + 0.4, y + side / 2 + 0.4)
            box("m4", drop_x - 0.4, y + side / 2 - 0.4, drop_x + 0.4, ty + 0.3)
            box("via3", drop_x - 0.1, ty - 0.1, drop_x + 0.1, ty + 0.1)
            box("m3", drop_x - 0.3, ty - 0.3, drop_x + 0.3, ty + 0.3)
        else:
            box("m3", drop_x - 0.3, y + side, drop_x + 0.3, ty + 0.3)
        box("via2", drop_x - 0.1, ty - 0.1, drop_x + 0.1, ty + 0.1)

for net, x in spine_x.items():
    ty = track_y[(net, RING_ROWS[1])]
    box("m3", x - 0.2, ty - 0.25, x + 0.2, ty + 0.25)
    box("via3", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
    box("m4", x - 0.4, ty - 0.3, x + 0.4, spine_top[net])

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# A substrate ring around the shaper rows, its bottom edge on the first
# row's own tap strip.
guard_x0 = -2.0
guard_x1 = snap(max(ROWS[number]["x1"] for number in range(GUARDED)) + 2.0)


def guard_strip(x0, y0, x1, y1):
    box("tap", x0, y0, x1, y1)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
    if x1 - x0 > y1 - y0:
        for k in range(int((x1 - x0 - 0.4) / 0.6)):
            cx = x0 + 0.3 + k * 0.6
            box("licon", cx, y0 + 0.12, cx + 0.17, y0 + 0.29)
    else:
        for k in range(int((y1 - y0 - 1.8) / 0.6)):
            cy = y0 + 0.9 + k * 0.6
            box("licon", x0 + 0.12, cy, x0 + 0.29, cy + 0.17)


guard_strip(guard_x0, 0.0, 0.0, 0.41)
guard_strip(ROWS[0]["x1"], 0.0, guard_x1, 0.41)
guard_strip(guard_x0, guard_y, guard_x1, guard_y + 0.41)
guard_strip(guard_x0, 0.0, guard_x0 + 0.41, guard_y + 0.41)
guard_strip(guard_x1 - 0.41, 0.0, guard_x1, guard_y + 0.41)

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
for net in PORTS:
    row = min(net_rows[net])
    ty = track_y[(net, row)]
    x = net_rows[net][row][0]
    box("m2pin", x - 0.15, ty - 0.15, x + 0.15, ty + 0.15)
    top.shapes(index["m2label"]).insert(db.DText(net, db.DTrans(db.DVector(x, ty))))

top.flatten(True)
os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUTPUT, options)

bbox = top.dbbox()
print("vco %.2f x %.2f um" % (bbox.width(), bbox.height()))
