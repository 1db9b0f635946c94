# Inductor core layout
import os
import re
import klayout.db as db

LIB = "SG13_dev"
OUT = "build/gds/inductor_core.gds"

# Unit rows, bottom first, and where each device sits, from the centre
# outwards; a MOS marked "drain down" has its drains on the far side from its gate
UNIT_ROWS = ["tail", "cluster", "sense", "loop", "mirror", "cap"]
UNIT_PLACE = {
    "XMT3": ("tail", "centre"), "XMD": ("tail", "centre"),
    "XMT1": ("tail", "both"), "XMT2": ("tail", "both"),
    "XM5": ("cluster", "left"), "XM6": ("cluster", "right"),
    "XM4": ("cluster", "left"), "XM3": ("cluster", "right"),
    "XM1": ("cluster", "left"), "XM2": ("cluster", "right"),
    "XRX": ("sense", "left"), "XRY": ("sense", "right"),
    "XRA": ("sense", "left"), "XRB": ("sense", "right"),
    "XMLX": ("sense", "left", "drain down"), "XMLY": ("sense", "right", "drain down"),
    "XMLA": ("sense", "left", "drain down"), "XMLB": ("sense", "right", "drain down"),
    "XMQX1": ("loop", "left"), "XMQA1": ("loop", "right"),
    "XMQX2": ("loop", "left"), "XMQA2": ("loop", "right"),
    "XMQX5": ("loop", "left"), "XMQA5": ("loop", "right"),
    "XMQX3": ("mirror", "left"), "XMQA3": ("mirror", "right"),
    "XMQX4": ("mirror", "left"), "XMQA4": ("mirror", "right"),
    "XRT": ("cap", "centre"), "XRL": ("cap", "centre"),
    "XCQX": ("cap", "left"), "XCQA": ("cap", "right"),
    "XRZX": ("cap", "left"), "XRZA": ("cap", "right"),
}

# Unit nets that stay in the one channel between the cluster and the loads
RF_NETS = {"x", "y", "a", "b"}

# Core rows; the array order runs from its ends to its centre, and the lower
# units are flipped so that each pair of units faces the other with its ports
CORE_ROWS = ["lower", "middle", "upper"]
CORE_PLACE = {
    "XMP1": ("middle", "array"), "XMP2": ("middle", "array"),
    "XMP3": ("middle", "array"), "XMP4": ("middle", "array"),
    "XMP0": ("middle", "array"),
    "XCF": ("middle", "left"),
    "XU1": ("lower", "left", "flipped"), "XU3": ("lower", "right", "flipped"),
    "XU2": ("upper", "left"), "XU4": ("upper", "right"),
}

GAP = 800          # between device outlines
WELL_GAP = 2000    # between a well and a device outside it
TRACK = 1200       # track pitch, wide to keep coupling between signal tracks low
TRUNK = 1000       # trunk pitch
CLEAR = 400        # between a channel and a row
SPAN = 30000       # longest stretch of a row between two ties
RF_CLEAR = 1500    # between the RF channel and any other net's trunk

layout = db.Layout()
layout.technology_name = "sg13g2"
L = {name: layout.layer(*ld) for name, ld in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
    "m3pin": (30, 2), "m3text": (30, 25), "m5pin": (67, 2), "m5text": (67, 25)}.items()}
VIA = {"m2": ("v1", "m1"), "m3": ("v2", "m2"), "m4": ("v3", "m3"), "m5": ("v4", "m4")}
WELL_KINDS = ("pmos", "ntap1")


def nm(text):
    number, suffix = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text).groups()
    scale = {"": 1e9, "u": 1e3, "n": 1.0, "p": 1e-3, "m": 1e6}[suffix.lower()[:1]]
    return int(round(float(number) * scale))


def um(value):
    return f"{value / 1000:g}u"


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# Read the subcircuits
def read_cells(paths):
    cells = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.strip())
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "devices": {}}
            elif words[0].upper().startswith("X"):
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                cells[name]["devices"][words[0]] = {"nets": nets[:-1], "model": nets[-1],
                                                    "params": params}
    return cells


# Draw a via with its two metal pads
def via(cell, upper, x, y):
    cut, lower = VIA[upper]
    box(cell, cut, x - 95, y - 95, x + 95, y + 95)
    for metal in (lower, upper):
        if metal in ("m3", "m4"):
            box(cell, metal, x - 200, y - 200, x + 200, y + 200)
        else:
            box(cell, metal, x - 100, y - 145, x + 100, y + 145)


# Put one PCell into a cell of its own, which also holds its contacts
WRAPPED = {}


def wrapper(name, kind, params):
    cell = layout.create_cell(name)
    pcell = layout.create_cell(kind, LIB, params)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    return cell, pcell


def pieces(pcell, layer):
    merged = db.Region(pcell.begin_shapes_rec(L[layer])).merged()
    return sorted((p.bbox() for p in merged.each()), key=lambda b: (b.left, b.bottom))


# Wrap a MOS; terminals are (end, x, y, role, layer). With a parity, its
# strips join a Metal2 bar under the gate and the others a Metal1 bar below,
# each with one terminal at its right end; without one, every strip gets a
# strap of its own
def mos(kind, width, length, fingers, groups, name, parity=None):
    if name in WRAPPED:
        return WRAPPED[name]
    cell, pcell = wrapper(name, kind, {"w": width, "l": length, "ng": str(fingers)})
    strips, gates = pieces(pcell, "m1"), pieces(pcell, "poly")
    top = db.Region(pcell.begin_shapes_rec(L["activ"])).bbox().top
    terms = []

    # Strap every strip up to Metal2
    if parity is None:
        count = (top - 100 - 190) // 410 + 1
        low = ((top - (count - 1) * 410 - 190) // 2) // 5 * 5
        for index, strip in enumerate(strips):
            x = strip.center().x
            box(cell, "m1", x - 105, low - 50, x + 105, low + (count - 1) * 410 + 240)
            for k in range(count):
                box(cell, "v1", x - 95, low + k * 410, x + 95, low + k * 410 + 190)
            box(cell, "m2", x - 100, low - 50, x + 100, low + (count - 1) * 410 + 240)
            terms.append(("bottom", x, low - 50, f"sd{index}", "m2"))
        pads = None

    # Join the strips of each parity at their ends, one bar above and one below
    else:
        upper = [s.center().x for i, s in enumerate(strips) if i % 2 == parity]
        lower = [s.center().x for i, s in enumerate(strips) if i % 2 != parity]
        for x in upper:
            box(cell, "m1", x - 105, top - 290, x + 105, top)
            box(cell, "v1", x - 95, top - 240, x + 95, top - 50)
        box(cell, "m2", upper[0] - 100, top - 290, upper[-1] + 100, top)
        for x in lower:
            box(cell, "m1", x - 80, -650, x + 80, 0)
        box(cell, "m1", lower[0] - 150, -650, lower[-1] + 150, -350)
        via(cell, "m2", lower[-1], -500)
        terms += [("top", upper[-1], top, "upper", "m2"),
                  ("bottom", lower[-1], -645, "lower", "m2")]
        pads = lower

    # Join each gate group with a poly bar; with bars, its pad sits over the
    # first strip of the lower bar, clear of the upper bar's stub
    for index, (first, last) in enumerate(groups):
        centres = [gates[g].center().x for g in range(first, last + 1)]
        left = min(gates[first].left, centres[0] - 150)
        right = max(gates[last].right, centres[-1] + 150)
        box(cell, "poly", left, top + 180, right, top + 580)
        for x in centres:
            box(cell, "cont", x - 80, top + 300, x + 80, top + 460)
        x = pads[0] if pads else (left + right) // 10 * 5
        box(cell, "m1", min(centres[0] - 130, x - 175), top + 250,
            max(centres[-1] + 130, x + 175), top + 510)
        box(cell, "v1", x - 95, top + 285, x + 95, top + 475)
        box(cell, "m2", x - 100, top + 235, x + 100, top + 525)
        terms.append(("top", x, top + 525, f"g{index}", "m2"))
    WRAPPED[name] = (cell, terms, kind)
    return WRAPPED[name]


def resistor(params):
    name = f"rppd_w{params['w']}_l{params['l']}".replace(".", "p")
    if name in WRAPPED:
        return WRAPPED[name]
    cell, pcell = wrapper(name, "rppd", {"w": params["w"], "l": params["l"],
                                         "b": params.get("b", "0")})
    pads = sorted(pieces(pcell, "m1"), key=lambda b: b.bottom)
    terms = []
    for side, pad, role in (("bottom", pads[0], "n0"), ("top", pads[-1], "n1")):
        x, y = pad.center().x, pad.center().y
        via(cell, "m2", x, y)
        terms.append((side, x, y - 145 if side == "bottom" else y + 145, role, "m2"))
    WRAPPED[name] = (cell, terms, "res")
    return WRAPPED[name]


# Stack from Metal2 up to Metal5 at one point
def stack(cell, x, y):
    for metal in ("m3", "m4", "m5"):
        via(cell, metal, x, y)


def capacitor(params):
    name = f"cmim_w{params['w']}_l{params['l']}".replace(".", "p")
    if name in WRAPPED:
        return WRAPPED[name]
    cell, pcell = wrapper(name, "cmim", {"w": params["w"], "l": params["l"]})
    plate = db.Region(pcell.begin_shapes_rec(L["m5"])).bbox()
    top_plate = db.Region(pcell.begin_shapes_rec(L["tm1"])).bbox()
    x = plate.center().x // 5 * 5

    # Bottom plate through a Metal5 tab below
    box(cell, "m5", x - 500, plate.bottom - 1000, x + 500, plate.bottom)
    stack(cell, x, plate.bottom - 500)

    # Top plate through TopMetal1 and an island of Metal5 above
    island = plate.top + 600 + 820
    box(cell, "tm1", x - 820, top_plate.top - 820, x + 820, island + 630)
    box(cell, "m5", x - 820, island - 820, x + 820, island + 820)
    box(cell, "tv1", x - 210, island - 210, x + 210, island + 210)
    stack(cell, x, island)
    terms = [("bottom", x, plate.bottom - 645, "bottom", "m2"),
             ("top", x, island + 145, "top", "m2")]
    WRAPPED[name] = (cell, terms, "cap")
    return WRAPPED[name]


def tie(kind):
    name = f"{kind}_tie"
    if name in WRAPPED:
        return WRAPPED[name]
    cell, pcell = wrapper(name, kind, {"w": "1u", "l": "1u"})
    centre = db.Region(pcell.begin_shapes_rec(L["m1"])).bbox().center()
    via(cell, "m2", centre.x, centre.y)
    WRAPPED[name] = (cell, [("bottom", centre.x, centre.y - 145, "tie", "m2")], kind)
    return WRAPPED[name]


# One placeable item per device copy: wrapped cell and the net of each role
def device_items(name, device, halves=False, turn=None):
    model, params, nets = device["model"], device["params"], device["nets"]
    if model.startswith("sg13_lv_"):
        kind = model.split("_")[-1]
        fingers, width, copies = int(params.get("ng", "1")), params["w"], int(params.get("m", "1"))

        # Split a single device into two halves that LVS merges back
        if halves and copies == 1 and fingers % 2 == 0:
            fingers, width, copies = fingers // 2, um(nm(width) // 2), 2

        # Odd strips are drains, on the gate's side unless turned down
        parity = 0 if turn == "drain down" else 1
        wrapped = mos(kind, width, params["l"], fingers, [(0, fingers - 1)],
                      f"{kind}_w{width}_l{params['l']}_ng{fingers}_{'ds'[parity]}".replace(".", "p"),
                      parity)
        drain, source = (nets[0], nets[2]) if parity else (nets[2], nets[0])
        return [(wrapped, {"upper": drain, "lower": source, "g0": nets[1]})] * copies
    if model == "rppd":
        return [(resistor(params), {"n0": nets[0], "n1": nets[1]})]
    if model == "cap_cmim":
        return [(capacitor(params), {"top": nets[0], "bottom": nets[1]})]
    raise ValueError(f"no drawing for {name} ({model})")


# Interdigitate mirror devices finger by finger around a common centroid
def array_item(devices):
    first = devices[0][1]
    kind = first["model"].split("_")[-1]
    finger = nm(first["params"]["w"]) // int(first["params"]["ng"])
    length = first["params"]["l"]
    source, gate, bulk = first["nets"][2], first["nets"][1], first["nets"][3]
    slots = {}
    for name, device in devices:
        params = device["params"]
        assert params["l"] == length and nm(params["w"]) // int(params["ng"]) == finger, name
        assert device["nets"][1:] == [gate, source, bulk], name
        assert int(params["ng"]) % 2 == 0, name
        slots[name] = int(params["ng"]) // 2
    order = []
    while any(slots.values()):
        half = [name for name, _ in devices if slots[name] >= 2]
        if not half:
            half = [name for name, _ in devices if slots[name]]
            order += half
            break
        order += half + half[::-1]
        for name in half:
            slots[name] -= 2
    drains = {name: device["nets"][0] for name, device in devices}
    strips = [bulk, source]
    for name in order:
        strips += [drains[name], source]
    strips.append(bulk)
    fingers = len(strips) - 1
    print(f"layout_core: mirror array {' '.join(order)} with a dummy at each end")
    wrapped = mos(kind, um(finger * fingers), length, fingers,
                  [(0, 0), (1, fingers - 2), (fingers - 1, fingers - 1)], "tuning_mirror")
    roles = {f"sd{i}": net for i, net in enumerate(strips)}
    roles.update({"g0": bulk, "g1": gate, "g2": bulk})
    return wrapped, roles


# Place the rows of a block symmetrically about x = 0, with ties at both ends
# of every stretch of devices of their kind and so that no such device lies
# more than half of SPAN from one (LU.a and LU.b ask for 20 um)
def arrange(entries, supplies):
    kinds = {entry[0][2] for entry in entries}
    tap = None
    if "pmos" in kinds or "nmos" in kinds:
        kind, net = ("ntap1", supplies[0]) if "pmos" in kinds else ("ptap1", supplies[1])

        # Turn the ties up where every other terminal of their net faces up
        ends = [(end == "top") != flipped for wrapped, roles, side, flipped in entries
                for end, x, y, role, layer in wrapped[1] if roles[role] == net]
        tap = (tie(kind), {"tie": net}, None, bool(ends) and all(ends))

    def tied(entry):
        return tap is not None and (entry[0][2] in WELL_KINDS) == (tap[0][2] in WELL_KINDS)

    centre = [e for e in entries if e[2] == "centre"]
    lefts = [e for e in entries if e[2] == "left"]
    rights = [e for e in entries if e[2] == "right"]
    pairs = [[side[i] if i < len(side) else None for side in (lefts, rights)]
             for i in range(max(len(lefts), len(rights)))]
    placed = []
    span = sum(e[0][0].bbox().width() for e in centre) + GAP * max(len(centre) - 1, 0)
    x = -(span // 20) * 10
    for entry in centre:
        placed.append((entry, x, False))
        x += entry[0][0].bbox().width() + GAP
    offset = (span // 20) * 10 + GAP if centre else GAP // 2
    well = centre[-1][0][2] in WELL_KINDS if centre else None

    # Put a pair at the next offset, keeping devices outside a well clear of it
    def put(pair):
        nonlocal offset, well
        members = [e for e in pair if e]
        if well is not None and well != (members[0][0][2] in WELL_KINDS):
            offset += WELL_GAP - GAP
        well = members[0][0][2] in WELL_KINDS
        if pair[0]:
            placed.append((pair[0], -offset - pair[0][0][0].bbox().width(), False))
        if pair[1]:
            placed.append((pair[1], offset, True))
        offset += max(e[0][0].bbox().width() for e in members) + GAP
        return offset - GAP

    last, stretch = None, any(tied(e) for e in centre)
    inside = any(not tied(e) for e in centre)
    for pair in pairs:
        members = [e for e in pair if e]
        if tap and not tied(members[0]):
            if stretch:
                last, stretch = put([tap, tap]), False
            inside = True

        # Add ties where the stretch since the last ones grows too long; it
        # starts at the first device of their kind
        elif tap:
            if last is None and inside:
                last = offset
            far = offset + max(e[0][0].bbox().width() for e in members)
            if far - (-far if last is None else last) > SPAN:
                last = put([tap, tap])
            stretch = True
        put(pair)
    if stretch:
        put([tap, tap])
    return placed


# Draw a block: rows of devices, a channel of Metal3 tracks under each row,
# and a Metal4 trunk near its terminals for each net that leaves a channel.
# RF nets get no trunk of their own and keep the other nets' trunks away.
def build_block(cell, rows, ports, supplies, rf=()):
    rows = [arrange(entries, supplies) for entries in rows]

    # Place each row at height zero first
    placed, terms, heights = [], [], []
    for index, row in enumerate(rows):
        height = max(e[0][0].bbox().height() for e, x, m in row)
        heights.append(height)
        middle = max([e[0][0].bbox().height() for e, x, m in row if e[0][2] in ("pmos", "nmos")]
                     or [height]) // 2
        for (wrapped, roles, side, flipped), x, mirrored in row:
            base = db.Trans([db.Trans.R0, db.Trans.M90, db.Trans.M0, db.Trans.R180]
                            [mirrored + 2 * flipped])
            ext = base * wrapped[0].bbox()

            # Taps sit halfway up the tallest MOS, clear of the buried layer the deck derives
            bottom = (middle - ext.height() // 2) // 5 * 5 if "tap" in wrapped[2] else 0
            trans = db.Trans(x - ext.left, bottom - ext.bottom) * base
            placed.append((index, wrapped, roles, trans))
            for end, tx, ty, role, layer in wrapped[1]:
                point = trans * db.Point(tx, ty)
                if flipped:
                    end = "top" if end == "bottom" else "bottom"
                channel, section = (index, 1) if end == "bottom" else (index + 1, 0)
                terms.append((channel, section, point.x, point.y, index, roles[role], layer))

    # Metal4 already in the rows, and Metal4 stubs in the channels
    blocked = []
    for index, wrapped, roles, trans in placed:
        for polygon in db.Region(wrapped[0].begin_shapes_rec(L["m4"])).merged().each():
            box_ = trans * polygon.bbox()
            blocked.append(((index, index + 1), box_.left, box_.right))
    for channel, section, x, y, index, net, layer in terms:
        if layer == "m4":
            blocked.append(((channel, channel), x - 150, x + 150))

    # Keep other trunks off the stretch of every channel that holds an RF net
    guarded = []
    for channel in {t[0] for t in terms if t[5] in rf}:
        xs = [t[2] for t in terms if t[0] == channel and t[5] in rf]
        guarded.append(((channel, channel), min(xs) - RF_CLEAR, max(xs) + RF_CLEAR))

    # Trunks for nets in several channels and for the ports
    found = {}
    for channel, section, x, y, index, net, layer in terms:
        found.setdefault(net, []).append((channel, section, x))
    trunked = [n for n in found if len({t[0] for t in found[n]}) > 1
               or (n in ports and n not in rf)]
    reach = {n: (0 if n in ports else min(t[0] for t in found[n]), max(t[0] for t in found[n]))
             for n in trunked}
    shape = {n: tuple(sorted(found[n])) for n in trunked}
    mirror = {tuple(sorted((c, s, -x) for c, s, x in found[n])): n for n in trunked}
    trunk_x = {}

    def free(net, x):
        low, high = reach[net]
        for (first, last), left, right in blocked + (guarded if net not in rf else []):
            if first <= high and last >= low and x + 450 > left and x - 450 < right:
                return False
        return all(abs(x - other) >= TRUNK for n, xs in trunk_x.items() for other in xs
                   if reach[n][0] <= high and reach[n][1] >= low)

    # Place each trunk at the nearest free column, mirror pairs at +-x
    for net in trunked:
        if net in trunk_x:
            continue
        twin = mirror.get(shape[net])
        xs = sorted(t[2] for t in found[net])
        want = xs[len(xs) // 2] // 100 * 100
        for step in range(2000):
            x = want + (step + 1) // 2 * 100 * (1 if step % 2 else -1)
            if twin == net:
                if free(net, 0):
                    trunk_x[net] = [0]
                    break
                x = abs(x)
                if x >= TRUNK // 2 and free(net, -x) and free(net, x):
                    trunk_x[net] = [-x, x]
                    break
            elif twin:
                if abs(x) >= TRUNK // 2 and free(net, x) and free(twin, -x):
                    trunk_x[net], trunk_x[twin] = [x], [-x]
                    break
            elif free(net, x):
                trunk_x[net] = [x]
                break
        else:
            raise RuntimeError(f"layout_core: no free column for the trunk of {net}")

    # Pack the nets of each channel into track rows: nets from the row below
    # first, then nets from both rows, then nets from the row above
    sections = {}
    for channel, section, x, y, index, net, layer in terms:
        sections.setdefault((channel, net), set()).add(section)
    spans, lanes, lane_of = {}, {}, {}
    for key, sides in sections.items():
        xs = [t[2] for t in terms if (t[0], t[5]) == key] + trunk_x.get(key[1], [])
        left, right = min(xs) - 145, max(xs) + 145
        if right - left < 600:
            left, right = (left + right) // 2 - 300, (left + right) // 2 + 300
        spans[key] = ({0: 0, 1: 2}.get(sum(sides)) if len(sides) == 1 else 1, left, right)
    for key in sorted(spans, key=lambda k: spans[k]):
        group, left, right = spans[key]
        ends = lanes.setdefault((key[0], group), [])
        slot = next((i for i, last in enumerate(ends) if last + TRACK <= left), len(ends))
        ends[slot:slot + 1] = [right]
        lane_of[key] = (group, slot)

    # Stack channels and rows upwards
    tracks, bases, y = {}, [], 0
    for channel in range(len(rows) + 1):
        below = [len(lanes.get((channel, group), [])) for group in range(3)]
        for key, (group, slot) in lane_of.items():
            if key[0] == channel:
                level = y + CLEAR + (sum(below[:group]) + slot) * TRACK
                tracks[key] = db.Box(spans[key][1], level - 150, spans[key][2], level + 150)
        y += 2 * CLEAR + max(sum(below) - 1, 0) * TRACK
        if channel < len(rows):
            bases.append(y)
            y += heights[channel]

    # Devices, and wells over every group of PMOS and ntaps in a row
    wells = [db.Region() for _ in rows]
    instances = []
    for index, wrapped, roles, trans in placed:
        trans = db.Trans(0, bases[index]) * trans
        cell.insert(db.CellInstArray(wrapped[0].cell_index(), trans))
        instances.append((wrapped, roles, trans))
        if wrapped[2] in WELL_KINDS:
            wells[index].insert(trans * wrapped[0].bbox())
    for region in wells:
        for piece in region.sized(1300, 0).merged().each():
            cell.shapes(L["nwell"]).insert(piece.bbox())

    # Stubs from every terminal to its track; two stubs that meet from both
    # sides of a channel share one via. RF stubs from the row above come down
    # on Metal4, so they can pass the Metal2 stubs from below.
    vias = {}
    for channel, section, x, ty, index, net, layer in terms:
        ty += bases[index]
        y = tracks[(channel, net)].center().y
        if section == 1 and net in rf and layer == "m2":
            # Keep the stack's Metal2 and Metal3 pads low and wide, to meet the
            # minimum area without reaching the track below
            centre = ty + 145
            for metal in ("m2", "m3"):
                box(cell, metal, x - 250, centre - 145, x + 250, centre + 145)
            for cut in ("v2", "v3"):
                box(cell, cut, x - 95, centre - 95, x + 95, centre + 95)
            box(cell, "m4", x - 200, centre - 200, x + 200, centre + 200)
            ty, layer = centre, "m4"
        width = 100 if layer == "m2" else 150
        if section == 1:
            box(cell, layer, x - width, y - 145, x + width, ty + 100)
        else:
            box(cell, layer, x - width, ty - 100, x + width, y + 145)
        near = [v for v in vias.setdefault((channel, net, layer), []) if abs(v - x) < 600]
        if near:
            box(cell, layer, min(x, near[0]) - width, y - 145, max(x, near[0]) + width, y + 145)
            continue
        box(cell, "v2" if layer == "m2" else "v3", x - 95, y - 95, x + 95, y + 95)
        vias[(channel, net, layer)].append(x)

    # Tracks, and trunks with their vias
    for (channel, net), track in tracks.items():
        box(cell, "m3", track.left, track.bottom, track.right, track.top)
        for x in trunk_x.get(net, []):
            box(cell, "v3", x - 95, track.center().y - 95, x + 95, track.center().y + 95)
    port_terms = []
    for net, xs in trunk_x.items():
        levels = [b.center().y for key, b in tracks.items() if key[1] == net]
        bottom = 0 if net in ports else min(levels) - 145
        for x in xs:
            box(cell, "m4", x - 150, bottom, x + 150, max(levels) + 145)
            if net in ports:
                port_terms.append(("bottom", x, bottom, net, "m4"))

    # Lift each RF port from the middle of its track to Metal5
    pads = {}
    for (channel, net), track in tracks.items():
        if net in ports and net in rf:
            x, y = (track.left + track.right) // 10 * 5, track.center().y
            via(cell, "m4", x, y)
            via(cell, "m5", x, y)
            box(cell, "m5", x - 300, y - 300, x + 300, y + 300)
            pads[net] = db.Point(x, y)
    return tracks, port_terms, pads, instances


def main():
    cells = read_cells(["cells/inductor_unit.spice", "cells/inductor_core.spice"])
    core, unit = cells["inductor_core"], cells["inductor_unit"]
    supplies = ("vdd", "vss")

    # Unit block
    print(f"layout_core: unit with {len(unit['devices'])} devices")
    for name in unit["devices"]:
        if name not in UNIT_PLACE:
            raise KeyError(f"layout_core: {name} has no line in UNIT_PLACE")
    rows = {name: [] for name in UNIT_ROWS}
    for name, (row, side, *turn) in UNIT_PLACE.items():
        if name not in unit["devices"]:
            continue
        copies = device_items(name, unit["devices"][name], side == "both", *turn)
        if side == "both":
            sides = ["left", "right"] * (len(copies) // 2) + ["centre"] * (len(copies) % 2)
        else:
            sides = [side] * len(copies)
        rows[row] += [(wrapped, roles, s, False) for (wrapped, roles), s in zip(copies, sides)]
    unit_cell = layout.create_cell("unit")
    _, unit_ports, unit_pads, _ = build_block(unit_cell, [rows[r] for r in UNIT_ROWS],
                                              unit["ports"], supplies, RF_NETS)

    # Core block
    print(f"layout_core: core with {len(core['devices'])} devices")
    top = layout.create_cell("inductor_core")
    rows = {name: [] for name in CORE_ROWS}
    array = []
    for name, device in core["devices"].items():
        if name not in CORE_PLACE:
            raise KeyError(f"layout_core: {name} has no line in CORE_PLACE")
        row, side, *turn = CORE_PLACE[name]
        flipped = "flipped" in turn
        if device["model"] == "inductor_unit":
            ports = dict(zip(unit["ports"], device["nets"]))
            rows[row].append(((unit_cell, unit_ports, "unit"), ports, side, flipped))
        elif side == "array":
            array.append((name, device))
        else:
            for wrapped, roles in device_items(name, device):
                rows[row].append((wrapped, roles, side, flipped))
    if array:
        array.sort(key=lambda entry: list(CORE_PLACE).index(entry[0]))
        wrapped, roles = array_item(array)
        rows[CORE_PLACE[array[0][0]][0]].append((wrapped, roles, "centre", False))
    tracks, _, _, instances = build_block(top, [rows[r] for r in CORE_ROWS], [], supplies)

    # Label every port: supplies and tuning on their Metal3 track, RF ports
    # on the Metal5 pad of their unit
    for port in core["ports"]:
        keys = [k for k in tracks if k[1] == port]
        if keys:
            track = tracks[min(keys)]
            x = track.left + 300
            box(top, "m3pin", x - 300, track.bottom, x + 300, track.top)
            top.shapes(L["m3text"]).insert(db.Text(port, db.Trans(x, track.center().y)))
            continue
        for wrapped, roles, trans in instances:
            for net, pad in unit_pads.items() if wrapped[2] == "unit" else ():
                if roles[net] == port:
                    point = trans * pad
                    for layer in ("m5", "m5pin"):
                        box(top, layer, point.x - 300, point.y - 300, point.x + 300, point.y + 300)
                    top.shapes(L["m5text"]).insert(db.Text(port, db.Trans(point.x, point.y)))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    size = top.dbbox()
    print(f"layout_core: wrote {OUT}, {size.width():.1f} x {size.height():.1f} um")


main()
