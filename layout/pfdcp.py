# ----------------------------------------------------------------------------
# pfdcp.py    layout of the PFD and charge pump block
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "pfdcp.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),  "diff":    (65, 20),  "tap":     (65, 44),
    "poly":    (66, 20),  "licon":   (66, 44),  "npc":     (95, 20),
    "nsdm":    (93, 44),  "psdm":    (94, 20),  "lvtn":    (125, 44),
    "urpm":    (79, 20),  "polyres": (66, 13),  "diffres": (65, 13),
    "li":      (67, 20),  "mcon":    (67, 44),  "m1":      (68, 20),
    "via1":    (68, 44),  "m2":      (69, 20),  "via2":    (69, 44),
    "m3":      (70, 20),  "via3":    (70, 44),  "m4":      (71, 20),
    "capm":    (89, 44),  "m2label": (69, 5),   "m2pin":   (69, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pfdcp")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
current = [top]


def box(layer, x0, y0, x1, y1):
    current[0].shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Schematic devices
# ----------------------------------------------------------------------------
def read_devices(path, port_map):
    found = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        found[words[0]] = dict(model=model, nodes=[port_map.get(node, node) for node in nodes],
                               w=float(params.get("w", 0)), l=float(params.get("l", 0)))
    return found


devices = {}
devices.update(read_devices(os.path.join(ROOT, "ip", "pfd.spice"), {"en": "pfd_en"}))
devices.update(read_devices(os.path.join(ROOT, "ip", "cp.spice"), {"en": "pump_en"}))

# end dummies of the mirror rows, every terminal on the rail
devices["xdummyp"] = dict(devices["xpsrc"], nodes=["vdd"] * 4, w=16.08)
devices["xdummyn"] = dict(devices["xnsnk"], nodes=["vss"] * 4, w=15.52)

PORTS = "ref fb pfd_en pump_en preset vmid ibias vcp ref_fast fb_fast vdd vss".split()
FILTER_NETS = {"vcp", "vcpf", "vdum"}
QUIET_NETS = FILTER_NETS | {"nsrc", "nsnk", "ibias", "nref"}
OUTPUT_NETS = {"nsrc", "nsnk"}
BIAS_NETS = {"ibias", "nref"}
CLOCK_NETS = {"ref", "fb", "up", "upb", "dn", "dnb", "gpmain", "gpdum", "gnmain", "gndum"} | {
    node for name, device in devices.items() if name.startswith("X") for node in device["nodes"]
    if node.startswith(("ref_", "fb_", "rst", "both_n", "rn_x", "re_x", "rd_rc"))}

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------
END_SD      = 0.285   # licon 0.17, 0.055 to the gate, 0.06 diffusion enclosure
MID_SD      = 0.28
GATE_PAD    = 0.45    # gate contact centre beyond the diffusion
GAP         = 0.8
GAP_FACING  = 1.6     # two gate contacts face each other
RES_GAP     = 1.6     # precision resistor to diffusion and poly
STUB        = 0.26
TRACK       = 0.32
TRACK_PITCH = 0.5
RISER       = 0.34
RISER_PITCH = 0.7
AXIS        = 80.5    # mirror axis of the block, a multiple of half the riser pitch
ROW_Y0      = 0.81    # diffusion bottom above the row's tap strip

terminals = []        # (net, x, y, row): m1 stubs rising to the channel above the row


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


def sd_contact(net, cx, y0, y1, row):
    bottom, top_ = licon_column(cx, y0 + 0.06, y1 - 0.06)
    box("li", cx - 0.085, bottom - 0.08, cx + 0.085, top_ + 0.08)
    licon_column(cx, bottom, top_, "mcon", 0.36)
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
def transistor(name, x0, y0, row, fingers, width, flip):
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
        sd_contact(net, cx, y0, y0 + width, row)

    if "lvt" in device["model"]:
        box("lvtn", x0 - 0.18, y0 - 0.18, x0 + total + 0.18, y0 + width + 0.18)
    implant = "psdm" if "pfet" in device["model"] else "nsdm"
    return total, implant, y0 + width, bar_y + 0.33


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Straight segments in series, joined by li at alternate ends, with both
# terminals at the bottom so that their stubs rise over the bodies.
def diff_resistor(name, x0, y0, row, segments, flip):
    device = devices[name]
    end_a, end_b, body = device["nodes"]
    if flip:
        end_a, end_b = end_b, end_a
    body_length = snap(device["l"] / segments)
    pitch = 1.0
    head = 0.5
    top_ = y0 + 2 * head + body_length
    for k in range(segments):
        x = x0 + k * pitch
        box("diff", x, y0, x + 0.42, top_)
        box("diffres", x, y0 + head, x + 0.42, top_ - head)
        for y in (y0, top_ - head):
            box("licon", x + 0.125, y + 0.17, x + 0.295, y + 0.34)
            box("li", x + 0.125, y + 0.09, x + 0.295, y + 0.42)
        if k < segments - 1:
            y = top_ - head if k % 2 == 0 else y0
            box("li", x + 0.125, y + 0.09, x + pitch + 0.295, y + 0.42)
    for k, net in ((0, end_a), (segments - 1, end_b)):
        x = x0 + k * pitch + 0.21
        box("mcon", x - 0.085, y0 + 0.17, x + 0.085, y0 + 0.34)
        terminals.append((net, x, y0 + 0.11, row))
    return (segments - 1) * pitch + 0.42, "nsdm", top_, top_


# xhigh_po of 0.35 um with heads of 2.16 um, as Magic's xpc rule wants
def poly_resistor(name, x0, y0, row, segments):
    device = devices[name]
    end_a, end_b, body = device["nodes"]
    body_length = snap(device["l"] / segments)
    pitch = 1.0
    head = 2.16
    y0 = y0 + 0.1
    top_ = y0 + 2 * head + body_length
    for k in range(segments):
        x = x0 + k * pitch
        box("poly", x, y0, x + 0.35, top_)
        box("polyres", x, y0 + head, x + 0.35, top_ - head)
        for y in (y0, top_ - head):
            box("licon", x + 0.08, y + 0.08, x + 0.27, y + 2.08)
            box("li", x + 0.08, y, x + 0.27, y + head)
        if k < segments - 1:
            y = top_ - head if k % 2 == 0 else y0
            box("li", x + 0.08, y, x + pitch + 0.27, y + 0.4)
    ends = [(0, end_a), (segments - 1, end_b)]
    width = (segments - 1) * pitch + 0.35
    if segments % 2:
        # odd count ends at the top: take it sideways past the body
        ends = [(0, end_a)]
        x = x0 + (segments - 1) * pitch
        box("li", x + 0.08, top_ - 0.4, x + 0.85, top_)
        box("mcon", x + 0.595, top_ - 0.3, x + 0.765, top_ - 0.13)
        terminals.append((end_b, x + 0.68, top_ - 0.36, row))
        width += 0.6
    for k, net in ends:
        x = x0 + k * pitch + 0.175
        box("mcon", x - 0.085, y0 + 0.3, x + 0.085, y0 + 0.47)
        terminals.append((net, x, y0 + 0.24, row))
    x1 = x0 + (segments - 1) * pitch + 0.35
    box("urpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, top_ + 0.2)
    box("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, top_ + 0.1)
    box("psdm", x0 - 0.11, y0 - 0.3, x1 + 0.11, top_ + 0.11)
    return width, None, top_, top_


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Fingers of 25.6 um or less keep every diffusion within 15 um of a tap.
# Every finger stays 7 um or wider, in the kit's widest model bin like the
# schematic's single devices; narrower mirror fingers fell into two bins
# (1.94 and 2 um) and moved the sink's ratio.
FINGERS = {
    "xbp3": 5, "xbp4": 5, "xbn1": 5, "xbn2": 5, "xbnt": 3,
    "xbp1": 15, "xbp2": 15, "xbpt": 10, "xbn3": 3, "xbn4": 3,
    "Xdk_ref": 3, "Xdk_fb": 3, "Xds_refn": 2, "Xds_fbn": 2,
}
# PFD devices wider than 2.1 um, in fingers of 1.26 to 2.1 um so that the
# PFD rows stay low and their stubs short
FINGERS.update({name % side: count for side in ("ref", "fb") for name, count in (
    ("Xfa1_%s", 2), ("Xfa2_%s", 2), ("Xfa3_%s", 6), ("Xfb1_%s", 8), ("Xfb2_%s", 2), ("Xfb3_%s", 2),
    ("Xoa_%sp", 2), ("Xob_%sp", 2), ("Xoc_%sp", 3), ("Xoc_%sn", 2), ("Xod_%sp", 3), ("Xoe_%sp", 3),
    ("Xoe_%sn", 2))})
FINGERS.update({"xgnm1": 2, "xgnm2": 2})
FINGERS.update({"Xre1": 12, "Xre2": 12, "Xre3": 12, "Xre4": 12, "Xre5": 2, "Xre6": 3, "Xre7": 3, "Xre8": 5})
UNITS = {"xpsrc": 8, "xpin": 2, "xpref": 2, "xnsnk": 4, "xnref": 1, "xdummyp": 2, "xdummyn": 2}
SEGMENTS = {"xrin": 8, "Xrd_ref": 8, "Xrd_fb": 8, "Xdr_ref": 16, "Xdr_fb": 16}


def item(name, flip=False):
    base = name.split("/")[0]
    device = devices[base]
    if "res" in device["model"]:
        return dict(name=name, kind="res", flip=flip)
    if base in UNITS:
        fingers = 1
        width = snap(device["w"] / UNITS[base])
    else:
        fingers = FINGERS.get(base, 1)
        width = snap(device["w"] / fingers)
    return dict(name=name, kind="mos", fingers=fingers, width=width, flip=flip)


def twin(net):
    pairs = {"ref": "fb", "up": "dn", "upb": "dnb", "ref_fast": "fb_fast"}
    pairs.update({value: key for key, value in pairs.items()})
    if net in pairs:
        return pairs[net]
    if net.startswith("ref_"):
        return "fb_" + net[4:]
    if net.startswith("fb_"):
        return "ref_" + net[3:]
    return None


# PFD halves, ref side from the outer end to the axis, the fb side mirrored.
# The flop sits beside the reset gate and the output chain beside the flop,
# so the reset loop's nets stay short. A flipped entry turns its gate or the
# delay resistor's flop end towards the axis.
PFD_N = ["Xfo2_refn", "Xfo1_refn", "Xsf4_ref", "Xsf3_ref", "Xsi_refn", "Xsa_refn", "Xmf4_ref",
         "Xmf3_ref", "Xmi_refn", "Xma_refn", "Xdu_refn", "Xdt_refn", "Xds_refn", "Xdd_ref", "Xdl_refn",
         "Xin1_refn", "Xin2_refn", "Xoy_refn", "Xox_refn", "Xoe_refn", "Xod_refn", "Xog_refn",
         "Xoc_refn", "Xob_refn", "Xoa_refn", "Xfq_refn", "Xfb2_ref", "Xfb3_ref", ("Xfa3_ref", True),
         ("Xrd_ref", True)]
PFD_P = ["Xfo2_refp", "Xfo1_refp", "Xsf2_ref", "Xsf1_ref", "Xsi_refp", "Xsa_refp", "Xmf2_ref",
         "Xmf1_ref", "Xmi_refp", "Xma_refp", "Xdu_refp", "Xdt_refp", "Xds_refp", "Xdk_ref", "Xdc_ref",
         "Xdl_refp", "Xin1_refp", "Xin2_refp", "Xoy_refp", "Xox_refp", "Xoe_refp", "Xod_refp",
         "Xog_refp", "Xoc_refp", "Xob_refp", "Xoa_refp", "Xfq_refp", "Xfb1_ref", "Xfa2_ref",
         ("Xfa1_ref", True)]


def pfd_half(names):
    entries = [entry if isinstance(entry, tuple) else (entry, False) for entry in names]
    left = [item(name, flip) for name, flip in entries]
    right = [item(name.replace("_ref", "_fb"), not flip) for name, flip in reversed(entries)]
    return left, right


def centred(names):
    half = len(names) // 2
    return [item(name) for name in names[:half]] + [item(name, True) for name in names[half:]]


# Common-centroid mirror rows of one-finger units, a dummy at each end
MIRROR_P = ["xdummyp/0", "xpsrc/0", "xpsrc/1", "xpin/0", "xpsrc/2", "xpref/0", "xpsrc/3",
            "xpsrc/4", "xpref/1", "xpsrc/5", "xpin/1", "xpsrc/6", "xpsrc/7", "xdummyp/1"]
MIRROR_N = ["xdummyn/0", "xnsnk/0", "xnsnk/1", "xnref/0", "xnsnk/2", "xnsnk/3", "xdummyn/1"]

ref_n, fb_n = pfd_half(PFD_N)
ref_p, fb_p = pfd_half(PFD_P)

# Rows from the bottom. The axis entry names the pair whose gap, the item
# or the span that sits on the block's mirror axis. Each steering pair sits
# between its mirror and its gate drivers: the wiring capacitance of the
# mirror outputs and switch gates moves the phase offset by more than 100 ps.
# The ramp resistors have a row of their own at the top, over their ramp
# devices. In the PFD's n row they set the row's height, and every stub
# of the reset loop then climbed 12 um to its channel.
RAMP_SPACE = 80.0
ROWS = [
    dict(kind="n", tap="vss", axis=("span",),
         items=[item("xrin"), item("xbn1"), item("xbnt"), item("xbn2", True),
                item("xbp3"), item("xbp4", True)]),
    dict(kind="p", tap="pbt", axis=("pair", "xbp1", "xbp2"),
         items=[item("xbp1"), item("xbp2", True)]),
    dict(kind="p", tap="vdd", axis=("pair", "xbn3", "xbn4"),
         items=[item("xbpt"), item("xbn3"), item("xbn4", True)]),
    dict(kind="n", tap="vss", axis=("item", "xenn"), twins=True,
         items=[item("xprn"), item("xtgn")]
         + [item(name) for name in ("xgpm3", "xgpm4", "xgpd3", "xgpd4", "xenn")]
         + [item(name, True) for name in ("xgnm4", "xgnm3", "xgnd4", "xgnd3")]
         + [item("xswnm"), item("xswnd", True)] + centred(MIRROR_N)),
    dict(kind="p", tap="vdd", axis=("item", "xenp"), twins=True,
         items=[item("xprp"), item("xtgp")] + centred(MIRROR_P) + [item("xswpm"), item("xswpd", True)]
         + [item(name) for name in ("xgpm1", "xgpm2", "xgpd1", "xgpd2", "xenp")]
         + [item(name, True) for name in ("xgnm2", "xgnm1", "xgnd2", "xgnd1")]),
    dict(kind="n", tap="vss", axis=("span",), symmetric=True,
         items=ref_n + [item("Xre6"), item("Xre8"), item("Xre7", True)] + fb_n),
    dict(kind="p", tap="vdd", axis=("span",), symmetric=True,
         items=ref_p + [item("Xre1"), item("Xre4"), item("Xre5"), item("Xre2", True), item("Xre3", True)]
         + fb_p),
    dict(kind="n", tap="vss", axis=("span",), symmetric=True,
         items=[item("Xdr_ref"), dict(name=None, kind="space", width=RAMP_SPACE, flip=True),
                item("Xdr_fb", True)]),
]

# every schematic device placed once, the MIM capacitor apart
placed = [entry["name"] for row in ROWS for entry in row["items"] if entry["name"]]
single = [name for name in placed if "/" not in name]
missing = sorted(set(devices) - {name.split("/")[0] for name in placed} - {"xcdum"})
if missing or len(single) != len(set(single)):
    raise RuntimeError("devices missing or placed twice: %s" % ", ".join(missing))

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
row_cells = []
for row_number, row in enumerate(ROWS):
    current[0] = layout.create_cell("row%d" % row_number)
    row_cells.append(current[0])
    y0 = ROW_Y0
    x = 0.0
    previous_flip = True
    spans = []
    places = {}
    for entry in row["items"]:
        name = entry["name"]
        if entry["kind"] == "space":
            x += entry["width"]
            continue
        precise = entry["kind"] == "res" and "xhigh" in devices[name]["model"]
        x += RES_GAP if precise else (GAP_FACING if previous_flip and not entry["flip"] else GAP)
        if entry["kind"] == "mos":
            result = transistor(name, x, y0, row_number, entry["fingers"], entry["width"], entry["flip"])
        elif precise:
            result = poly_resistor(name, x, y0, row_number, SEGMENTS[name])
        else:
            result = diff_resistor(name, x, y0, row_number, SEGMENTS[name], entry["flip"])
        width, implant, diff_top, top_ = result
        spans.append((x, x + width, implant, diff_top, top_))
        places[name] = (x, x + width)
        x += width
        previous_flip = entry["flip"]
        if precise:
            x += RES_GAP - GAP
            previous_flip = False
    # mirrored rows end as they begin
    row_x1 = x + 3.1 if row.get("symmetric") else x + 0.6

    # implants meet halfway across each gap
    for k, (sx0, sx1, implant, diff_top, _) in enumerate(spans):
        if implant is None:
            continue
        left = (spans[k - 1][1] + sx0) / 2 if k else -1.5
        right = (sx1 + spans[k + 1][0]) / 2 if k + 1 < len(spans) else row_x1 + 0.3
        if k and spans[k - 1][2] is None:
            left = sx0 - 0.4
        if k + 1 < len(spans) and spans[k + 1][2] is None:
            right = sx1 + 0.4
        box(implant, snap(left), y0 - 0.2, snap(right), diff_top + 0.125)

    # tap strip under the row, joined by one stub at the left end
    tap_x0 = -1.5
    tap_implant = "nsdm" if row["kind"] == "p" else "psdm"
    count = int((row_x1 - tap_x0 - 0.4) / 0.6)
    tap_x1 = tap_x0 + 0.38 + (count - 1) * 0.6 + 0.17
    box("tap", tap_x0, 0, row_x1, 0.41)
    box(tap_implant, tap_x0 - 0.125, -0.125, row_x1 + 0.3, y0 - 0.2)
    for k in range(count):
        cx = tap_x0 + 0.3 + k * 0.6
        box("licon", cx, 0.12, cx + 0.17, 0.29)
        box("mcon", cx, 0.12, cx + 0.17, 0.29)
    box("li", tap_x0 + 0.22, 0.12, tap_x1, 0.29)
    box("m1", tap_x0 + 0.24, 0.06, tap_x1 + 0.02, 0.35)
    terminals.append((row["tap"], tap_x0 + 0.43, 0.06, row_number))
    if row.get("symmetric"):
        stub_x = row_x1 - 0.43
        box("m1", tap_x1 - 0.1, 0.06, stub_x + 0.13, 0.35)
        terminals.append((row["tap"], stub_x, 0.06, row_number))
    diff_top = max(span[3] for span in spans)
    well_top = diff_top + 0.3
    row_top = max(span[4] for span in spans)

    # second strip over tall rows, li only under the crossing stubs
    if diff_top > 14:
        ty0 = row_top + 0.65
        box("tap", tap_x0, ty0, row_x1, ty0 + 0.41)
        box(tap_implant, tap_x0 - 0.125, ty0 - 0.125, row_x1 + 0.125, ty0 + 0.535)
        for k in range(count):
            cx = tap_x0 + 0.3 + k * 0.6
            box("licon", cx, ty0 + 0.12, cx + 0.17, ty0 + 0.29)
        box("li", tap_x0 + 0.22, ty0 + 0.12, tap_x1, ty0 + 0.29)
        box("mcon", tap_x0 + 0.345, ty0 + 0.12, tap_x0 + 0.515, ty0 + 0.29)
        well_top = ty0 + 0.59
        row_top = ty0 + 0.41
    if row["kind"] == "p":
        box("nwell", tap_x0 - 0.2, -0.2, row_x1 + 0.4, well_top)

    if row["axis"][0] == "span":
        first, last = spans[0][0], spans[-1][1]
    elif row["axis"][0] == "item":
        first, last = places[row["axis"][1]]
    else:
        first, last = places[row["axis"][1]][1], places[row["axis"][2]][0]
    row["offset"] = snap(AXIS - (first + last) / 2)
    row["x1"] = row_x1
    row["top"] = row_top
current[0] = top

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
# Nets in more than one channel rise in m3 on their own column; a net and
# its mirror twin take mirrored columns.
net_rows = {}
for net, x, y, row in terminals:
    net_rows.setdefault(net, {}).setdefault(row, []).append(x + ROWS[row]["offset"])

SWITCH_ROWS = (3, 4)
MIRROR_COLUMN = round(2 * AXIS / RISER_PITCH)
riser_x = {}
used = {}


# A column holds several risers whose row spans do not touch. Clock and
# quiet risers keep two empty columns between them where their spans meet.
def taken(column, span, net=None):
    for offset in (-2, -1, 0, 1, 2):
        for low, high, other in used.get(column + offset, []):
            if not (span[0] <= high and low <= span[1]):
                continue
            if offset == 0:
                return True
            pair = {net, other}
            if pair & QUIET_NETS and pair & CLOCK_NETS:
                return True
    return False


def take(column, span, net=None):
    used.setdefault(column, []).append((span[0], span[1], net))


def free_column(centre, paired, blocked, span, net, partner):
    start = round(centre / RISER_PITCH)
    for step in range(1000):
        for column in (start + step, start - step):
            mirror = MIRROR_COLUMN - column
            if taken(column, span, net) or column in blocked:
                continue
            if paired and (taken(mirror, span, partner) or mirror == column):
                continue
            return column
    raise RuntimeError("no riser column near %.1f" % centre)


# The MIM capacitor sits left of the pump's two tall PMOS rows, below the
# switches. Risers of the pump's nets keep 1.4 um clear of it; its bottom
# plate takes the column beside it down to the vss track above the lowest row.
CAP_SIDE = devices["xcdum"]["w"]
cap_x0 = snap(min(ROWS[row]["offset"] for row in (1, 2)) - 5.0 - CAP_SIDE)
vss_column = round((cap_x0 - 1.0) / RISER_PITCH)
cap_columns = set(range(vss_column - 2, round((cap_x0 + CAP_SIDE + 2.0) / RISER_PITCH) + 1))
take(vss_column, (0, len(ROWS)))
plate_x = vss_column * RISER_PITCH

for net in sorted(net_rows, key=lambda name: (twin(name) not in net_rows, -len(net_rows[name]), name)):
    if net in riser_x or (len(net_rows[net]) < 2 and net != "vdum"):
        continue
    # filter nets rise beside the switches, away from the gate logic
    rows = [row for row in net_rows[net] if net not in FILTER_NETS or row in SWITCH_ROWS]
    rows = rows or list(net_rows[net])
    xs = sorted(x for row in rows for x in net_rows[net][row])
    partner = twin(net)
    paired = partner in net_rows and len(net_rows[partner]) > 1
    span = (min(net_rows[net]), max(net_rows[net]))
    if paired:
        span = (min(span[0], min(net_rows[partner])), max(span[1], max(net_rows[partner])))
    if net == "vdum":
        span = (0, len(ROWS))
    column = free_column(xs[len(xs) // 2], paired, cap_columns if min(net_rows[net]) <= 2 else set(), span,
                         net, partner)
    take(column, span, net)
    riser_x[net] = column * RISER_PITCH
    if paired:
        # keep the neighbours of a pair alike on both sides
        for neighbour in (column - 1, column + 1, MIRROR_COLUMN - column - 1, MIRROR_COLUMN - column + 1):
            take(neighbour, span)
        take(MIRROR_COLUMN - column, span, partner)
        riser_x[partner] = (MIRROR_COLUMN - column) * RISER_PITCH

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# One m2 track a net above each row, packed from the left. In the mirrored
# rows twins share a track and other nets are widened to be symmetric; the
# pump's gate rows pair only the PFD's outputs.
# The reset loop's nets take the lowest tracks, where their stubs are
# shortest. The delay resistors' flop ends come first: each fF there adds
# about 6 ps to the overlap of UP and DN at tt.
LOOP_TRACKS = ["ref_r", "fb_r", "rst", "ref_b", "fb_b", "ref_a", "fb_a"]
track_y = {}
row_y = []
y = 0.0
for row_number, row in enumerate(ROWS):
    row_y.append(y)
    intervals = {}
    for net, xs in net_rows.items():
        if row_number in xs:
            points = xs[row_number] + ([riser_x[net]] if net in riser_x else [])
            if (net, row_number) == ("vss", 0):
                points.append(plate_x)
            intervals[net] = (min(points) - 0.3, max(max(points), min(points) + 0.3) + 0.3)
    units = []
    for net in sorted(intervals):
        partner = twin(net)
        if (row.get("symmetric") or row.get("twins")) and partner in intervals:
            one, other = intervals[net], intervals[partner]
            if one[1] + 0.5 < other[0] or other[1] + 0.5 < one[0]:
                if net < partner:
                    units.append([net, partner])
                continue
        if row.get("symmetric"):
            left, right = intervals[net]
            intervals[net] = (min(left, 2 * AXIS - right), max(right, 2 * AXIS - left))
        units.append([net])
    # quiet and clock nets, and mirror outputs and bias nets, keep one
    # empty track and 2 um between them
    occupied = []
    assignment = {}

    def fits(unit, number):
        for net in unit:
            left, right = intervals[net]
            for other_number in (number - 1, number, number + 1):
                if not 0 <= other_number < len(occupied):
                    continue
                for other, (other_left, other_right) in occupied[other_number]:
                    pair = {net, other}
                    apart = 0.5
                    if (pair & QUIET_NETS and pair & CLOCK_NETS) or (pair & OUTPUT_NETS and pair & BIAS_NETS):
                        apart = 2.0
                    if other_number != number and apart == 0.5:
                        continue
                    if left < other_right + apart and right > other_left - apart:
                        return False
        return True

    def order(unit):
        ranks = [LOOP_TRACKS.index(net) for net in unit if net in LOOP_TRACKS]
        return (min(ranks) if ranks else len(LOOP_TRACKS), min(intervals[net][0] for net in unit))

    for unit in sorted(units, key=order):
        number = 0
        while not fits(unit, number):
            number += 1
        while number >= len(occupied):
            occupied.append([])
        for net in unit:
            occupied[number].append((net, intervals[net]))
            assignment[net] = number
    channel_y0 = y + row["top"] + 0.6
    for net, (left, right) in intervals.items():
        ty = channel_y0 + 0.25 + assignment[net] * TRACK_PITCH
        track_y[(net, row_number)] = ty
        box("m2", snap(left), ty - TRACK / 2, snap(right), ty + TRACK / 2)
    y = channel_y0 + max(len(occupied) * TRACK_PITCH + 0.4, 1.6)

for row_number, cell in enumerate(row_cells):
    top.insert(db.DCellInstArray(cell.cell_index(),
                                 db.DTrans(ROWS[row_number]["offset"], row_y[row_number])))

for net, x, y, row in terminals:
    x += ROWS[row]["offset"]
    ty = track_y[(net, row)]
    box("m1", x - STUB / 2, row_y[row] + y, x + STUB / 2, ty + 0.16)
    box("via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)

for net, x in riser_x.items():
    ys = [track_y[(net, row)] for row in net_rows[net]]
    box("m3", x - RISER / 2, min(ys) - 0.17, x + RISER / 2, max(ys) + 0.17)
    for ty in ys:
        box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
# Bottom plate down its own column to vss, top plate to the vdum riser in m4
vss_x = plate_x
vdum_x = riser_x["vdum"]
cap_y0 = row_y[1] + 3.0
cap_y1 = cap_y0 + CAP_SIDE
box("capm", cap_x0, cap_y0, cap_x0 + CAP_SIDE, cap_y1)
box("m3", vss_x - RISER / 2, cap_y0 - 0.3, cap_x0 + CAP_SIDE + 0.3, cap_y1 + 0.3)
box("m3", vss_x - RISER / 2, track_y[("vss", 0)] - 0.17, vss_x + RISER / 2, cap_y0)
box("via2", vss_x - 0.1, track_y[("vss", 0)] - 0.1, vss_x + 0.1, track_y[("vss", 0)] + 0.1)
for i in range(6):
    for j in range(6):
        vx = cap_x0 + 2.0 + i * 3.6
        vy = cap_y0 + 2.0 + j * 3.6
        box("via3", vx, vy, vx + 0.2, vy + 0.2)
box("m4", cap_x0 + 1.5, cap_y0 + 1.5, cap_x0 + CAP_SIDE - 1.5, cap_y1 - 1.5)
strap_y = cap_y0 + CAP_SIDE / 2
box("m4", min(vdum_x - 0.3, cap_x0 + 2.0), strap_y - 0.4, max(vdum_x + 0.3, cap_x0 + 2.0), strap_y + 0.4)
box("via3", vdum_x - 0.1, strap_y - 0.1, vdum_x + 0.1, strap_y + 0.1)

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
print("pfdcp %.2f x %.2f um" % (bbox.width(), bbox.height()))
