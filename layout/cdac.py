# DAC array layout

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "cdac.sp"
TARGET = ROOT / "build" / "layout" / "cdac.gds"

MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
TAP, PSDM, LICON, LI1, MCON = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44)
PIN = {MET2: (69, 16), MET4: (71, 16)}

# rules and pitches, nm on the 5 nm grid
GRID = 5
MARGIN = 140             # met3 around capm
TAB = 450                # met3 below capm for via2 and via3, each 0.14 um clear of capm
GAP_X = 1480             # capm to capm: 1.34 um from capm to a foreign bottom plate, plus its margin
GAP_Y = TAB + 1340
PAD_INSET = 350          # met4 pad inside capm, 0.4 um clear of a spine that lands on a tab
VIA = 200
VIA_PITCH = 800
LANE_WIDTH = 140         # thin between vias, where pads of 0.3 x 0.5 um hold the enclosures
LANE_PITCH = 500         # lane i lies 0.25 + 0.5 i um into its column
SPINE = (4420, 5820)     # met4 spine of every column over lanes 8 to 11
SIDE_WIDTH = 2000        # side and top dummies only need the same edge as a unit, not its size
SIDE_GAP = SIDE_WIDTH + GAP_X  # a VSS strip between the two sides' LOW columns
TOP_HEIGHT = 2000
RUNG_PITCH = 400
STRAP_WIDTH = 500
MID_STRAP_WIDTH = 300    # 0.4 um from its shields, which takes 2 fF off MIDN
SHIELD_WIDTH = 300
STRAP_PITCH = STRAP_WIDTH + SHIELD_WIDTH + 2 * 300
FINGER = 600             # half height of the top-plate finger to a bridge
MAX_GROWTH = 3000        # a bridge may exceed a unit by this much, taken from its VSS neighbour

# lane order of MID and LOW columns, and the lanes of a TOP column that the spine leaves free
LANES_MIDDLE = [4, 5, 6, 7, 3, 2, 1, 0, 12, 13, 14]
LANES_TOP = [0, 1, 2, 3, 4, 5, 6, 7, 12, 13, 14]

# H lanes of a TOP column, side by side up to lane 7 beside the spine, with a lane of the
# whole height at either end. Each group's lanes cross five row gaps a unit: H9 and H8 run
# the whole height, the two H7 lanes start at rows r and -r, and the H6 lane rises to the centre row.
PACK = ["H9", "H9", "H8", "H7", "H6"]
PACK_END = 7
WHOLE_HEIGHT = ("H9", "H8")

# C_C block, measured from the TOP side of its column
CC_PITCH_X = 3225        # sub-columns over the whole column, for the widest channels between them
LINE_PITCH = 350         # closest channel lines, 0.14 um clear of a neighbour's via pad
SHIELD_INSET = 250       # VSS line under the edge of a plate, which leaves the gap to the trunks
VIA_INSET = 600          # via2 of a tab from its plate edge, 0.14 um clear of that VSS line
STUB_DROP = 500          # met1 stub below the tab of a unit
LINK_DROP = 1000         # deeper, for a link that passes the next sub-column's stubs

# C_C channels, each listed away from the VSS line under a plate edge. An off unit ties its bottom
# plate to MID, so any coupling between two bits makes the C_C step depend on the code. Every trunk
# therefore runs between a VSS line and a MID line, which also loads it about as much to MID as to VSS.
CHANNEL_IN = ["C4.0", "MID"]                         # beside the TOP column
CHANNEL_A = ["C2", "MID", "C0"]                      # between sub-columns 0 and 1
CHANNEL_B = ["C3", "MID", "C1"]
CHANNEL_OUT = ["C4.2", "MID"]                        # beside the LOW column

# Each trunk is moved this far towards its MID line (nm, negative towards VSS), so that every bit's
# step keeps the share of its units. The values come from fits of the C_C step bench at tt.
TRUNK_TRIM = {"C4.0": 20, "C4.2": 20, "C3": -100, "C2": 120, "C1": 20, "C0": 75}

# side P plan: column as twice its offset from the centre in pitches, row from the centre
# C_S takes the two TOP slots beside the MID dummies of the C_C column. Of the four H pairs
# beside the C_C block, two are H9, one H8 and one H7, so that MID reaches the groups in
# proportion at the transitions of bits 9 and 8.
PLAN_P = {
    "H9": [(1, 1), (-1, -1), (1, 4), (-1, -4), (1, -2), (-1, 2), (1, -3), (-1, 3)],
    "H8": [(1, 2), (-1, -2), (1, -4), (-1, 4)],
    "H7": [(1, 3), (-1, -3)],
    "H6": [(1, -1)],
    "SA": [(-1, 0)],
    "SB": [(-1, 1)],
    "BU": [(3, 0)],
    "M5": [(-3, 2), (3, -2), (-3, 3), (3, -3)],
    "M4": [(-3, 4), (3, -4)],
    "M3": [(3, -1)],
    "BL": [(-5, 0)],
    "L2": [(5, 1), (-5, -1), (5, -1), (-5, 1)],
    "L1": [(5, 2), (-5, -2)],
    "L0": [(5, 0)],
    "D": [(5, -2)],
}
SLACK_P = [(1, 0), (-3, 0)]
CC_COLUMN_P = -3
CC_ROWS = [-1, -2, -3, -4]
SECTION = {1: "TOP", 3: "MID", 5: "LOW", 7: "LOW", 9: "MID", 11: "TOP"}

# C_C block, 3 sub-columns by 11 rows from the bottom, the third the first turned over, so that
# the block is common centroid about its middle
CC_OUTER = [None, "C4", "C2", "C4", "C4", "C4", "C4", "C4", "C2", "C4", "C4"]
CC_MIDDLE = ["C1", "C3", "C3", "C3", "C3", "C0", "C3", "C3", "C3", "C3", "C1"]


def snap(value, up=False):
    return GRID * (math.ceil(value / GRID) if up else round(value / GRID))


def read_netlist(path):
    ports, devices = None, {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X") and "cap_mim_m3_1" in line:
            values = dict(word.split("=") for word in words[4:])
            devices[words[0]] = dict(top=words[1], bottom=words[2],
                                     w=snap(float(values["w"]) * 1000), l=snap(float(values["l"]) * 1000))
    if not ports or not devices:
        sys.exit(f"error: no .subckt line or no cap_mim_m3_1 in {path}")
    return ports, devices


def column_net(column):
    return SECTION[abs(column)] + ("P" if abs(column) < 6 else "N")


def mirror_column(column):
    return -int(math.copysign(12 - abs(column), column))


class Array:

    def __init__(self, devices):
        self.devices = devices
        self.unit = devices["XH9P_0"]["w"]
        self.items = []
        self.cc_columns = {CC_COLUMN_P, mirror_column(CC_COLUMN_P)}
        self.small = devices["XC4P_0"]["w"]
        growth = [d["w"] - self.unit for name, d in devices.items() if name.startswith("XB")]
        self.row_extra = snap(max(growth + [0]) / 2, up=True)

    def left(self, column):
        # the N columns move out by the strip that keeps LOWN from LOWP
        x = column * (self.unit + GAP_X) // 2 - self.unit // 2
        return x + (SIDE_GAP if column > 5 else -SIDE_GAP if column < -5 else 0)

    def span(self, column, start, end):
        # mirror the inside of left-half columns so that the array is symmetric about its centre
        if column > 0:
            return self.left(column) + start, self.left(column) + end
        return self.left(column) + self.unit - end, self.left(column) + self.unit - start

    def cc_x(self, column, u):
        # a C_C column is measured from its TOP side, which is on the right on both sides
        return self.left(column) + self.unit - u

    def cc_span(self, column, start, end):
        return self.cc_x(column, end), self.cc_x(column, start)

    def spine(self, column):
        # the C_C spine covers only the pads of the middle sub-column, so it adds nothing over a plate
        if column in self.cc_columns:
            start = CC_PITCH_X + PAD_INSET
            return self.cc_span(column, start, start + self.small - 2 * PAD_INSET)
        return self.span(column, *SPINE)

    def centre_y(self, row):
        return row * (self.unit + GAP_Y) + (self.row_extra if row > 0 else -self.row_extra if row < 0 else 0)

    def slot(self, column, row, size=None):
        size = size or self.unit
        x0 = snap(self.left(column) + (self.unit - size) / 2)
        y0 = snap(self.centre_y(row) - size / 2)
        return [x0, y0, x0 + size, y0 + size]

    def add(self, kind, box, column, row, top, bottom, name=None, sub=None):
        self.items.append(dict(kind=kind, box=box, column=column, row=row, top=top, bottom=bottom, name=name, sub=sub))


def place(array):
    for side in "PN":
        flip = (lambda column: column) if side == "P" else mirror_column
        groups = {}
        for name in array.devices:
            match = re.fullmatch(r"X([A-Z]+\d?)([PN])(?:_\d+)?", name)
            if match and match.group(2) == side:
                groups.setdefault(match.group(1), []).append(name)

        # place units and bridges
        for group, spots in PLAN_P.items():
            names = sorted(groups.pop(group, []), key=lambda name: int(name.split("_")[1]) if "_" in name else 0)
            if len(names) != len(spots):
                sys.exit(f"error: {group}{side} has {len(names)} units in cells/cdac.sp, the plan has {len(spots)}")
            for name, (column, row) in zip(names, spots):
                column, device = flip(column), array.devices[name]
                if device["w"] != device["l"]:
                    sys.exit(f"error: {name} is not square")
                if group in ("BU", "BL"):
                    if device["w"] - array.unit > MAX_GROWTH:
                        sys.exit(f"error: {name} of {device['w'] / 1000} um is more than {MAX_GROWTH / 1000} um "
                                 "over a unit, which its VSS neighbour cannot give up")
                    box = bridge_box(array, device["w"], column, flip)
                    array.add("bridge", box, column, row, device["top"], device["bottom"], name)
                else:
                    array.add("unit", array.slot(column, row, device["w"]), column, row,
                              device["top"], device["bottom"], name)

        # place the C_C block over four slots of its column
        column = flip(CC_COLUMN_P)
        small = array.devices[f"XC4{side}_0"]["w"]
        base_y = array.slot(column, CC_ROWS[-1])[1]
        pitch_y = GRID * ((array.slot(column, CC_ROWS[0])[3] - base_y - small) // 10 // GRID)
        if small != array.small or small + 2 * MARGIN + 1200 > CC_PITCH_X or pitch_y < small + GAP_Y \
                or 2 * CC_PITCH_X + small > array.unit:
            sys.exit(f"error: a C_C unit of {small} nm does not fit the block")
        cc_names = {bit: sorted(groups.pop(bit, []), key=lambda n: int(n.split("_")[1]))
                    for bit in ("C4", "C3", "C2", "C1", "C0")}
        for sub, pattern in ((0, CC_OUTER), (1, CC_MIDDLE), (2, CC_OUTER[::-1])):
            x0 = array.cc_span(column, sub * CC_PITCH_X, sub * CC_PITCH_X + small)[0]
            for index, bit in enumerate(pattern):
                box = [x0, base_y + index * pitch_y, x0 + small, base_y + index * pitch_y + small]
                if bit is None:
                    array.add("shorted", box, column, None, f"MID{side}", f"MID{side}", sub=sub)
                elif not cc_names[bit]:
                    sys.exit(f"error: too few {bit}{side} units in cells/cdac.sp")
                else:
                    name = cc_names[bit].pop(0)
                    array.add("unit", box, column, None, f"MID{side}", array.devices[name]["bottom"], name, sub)
        if any(cc_names.values()) or groups:
            sys.exit(f"error: side {side} has units that the plan leaves out")

        # fill free slots with dummies, shorted to the column while no lane runs below, else to VSS;
        # the C_C column shorts them all, so that no VSS lane crosses the C_C block, and the other
        # MID columns take VSS, so that no MID plate faces an H unit
        slack = [(flip(c), r) for c, r in SLACK_P]
        taken = {(item["column"], item["row"]) for item in array.items} | {(column, row) for row in CC_ROWS}
        for column in sorted(flip(c) for c in (-5, -3, -1, 1, 3, 5)):
            net = column_net(column)
            lane_below = False
            for row in range(4, -5, -1):
                if (column, row) in slack:
                    bridge = next(i for i in array.items if i["kind"] == "bridge" and abs(i["column"] - column) == 2)
                    box = array.slot(column, row)
                    if bridge["column"] < column:
                        box[0] = max(box[0], bridge["box"][2] + GAP_X)
                    else:
                        box[2] = min(box[2], bridge["box"][0] - GAP_X)
                    if column == flip(CC_COLUMN_P):
                        array.add("shorted", box, column, row, net, net)
                    else:
                        array.add("vss", box, column, row, "VSS", "VSS")
                        lane_below = True
                elif (column, row) in taken:
                    lane_below |= any(i["kind"] == "unit" and (i["column"], i["row"]) == (column, row) for i in array.items)
                elif column == flip(CC_COLUMN_P):
                    array.add("shorted", array.slot(column, row), column, row, net, net)
                elif lane_below or SECTION[abs(column)] == "MID":
                    array.add("vss", array.slot(column, row), column, row, "VSS", "VSS")
                else:
                    array.add("shorted", array.slot(column, row), column, row, net, net)


def bridge_box(array, size, column, flip):
    slack = next(flip(c) for c, r in SLACK_P if abs(flip(c) - column) == 2)
    x0, y0, x1, y1 = array.slot(column, 0)

    # grow a large bridge towards its VSS neighbour, which shrinks by as much
    if size <= array.unit:
        x0 = snap(x0 + (array.unit - size) / 2)
    elif slack < column:
        x0 = x1 - size
    y0 = -snap(size / 2, up=True)
    return [x0, y0, x0 + size, y0 + size]


def cc_plate(array, sub, far):
    """Near or far plate edge of a C_C sub-column, as its distance from the TOP side."""
    start = sub * CC_PITCH_X
    return start + array.small + MARGIN if far else start - MARGIN


def cc_lines(array):
    """Channel lines of a C_C column, each a tag and its distance from the TOP side."""
    lines = []

    # space each gap's lines evenly between the VSS lines under its plate edges
    for sub, middle in ((0, CHANNEL_A), (1, CHANNEL_B)):
        first = cc_plate(array, sub, True) - SHIELD_INSET
        step = GRID * ((cc_plate(array, sub + 1, False) + SHIELD_INSET - first) // (len(middle) + 1) // GRID)
        if step < LINE_PITCH:
            sys.exit(f"error: the gap after C_C sub-column {sub} is too narrow for its lines")
        tags = ["VSS"] + middle + ["VSS"]
        lines += [(tag, first + i * step) for i, tag in enumerate(tags)]

    # space the outer channels as the gaps
    inner, outer = [("VSS", cc_plate(array, 0, False) + SHIELD_INSET)], [("VSS", cc_plate(array, 2, True) - SHIELD_INSET)]
    for tag in CHANNEL_IN:
        inner.append((tag, inner[-1][1] - step))
    for tag in CHANNEL_OUT:
        outer.append((tag, outer[-1][1] + step))
    if inner[-1][1] - 270 < MARGIN - GAP_X or outer[-1][1] + 270 > array.unit + GAP_X - MARGIN:
        sys.exit("error: the C_C channels reach the neighbouring columns")
    lines = inner[::-1] + lines + outer

    # move each trunk towards its MID line by its trim, keeping its via pads 0.14 um clear of the VSS line
    mids = [u for tag, u in lines if tag == "MID"]
    for index, (tag, u) in enumerate(lines):
        if tag in TRUNK_TRIM:
            if abs(TRUNK_TRIM[tag]) > step - LINE_PITCH:
                sys.exit(f"error: the trim of trunk {tag} leaves its via pads too close to a line")
            towards = 1 if min(mids, key=lambda m: abs(m - u)) > u else -1
            lines[index] = (tag, u + towards * TRUNK_TRIM[tag])
    return lines


def cc_routes(array, column):
    """Stubs, trunks and links of a C_C column, and the M units above its block."""
    lines = dict((tag, u) for tag, u in cc_lines(array) if tag not in ("VSS", "MID"))
    stubs, lanes = [], {}
    blocks = [i for i in array.items if i["column"] == column and i["sub"] is not None]
    link_y = min(tab_y(i["box"]) for i in blocks) - LINK_DROP

    # reach each unit's trunk from its tab, deeper where the stub passes another sub-column
    for item in blocks:
        if item["kind"] != "unit":
            continue
        bit = item["bottom"][:-1]
        tag = f"{bit}.{item['sub']}" if bit == "C4" else bit
        trunk = lines[tag]
        if trunk < cc_plate(array, item["sub"], False):
            via = cc_plate(array, item["sub"], False) + VIA_INSET
        else:
            via = cc_plate(array, item["sub"], True) - VIA_INSET
        drop = LINK_DROP if abs(trunk - via) > CC_PITCH_X else STUB_DROP
        stubs.append(dict(via=via, trunk=trunk, y=tab_y(item["box"]), drop=drop))
        lane = lanes.setdefault((column, item["bottom"], tag), dict(x=array.cc_x(column, trunk), items=[], port=False, top=-10**9))
        lane["top"] = max(lane["top"], tab_y(item["box"]) - drop + 160)

    # join the C4 trunk beside the TOP column to the other by a link under the block, not by a rung
    keys = sorted(key for key in lanes if key[2].startswith("C4."))
    links = [dict(x0=lanes[keys[0]]["x"], x1=lanes[keys[1]]["x"], y=link_y, top=lanes[keys[0]]["top"])]
    del lanes[keys[0]]

    # list the M units above the block, highest net first
    units = [i for i in array.items if i["column"] == column and i["sub"] is None and i["kind"] == "unit"]
    nets = sorted({i["bottom"] for i in units}, key=lambda net: -max(i["row"] for i in units if i["bottom"] == net))
    return stubs, links, nets, units, lanes


def cc_jogs(array, column, nets, units, free, used):
    """Jogs of the M lanes of a C_C column, each from under its units into a free lane of the TOP column."""
    edge = array.left(column + 2)
    chosen = sorted(free, key=lambda x: abs(x - edge))[:len(nets)]
    if len(nets) != 2 or len(chosen) != 2 or any(abs(x - edge) < abs(c - edge) for x in used for c in chosen):
        sys.exit(f"error: the M lanes of C_C column {column / 2:+} find no two free lanes next to it")
    lowest = min(units, key=lambda i: i["row"])
    band = (lowest["box"][1] - TAB + array.slot(column, lowest["row"] - 1)[3] + MARGIN) // 2

    # the net that turns higher takes the farther lane, so that no jog crosses the other lane
    jogs, lanes = [], {}
    for index, (net, x) in enumerate(zip(nets, sorted(chosen, key=lambda x: -abs(x - edge)))):
        y = snap(band + 150 - 300 * index)
        landings = [tab_y(i["box"]) for i in units if i["bottom"] == net]
        jogs.append(dict(upper=array.cc_x(column, 250 + index * LANE_PITCH), lower=x, y=y, landings=landings))
        lanes[(column + 2, net, net[:-1])] = dict(x=x, items=[], port=False, top=y + LANE_WIDTH // 2)
    return jogs, lanes


def top_line_y(array):
    """Middle of the met2 VSS line under the tabs of the top dummies."""
    return array.slot(0, 4)[3] + GAP_Y - MARGIN - VIA // 2


def pack_lanes(array, column, needs):
    """H lanes of a TOP column side by side, between its C_S or VSS lanes, which run its whole height."""
    line_y = top_line_y(array)
    reach = line_y - 150 - 140          # 0.14 um below the VSS line
    groups = {key[2]: key for key in needs if key[2].startswith("H")}
    ends = [key for key in needs if key[2] not in groups]
    if len(ends) > 2 or set(groups) - set(PACK):
        sys.exit(f"error: column {column / 2:+} holds nets that the lane pack leaves out")
    while len(ends) < 2:
        ends.insert(0, (column, "VSS", f"VSS.{len(ends)}"))
    order = [ends[0]] + [groups[bit] for bit in PACK if bit in groups] + [ends[1]]

    packed = {}
    for index, key in enumerate(order):
        position = PACK_END - len(order) + 1 + index
        x = array.span(column, 250 + position * LANE_PITCH, 250 + position * LANE_PITCH)[0]
        entry = needs.get(key, dict(items=[], low=-10**9, high=10**9))
        if not entry["low"] <= x <= entry["high"]:
            sys.exit(f"error: lane {position} of column {column / 2:+} misses the units of {key[1]}")
        lane = dict(x=x, items=entry["items"], port=False, position=position)
        bit = key[2]
        if key[1] == "VSS":
            lane["top"] = line_y
        elif bit not in groups or bit in WHOLE_HEIGHT:
            lane["top"] = reach
        else:
            # fill the position above a shorter lane with VSS up to the top line, so that its neighbours keep theirs
            natural = max(tab_y(item["box"]) + 250 for item in entry["items"])
            lane["top"] = max(natural, tab_y(array.slot(column, 0)) + 250) if bit == "H6" else natural
            lane["filler"] = lane["top"] + 140
        tag = bit if (column, key[1], bit) not in packed else f"{bit}.{position}"
        packed[(column, key[1], tag)] = lane
    for key in order:
        needs.pop(key, None)
    return packed


def assign_lanes(array):
    lanes, routes, free_lanes = {}, {}, {}
    for column in range(-11, 12, 2):
        if column in array.cc_columns:
            continue
        needs = {}
        for item in array.items:
            if item["column"] == column and item["kind"] in ("unit", "vss"):
                bit = item["bottom"][:-1] if item["bottom"] != "VSS" else "VSS"
                entry = needs.setdefault((column, item["bottom"], bit), dict(items=[], low=-10**9, high=10**9))
                entry["items"].append(item)
                entry["low"] = max(entry["low"], item["box"][0] + 45)
                entry["high"] = min(entry["high"], item["box"][2] - 45)

        # pack the H lanes of a TOP column, then give the most constrained net its lane first
        free = list(LANES_MIDDLE)
        if SECTION[abs(column)] == "TOP":
            packed = pack_lanes(array, column, needs)
            lanes.update(packed)
            used = {lane["position"] for lane in packed.values()}
            free = [i for i in LANES_TOP if i not in used]
        for key, entry in sorted(needs.items(), key=lambda pair: pair[1]["high"] - pair[1]["low"]):
            positions = [(i, array.span(column, 250 + i * LANE_PITCH, 250 + i * LANE_PITCH)[0]) for i in free]
            choice = next(((i, x) for i, x in positions if entry["low"] <= x <= entry["high"]), None)
            if choice is None:
                sys.exit(f"error: no lane left for {key[1]} in column {column / 2:+}")
            free.remove(choice[0])
            lanes[key] = dict(x=choice[1], items=entry["items"], port=False)
        free_lanes[column] = [array.span(column, 250 + i * LANE_PITCH, 250 + i * LANE_PITCH)[0] for i in free]

    # route the C_C columns, whose M lanes take free lanes of their TOP column
    for column in sorted(array.cc_columns):
        stubs, links, nets, units, cc = cc_routes(array, column)
        used = [lane["x"] for key, lane in lanes.items() if key[0] == column + 2]
        jogs, moved = cc_jogs(array, column, nets, units, free_lanes[column + 2], used)
        routes[column] = dict(stubs=stubs, links=links, jogs=jogs)
        lanes.update(cc)
        lanes.update(moved)

    # make the leftmost lane of each net its port, and join the others by a rung
    rungs = []
    for net in sorted({key[1] for key in lanes if key[1] != "VSS"}):
        keys = sorted((key for key in lanes if key[1] == net), key=lambda key: lanes[key]["x"])
        lanes[keys[0]]["port"] = True
        if len(keys) > 1:
            rungs.append(net)
    return lanes, rungs, routes


class Drawing:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cdac")
        self.layers = {}
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y):
        x, y, half = snap(x), snap(y), 75 if layer == VIA1 else 85 if layer in (LICON, MCON) else VIA // 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def cuts(self, layer, x0, y0, x1, y1):
        if x1 - x0 < VIA or y1 - y0 < VIA:
            sys.exit(f"error: no room for a via in {(x0, y0, x1, y1)}")
        columns = (x1 - x0 - VIA) // VIA_PITCH + 1
        rows = (y1 - y0 - VIA) // VIA_PITCH + 1
        for i in range(columns):
            for j in range(rows):
                self.cut(layer, (x0 + x1) / 2 + (i - (columns - 1) / 2) * VIA_PITCH,
                         (y0 + y1) / 2 + (j - (rows - 1) / 2) * VIA_PITCH)

    def label(self, layer, text, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.shapes(self.layers[PIN[layer]]).insert(db.Text(text, db.Trans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        self.labels.append(text)


def landing(drawing, layer, x, y, narrow=False):
    # a via1 pad, or a narrow via2 pad, holds only the minimum enclosures so that it fits a C_C channel
    drawing.cut(layer, x, y)
    width, height = (260, 320) if layer == VIA1 else (280, 370) if narrow else (300, 500)
    drawing.rect(MET2, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def tab_y(box):
    return box[1] - MARGIN - VIA // 2


def capacitor(drawing, box, top_tab=False):
    x0, y0, x1, y1 = box
    drawing.rect(CAPM, *box)
    drawing.rect(MET3, x0 - MARGIN, y0 - TAB, x1 + MARGIN, y1 + (TAB if top_tab else MARGIN))


def top_pad(drawing, box):
    x0, y0, x1, y1 = [box[0] + PAD_INSET, box[1] + PAD_INSET, box[2] - PAD_INSET, box[3] - PAD_INSET]
    drawing.rect(MET4, x0, y0, x1, y1)
    drawing.cuts(VIA3, x0 + 65, y0 + 65, x1 - 65, y1 - 65)


def vss_pad(drawing, array, box, column, top):
    # tie both plates beside the column spine, clear of a finger across the centre row
    x0, x1 = array.span(column, PAD_INSET, SPINE[0] - 400)
    if column in array.cc_columns:
        # take the side of a C_C spine that holds the drop of a strap shield
        spine, drop = array.spine(column), array.span(column, 1000, 2000)
        sides = [(array.left(column) + PAD_INSET, spine[0] - 400), (spine[1] + 400, array.left(column) + array.unit - PAD_INSET)]
        x0, x1 = next((a, b) for a, b in sides if a <= drop[0] and drop[1] <= b)
    x0, x1 = max(x0, box[0] + PAD_INSET), min(x1, box[2] - PAD_INSET)
    drawing.rect(MET4, x0, box[1] - TAB + 45, x1, top)
    drawing.cuts(VIA3, x0 + 65, box[1] + 415, x1 - 65, min(top, box[3] - PAD_INSET) - 65)
    drawing.cuts(VIA3, x0 + 65, tab_y(box) - 100, x1 - 65, tab_y(box) + 100)


def substrate_tap(drawing, x, y):
    # tie the substrate under the array to the VSS line, so that the extraction puts its
    # capacitance to VSS and not to a floating substrate node
    drawing.rect(TAP, x - 300, y - 300, x + 300, y + 300)
    drawing.rect(PSDM, x - 425, y - 425, x + 425, y + 425)
    drawing.cut(LICON, x, y)
    drawing.rect(LI1, x - 250, y - 250, x + 250, y + 250)
    drawing.cut(MCON, x, y)
    drawing.rect(MET1, x - 250, y - 250, x + 250, y + 250)
    drawing.cut(VIA1, x, y)


def draw_channels(drawing, array, column, route, bottom_y):
    half = LANE_WIDTH // 2
    blocks = [i for i in array.items if i["column"] == column and i["sub"] is not None]
    block_top = max(i["box"][3] for i in blocks) + MARGIN
    slack = next(i for i in array.items if i["column"] == column and i["row"] == CC_ROWS[0] + 1)
    bus_y = snap((block_top + slack["box"][1] - TAB) / 2)
    ground_y = tab_y([0, bottom_y])

    # reach each trunk by a via2 on the tab and a met1 stub under the VSS line
    for stub in route["stubs"]:
        x, trunk, y = array.cc_x(column, stub["via"]), array.cc_x(column, stub["trunk"]), stub["y"]
        stub_y = y - stub["drop"]
        drawing.cut(VIA2, x, y)
        drawing.rect(MET2, x - 140, stub_y - 160, x + 140, y + 185)
        drawing.cut(VIA1, x, stub_y)
        drawing.rect(MET1, min(x, trunk) - 160, stub_y - 130, max(x, trunk) + 160, stub_y + 130)
        landing(drawing, VIA1, trunk, stub_y)

    # draw the C4 trunk that ends in its link under the block
    for link in route["links"]:
        drawing.rect(MET2, link["x0"] - half, link["y"] - 160, link["x0"] + half, link["top"])
        drawing.rect(MET1, min(link["x0"], link["x1"]) - 160, link["y"] - 130, max(link["x0"], link["x1"]) + 160, link["y"] + 130)
        landing(drawing, VIA1, link["x0"], link["y"])
        landing(drawing, VIA1, link["x1"], link["y"])

    # draw the VSS lines, tied to the bottom dummy's tab, and the MID lines
    lines = cc_lines(array)
    for tag, u in lines:
        x = array.cc_x(column, u)
        if tag == "VSS":
            if not 25 <= u <= array.unit - 25:
                sys.exit("error: a VSS line of the C_C channels misses the bottom dummy's tab")
            drawing.rect(MET2, x - half, ground_y, x + half, block_top)
            landing(drawing, VIA2, x, ground_y, narrow=True)
        elif tag == "MID":
            drawing.rect(MET2, x - half, ground_y, x + half, bus_y + half)

    # join the MID lines by a bus above the block, fed from the tab of the MID dummy over it
    mids = [array.cc_x(column, u) for tag, u in lines if tag == "MID"]
    drawing.rect(MET2, min(mids) - half, bus_y - half, max(mids) + half, bus_y + half)
    feed = next(x for x in mids if slack["box"][0] + 300 <= x <= slack["box"][2] - 300)
    landing(drawing, VIA2, feed, tab_y(slack["box"]))
    drawing.rect(MET2, feed - half, bus_y, feed + half, tab_y(slack["box"]))

    # drop each M lane to its jog and out into the TOP column
    for jog in route["jogs"]:
        upper, lower = jog["upper"], jog["lower"]
        for y in jog["landings"]:
            landing(drawing, VIA2, upper, y)
        drawing.rect(MET2, upper - half, jog["y"] - half, upper + half, max(jog["landings"]) + 250)
        drawing.rect(MET2, min(upper, lower) - half, jog["y"] - half, max(upper, lower) + half, jog["y"] + half)


def draw(array, ports):
    drawing = Drawing()
    unit = array.unit
    columns = list(range(-11, 12, 2))
    lanes, rungs, routes = assign_lanes(array)
    bottom_height = snap(len(rungs) * RUNG_PITCH + 200, up=True)
    bottom_top = array.slot(0, -4)[1] - GAP_Y
    top_bottom = array.slot(0, 4)[3] + GAP_Y
    side_left = array.left(-11) - GAP_X - SIDE_WIDTH
    side_right = array.left(11) + unit + GAP_X
    strap_base = top_bottom + TOP_HEIGHT + 300
    print(f"drawing {len(lanes)} lanes, {len(rungs)} rungs and the dummy ring")

    # draw the ring of VSS dummies under its met4
    ring = [[array.left(c), bottom_top - bottom_height, array.left(c) + unit, bottom_top] for c in columns]
    for x0 in (side_left, side_right):
        ring.append([x0, bottom_top - bottom_height, x0 + SIDE_WIDTH, bottom_top])
        ring.append([x0, top_bottom, x0 + SIDE_WIDTH, top_bottom + TOP_HEIGHT])
        ring += [[x0, array.slot(0, row)[1], x0 + SIDE_WIDTH, array.slot(0, row)[3]] for row in range(-4, 5)]
    for box in ring:
        capacitor(drawing, box)
        drawing.cuts(VIA3, box[0] + 415, box[1] + 415, box[2] - 415, box[3] - 415)
        drawing.cuts(VIA3, box[0] + 300, tab_y(box) - 100, box[2] - 300, tab_y(box) + 100)
    ring_bottom = bottom_top - bottom_height - TAB + 45
    shield_top = strap_base + 6 * STRAP_PITCH + SHIELD_WIDTH
    for x0 in (side_left, side_right):
        drawing.rect(MET4, x0 + PAD_INSET, ring_bottom, x0 + SIDE_WIDTH - PAD_INSET, shield_top)

    # draw the VSS strips between LOWP and LOWN, up to the top dummies under the straps
    # Side N's swing reached side P's floating LOW and MID through 5 fF between the facing
    # LOW columns and their bridges, and moved the other TOP differently in the two searches.
    for x0 in (array.left(-5) - GAP_X - SIDE_WIDTH, array.left(5) + unit + GAP_X):
        strip = [[x0, bottom_top - bottom_height, x0 + SIDE_WIDTH, bottom_top],
                 [x0, top_bottom, x0 + SIDE_WIDTH, top_bottom + TOP_HEIGHT]]
        strip += [[x0, array.slot(0, row)[1], x0 + SIDE_WIDTH, array.slot(0, row)[3]] for row in range(-4, 5)]
        for box in strip:
            capacitor(drawing, box)
            drawing.cuts(VIA3, box[0] + 415, box[1] + 415, box[2] - 415, box[3] - 415)
            drawing.cuts(VIA3, box[0] + 300, tab_y(box) - 100, box[2] - 300, tab_y(box) + 100)
        drawing.rect(MET4, x0 + PAD_INSET, ring_bottom, x0 + SIDE_WIDTH - PAD_INSET, top_bottom + TOP_HEIGHT - PAD_INSET)
    drawing.rect(MET4, side_left + PAD_INSET, ring_bottom, side_right + SIDE_WIDTH - PAD_INSET, bottom_top - PAD_INSET)

    # draw the top dummies, tied through a met2 line under their tabs
    line_y = top_line_y(array)
    drawing.rect(MET2, side_left, line_y - 150, side_right + SIDE_WIDTH, line_y + 150)
    for x0 in (side_left, side_right):
        drawing.cut(VIA2, x0 + SIDE_WIDTH // 2, line_y)
        substrate_tap(drawing, x0 + SIDE_WIDTH // 2 + 700, line_y)
    for column in columns:
        box = [array.left(column), top_bottom, array.left(column) + unit, top_bottom + TOP_HEIGHT]
        capacitor(drawing, box)
        vss_pad(drawing, array, box, column, box[3] - PAD_INSET)
        drawing.cut(VIA2, array.span(column, 6700, 6700)[0], line_y)

    # draw the array items
    for item in array.items:
        box, kind, column = item["box"], item["kind"], item["column"]
        capacitor(drawing, box, top_tab=kind == "bridge")
        if kind in ("unit", "shorted", "bridge"):
            top_pad(drawing, box)
        if kind == "shorted":
            x0, x1 = (box[0] + PAD_INSET, box[2] - PAD_INSET) if item["sub"] is not None else array.spine(column)
            drawing.rect(MET4, x0, box[1] - TAB + 45, x1, box[1] + PAD_INSET + 100)
            drawing.cut(VIA3, (x0 + x1) / 2, tab_y(box))
        if kind == "vss":
            vss_pad(drawing, array, box, column, box[1] + 2500)
        if kind == "bridge":
            target = next(c for c in (column - 2, column + 2) if column_net(c) == item["top"])
            spine = array.spine(target)
            if target > column:
                drawing.rect(MET4, box[0] + PAD_INSET, -FINGER, spine[1], FINGER)
            else:
                drawing.rect(MET4, spine[0], -FINGER, box[2] - PAD_INSET, FINGER)
            x0, x1 = array.spine(column)
            drawing.cuts(VIA3, x0 + 65, tab_y(box) - 100, x1 - 65, tab_y(box) + 100)
            drawing.cuts(VIA3, x0 + 65, box[3] + 140, x1 - 65, box[3] + 340)

    # join each C_C row to the MID spine
    rows = {}
    for item in array.items:
        if item["sub"] is not None:
            rows.setdefault((item["column"], item["box"][1]), []).append(item["box"])
    for boxes in rows.values():
        drawing.rect(MET4, min(b[0] for b in boxes) + PAD_INSET, boxes[0][1] + PAD_INSET,
                     max(b[2] for b in boxes) - PAD_INSET, boxes[0][3] - PAD_INSET)

    # cover the pads of the outer C_C sub-columns as the spine covers the middle ones, so that every
    # unit's tab has the same MID above it
    for column in array.cc_columns:
        for sub in (0, 2):
            boxes = [i["box"] for i in array.items if i["column"] == column and i["sub"] == sub]
            drawing.rect(MET4, boxes[0][0] + PAD_INSET, min(b[1] for b in boxes) + PAD_INSET,
                         boxes[0][2] - PAD_INSET, max(b[3] for b in boxes) - PAD_INSET)

    # draw spines, straps and the VSS shields between the straps
    print("drawing spines and straps")
    for level in range(7):
        y0 = strap_base + level * STRAP_PITCH
        if level == 6:
            drawing.rect(MET4, side_left + PAD_INSET, y0, side_right + SIDE_WIDTH - PAD_INSET, y0 + SHIELD_WIDTH)
            continue
        column = 2 * level + 1
        inner, outer = array.spine(-column)[1] + 300, array.spine(column)[0] - 300
        drawing.rect(MET4, inner, y0, outer, y0 + SHIELD_WIDTH)
        stub = array.span(column, 1000, 2000)
        drawing.rect(MET4, stub[0], top_bottom + TOP_HEIGHT - 600, stub[1], y0 + SHIELD_WIDTH)
    for column in columns:
        level = (abs(column) - 1) // 2
        width = MID_STRAP_WIDTH if SECTION[abs(column)] == "MID" else STRAP_WIDTH
        strap_top = strap_base + level * STRAP_PITCH + SHIELD_WIDTH + (STRAP_PITCH - SHIELD_WIDTH + width) // 2
        x0, x1 = array.spine(column)
        pads = [i["box"][1] - TAB + 45 for i in array.items if i["column"] == column and i["kind"] in ("unit", "shorted")]
        bridge = next((i for i in array.items if i["column"] == column and i["kind"] == "bridge"), None)
        if SECTION[abs(column)] == "TOP":
            # carry the spine over the gap below the lowest unit as over every other gap, 0.4 um clear of the ring
            pads.append(bottom_top + 50)
        if bridge is None:
            drawing.rect(MET4, x0, min(pads), x1, strap_top)
        else:
            below = [y for y in pads if y < bridge["box"][1]]
            if below:
                drawing.rect(MET4, x0, min(below), x1, bridge["box"][1] - 75)
            drawing.rect(MET4, x0, bridge["box"][3] + 75, x1, strap_top)
        if column > 0:
            left = array.spine(-column)[0]
            drawing.rect(MET4, left, strap_top - width, x1, strap_top)
            net = column_net(column)
            drawing.label(MET4, net, left, strap_top - width, left + 1000, strap_top)

    # draw lanes with their landings, ports and rungs
    edge_y = bottom_top - bottom_height - TAB
    rung_y = {net: bottom_top - 300 - index * RUNG_PITCH for index, net in enumerate(rungs)}
    for (column, net, tag), lane in lanes.items():
        x, top = lane["x"], lane.get("top", -10**9)
        for item in lane["items"]:
            y = tab_y(item["box"])
            landing(drawing, VIA2, x, y)
            top = max(top, y + 250)
        if net == "VSS":
            bottom = tab_y([0, bottom_top - bottom_height])
            landing(drawing, VIA2, x, bottom)
        elif lane["port"]:
            bottom = edge_y
            drawing.label(MET2, net, x - LANE_WIDTH // 2, edge_y, x + LANE_WIDTH // 2, edge_y + 500)
        else:
            bottom = rung_y[net]
        drawing.rect(MET2, x - LANE_WIDTH // 2, bottom, x + LANE_WIDTH // 2, top)
        if "filler" in lane:
            drawing.rect(MET2, x - LANE_WIDTH // 2, lane["filler"], x + LANE_WIDTH // 2, line_y)
        if net in rung_y:
            landing(drawing, VIA1, x, rung_y[net])
    for net, y in rung_y.items():
        xs = [lane["x"] for key, lane in lanes.items() if key[1] == net]
        drawing.rect(MET1, min(xs) - 160, y - 130, max(xs) + 160, y + 130)

    # draw the C_C stubs, channel shields and M lane jogs
    for column, route in routes.items():
        draw_channels(drawing, array, column, route, bottom_top - bottom_height)

    # label VSS and check that every port has its label
    drawing.label(MET4, "VSS", side_left + PAD_INSET, bottom_top - 2000, side_left + SIDE_WIDTH - PAD_INSET, bottom_top - 1000)
    if sorted(drawing.labels) != sorted(ports):
        sys.exit(f"error: labels and ports differ: {sorted(set(ports) ^ set(drawing.labels))}")
    return drawing


def main():
    print(f"reading {NETLIST.relative_to(ROOT)}")
    ports, devices = read_netlist(NETLIST)
    array = Array(devices)
    place(array)
    placed = sorted(i["name"] for i in array.items if i["name"])
    if placed != sorted(devices):
        sys.exit("error: placement and netlist differ: " + ", ".join(sorted(set(devices) ^ set(placed))))
    dummies = sum(1 for i in array.items if not i["name"])
    print(f"placed {len(placed)} units and {dummies} inner dummies, unit {array.unit / 1000:.3f} um, "
          f"centre row {2 * array.row_extra / 1000:.3f} um taller for the bridges")
    drawing = draw(array, ports)
    box = drawing.cell.bbox()
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(TARGET))
    print(f"wrote {TARGET.relative_to(ROOT)}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
