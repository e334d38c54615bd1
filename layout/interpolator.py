#!/usr/bin/env python3
import os
import sys

import gdstk

# device sizes from circuits/interpolator.sp, in um (width, length, fingers)
WEIGHTS = [1.4346, 1.2200, 1.0693, 0.9624, 0.8869, 0.8355, 0.8034, 0.7879,
           0.7879, 0.8034, 0.8355, 0.8869, 0.9624, 1.0693, 1.2200, 1.4346]
TAIL_WIDTHS = [4.970, 4.406, 4.020, 3.697, 3.402, 3.205, 3.085, 3.027,
               3.027, 3.085, 3.205, 3.402, 3.697, 4.020, 4.406, 4.970]
CORE_WIDTHS = [2.065, 1.755, 1.54, 1.385, 1.275, 1.205, 1.155, 1.135,
               1.135, 1.155, 1.205, 1.275, 1.385, 1.54, 1.755, 2.065]
UNIT = {
    "select_p": (0.84, 0.15, 1),
    "select_n": (0.42, 0.15, 1),
    "park": (0.42, 0.15, 1),
    "tail_length": 0.5,
    "switch_per_weight": 1.5,
    "core_length": 0.5,
}
BUFFER = {
    "sign_p": (0.84, 0.15, 1),
    "sign_n": (0.42, 0.15, 1),
    "pass": (4, 0.15, 2),
    "input_pair": (22, 0.25, 4),
    "tail": (40, 0.5, 8),
    "input_res": (2, 3.69),
    "degeneration": (2, 3.38),
    "load": (6, 3.89),
    "pole_input": (2, 2),
    "pole_output": (7.5, 7.5),
}
OUTPUT = {
    "neutral": (11.52, 0.15, 4),
    "sum_load": (4, 11.05),
    "pole_sum": None,
    "gain_pair": (46.5, 0.25, 12),
    "gain_tail": (60, 0.5, 12),
    "gain_load": (2, 8.005),
    "out_pair": (20, 0.25, 5),
    "out_tail": (40, 0.5, 8),
    "out_load": (2, 3.385),
    "couple": (12, 12),
    "return": (0.5, 3.56),
    "replica_load": (1, 8.06),
    "replica_tail": (10, 0.5, 4),
}

# units from left to right: unit k and unit 15-k sit at mirrored places, and units 0 to 7
# alternate sides from the centre outwards, so the units that a code switches stay central
UNIT_ORDER = [8, 6, 10, 4, 12, 2, 14, 0, 15, 1, 13, 3, 11, 5, 9, 7]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "met3_pin": (70, 16),
}

GRID = 0.005
TRACK_PITCH = 0.8
STUB_SPACING = 0.5
UNIT_PITCH = 6.0
SPINE_SPACING = 0.8


class NoRoom(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def spread(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - ((count - 1) * pitch + size) / 2
    start = snap(start)
    return [snap(start + i * pitch) for i in range(count)]


class Item:
    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.shapes = []
        self.terminals = []
        self.capacitor = False
        self.implant = None

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def terminal(self, net, direction, layer, x0, x1, y, prefer=0.5):
        self.terminals.append({"net": net, "dir": direction, "layer": layer,
                               "x0": x0, "x1": x1, "y": y, "prefer": prefer})


# devices

def mos(kind, width, length, fingers, drain, gate, source, rail, tie_up=False, margin=0.2):
    """fingers side by side with gates strapped above, drains up, sources down or to the row tap"""
    finger = snap(width / fingers)
    pitch = length + 0.33
    diff_width = 0.62 + fingers * length + (fingers - 1) * 0.33
    item = Item(snap(diff_width + 2 * margin), 0)
    x0, y0 = margin, 1.05
    y1 = y0 + finger
    strap0, strap1 = y1 + 0.7, y1 + 1.03
    item.height = strap1 + 0.05
    item.rect("diff", x0, y0, x0 + diff_width, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    item.implant = (implant, x0 - 0.125, y0 - 0.125, x0 + diff_width + 0.125, y1 + 0.125)

    # contacted stripes, even ones are sources
    gates = [x0 + 0.31 + i * pitch for i in range(fingers)]
    centres = [x0 + 0.145] + [g + length + 0.165 for g in gates]
    licons = spread(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    mcons = spread(licons[0], licons[-1] + 0.17, 0.17, 0.36)
    tied = source == drain
    for index, centre in enumerate(centres):
        for y in licons:
            item.rect("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        item.rect("li", centre - 0.085, licons[0] - 0.08, centre + 0.085, licons[-1] + 0.25)
        for y in mcons:
            item.rect("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
        low, high = mcons[0] - 0.06, mcons[-1] + 0.23
        if (index % 2 == 1 and not tied) or tie_up:
            high = y1 + 0.5
        elif source == rail:
            low = 0.055
        else:
            low = 0.6
        item.rect("met1", centre - 0.115, low, centre + 0.115, high)

    # gates and their strap
    for g in gates:
        item.rect("poly", g, y0 - 0.13, g + length, strap1)
    left, right = gates[0], gates[-1] + length
    if right - left < 0.33:
        middle = (left + right) / 2
        left, right = middle - 0.165, middle + 0.165
    item.rect("poly", left, strap0, right, strap1)
    contacts = spread(left + 0.08, right - 0.08, 0.17, 0.34)
    for x in contacts:
        item.rect("licon", x, strap0 + 0.08, x + 0.17, strap0 + 0.25)
    item.rect("npc", contacts[0] - 0.1, strap0 - 0.02, contacts[-1] + 0.27, strap1 + 0.02)
    item.rect("li", contacts[0] - 0.08, strap0, contacts[-1] + 0.25, strap1)
    for x in spread(contacts[0], contacts[-1] + 0.17, 0.17, 0.36):
        item.rect("mcon", x, strap0 + 0.08, x + 0.17, strap0 + 0.25)

    # terminal bars
    item.rect("met1", 0, strap0 + 0.015, item.width, strap1 - 0.015)
    item.terminal(gate, "up", "met1", 0, item.width, (strap0 + strap1) / 2, 0.3)
    if not tied or tie_up:
        item.rect("met1", 0, y1 + 0.2, item.width, y1 + 0.5)
        item.terminal(drain, "up", "met1", 0, item.width, y1 + 0.35, 0.7)
    if source != rail and not tie_up:
        item.rect("met1", 0, 0.6, item.width, 0.9)
        item.terminal(source, "down", "met1", 0, item.width, 0.75)
    return item


def resistor(width, length, top, bottom):
    """high-resistance poly with slotted contacts, length set by the resistor marker"""
    item = Item(snap(width + 1.0), 0)
    x0, x1 = 0.5, 0.5 + width
    body0 = 3.08
    body1 = body0 + length
    item.height = body1 + 3.08
    item.rect("poly", x0, 1.0, x1, body1 + 2.08)
    item.rect("polyres", x0, body0, x1, body1)
    side = max(0.2, snap((1.27 - width) / 2 + 0.005))
    item.rect("rpm", x0 - side, 0.8, x1 + side, body1 + 2.28)
    item.rect("npc", x0 - 0.095, 0.905, x1 + 0.095, body1 + 2.175)
    item.rect("psdm", x0 - side - 0.1, 0.4, x1 + side + 0.1, body1 + 2.38)
    slots = spread(x0 + 0.08, x1 - 0.08, 0.19, 0.71)
    columns = spread(x0 + 0.08, x1 - 0.08, 0.17, 0.36)
    for head, (slot0, slot1), direction, net in (
            (0, (1.08, body0), "down", bottom), (1, (body1, body1 + 2.0), "up", top)):
        for x in slots:
            item.rect("licon", x, slot0, x + 0.19, slot1)
        if head == 0:
            item.rect("li", x0, 1.0, x1, body0 + 0.08)
        else:
            item.rect("li", x0, body1 - 0.08, x1, body1 + 2.08)
        rows = spread(slot0 + 0.01, slot1 - 0.01, 0.17, 0.36)
        for x in columns:
            for y in rows:
                item.rect("mcon", x, y, x + 0.17, y + 0.17)
        item.rect("met1", x0 + 0.05, rows[0] - 0.06, x1 - 0.05, rows[-1] + 0.23)
        item.terminal(net, direction, "met1", x0 + 0.05, x1 - 0.05, (slot0 + slot1) / 2)
    return item


def capacitor(width, length, top, bottom, lead=None):
    """mim capacitor, top plate through via3 to met4, bottom plate out on met3

    with a lead side, both plates leave upwards: the bottom plate through a met3 tab on
    that side and the top plate beside it
    """
    item = Item(snap(width + 1.0), 0)
    item.capacitor = True
    x0, y0 = 0.5, 2.0
    item.height = y0 + length + (1.6 if lead else 1.0)
    item.rect("met3", x0 - 0.2, y0 - 0.2 if lead else 0.6, x0 + width + 0.2, y0 + length + 0.2)
    item.rect("capm", x0, y0, x0 + width, y0 + length)
    columns = spread(x0 + 0.4, x0 + width - 0.4, 0.2, 0.4)
    rows = spread(y0 + 0.4, y0 + length - 0.4, 0.2, 0.4)
    for x in columns:
        for y in rows:
            item.rect("via3", x, y, x + 0.2, y + 0.2)
    item.rect("met4", columns[0] - 0.2, rows[0] - 0.2, columns[-1] + 0.4, rows[-1] + 0.4)
    if not lead:
        item.terminal(top, "up", "met4", columns[0] - 0.2, columns[-1] + 0.4, rows[-1] + 0.2)
        item.terminal(bottom, "down", "met3", x0, x0 + width, 1.0)
        return item

    # tab and top plate lead kept a third of the plate apart
    tab = snap(width / 3)
    if lead == "right":
        tab0, tab1 = x0 + width - tab, x0 + width + 0.2
        top0, top1 = columns[0] - 0.2, x0 + width / 3
    else:
        tab0, tab1 = x0 - 0.2, x0 + tab
        top0, top1 = x0 + 2 * width / 3, columns[-1] + 0.4
    item.rect("met3", tab0, y0 + length, tab1, y0 + length + 1.4)
    item.terminal(top, "up", "met4", top0, top1, rows[-1] + 0.2)
    item.terminal(bottom, "up", "met3", tab0 + 0.2, tab1 - 0.2, y0 + length + 1.0)
    return item


# rows and channels

class Row:
    def __init__(self, tap="p", flip=False):
        self.tap = tap
        self.flip = flip
        self.items = []

    def place(self, item, x, mirror=False):
        self.items.append((item, snap(x), mirror))

    @property
    def height(self):
        return max([0.6] + [item.height for item, _, _ in self.items]) + 0.05


def turn(item, flip, y0, y1):
    """a flipped row turns its items upside down, keeping the band above the row tap"""
    return (item.height + 0.6 - y1, item.height + 0.6 - y0) if flip else (y0, y1)


def nets_of(item, x, mirror, flip=False):
    for terminal in item.terminals:
        if mirror:
            a, b = item.width - terminal["x1"], item.width - terminal["x0"]
            prefer = 1 - terminal["prefer"]
        else:
            a, b, prefer = terminal["x0"], terminal["x1"], terminal["prefer"]
        y, direction = terminal["y"], terminal["dir"]
        if flip:
            y, direction = item.height + 0.6 - y, {"up": "down", "down": "up"}[direction]
        yield dict(terminal, x0=x + a, x1=x + b, y=y, dir=direction, prefer=prefer, mirror=mirror)


def choose_stub(terminal, taken):
    low, high = terminal["x0"] + 0.2, terminal["x1"] - 0.2
    if high < low:
        low = high = (terminal["x0"] + terminal["x1"]) / 2
    start = low + (high - low) * terminal["prefer"]
    steps = int((high - low) / 0.05) + 2
    for step in range(2 * steps):
        offset = (step + 1) // 2 * 0.05 * (1 if step % 2 else -1) * (-1 if terminal["mirror"] else 1)
        x = snap(start + offset)
        if low - 1e-6 <= x <= high + 1e-6 and all(abs(x - other) >= STUB_SPACING for other in taken):
            return x
    raise NoRoom(f"no room for a stub of {terminal['net']} near x = {start:.2f}")


def build(rows, plan, name="interpolator"):
    columns, ports = plan["guard"], plan["ports"]
    library = gdstk.Library(name)
    cell = library.new_cell(name)

    def rect(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                 layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    # terminals by channel, channel c lying below row c
    stubs = [[] for _ in range(len(rows) + 1)]
    pending, obstacles = [], []
    left = min(columns) - 0.205
    right = max(columns) + 0.205
    for index, row in enumerate(rows):
        for item, x, mirror in row.items:
            if item.capacitor:
                obstacles.append((x - 0.6, x + item.width + 0.6, index, index + 1))
            for terminal in nets_of(item, x, mirror, row.flip):
                channel = index + 1 if terminal["dir"] == "up" else index
                pending.append(dict(terminal, row=index, channel=channel))

    # narrow bars such as resistor heads choose first
    for terminal in sorted(pending, key=lambda t: t["x1"] - t["x0"]):
        channel = terminal["channel"]
        taken = [s["x"] for s in stubs[channel] if s["layer"] != "met4"]
        if terminal["layer"] == "met4":
            taken = []
        stubs[channel].append(dict(terminal, x=choose_stub(terminal, taken)))

    # twisted pairs swap tracks at the axis, so keep spines clear of the crossover
    for channel in plan["twists"]:
        obstacles.append((plan["axis"] - 1.5, plan["axis"] + 1.5, channel, channel))

    # spines for nets that use several channels
    channels_of = {}
    for channel, group in enumerate(stubs):
        for stub in group:
            channels_of.setdefault(stub["net"], set()).add(channel)
    spans = {net: (min(c), max(c)) for net, c in channels_of.items() if len(c) > 1}
    partner = {i_side: q_side for q_side, i_side in plan["mirror"].items()}

    # mirrored spines get the same length, so that both nets of a pair see equal wiring
    for q_side, i_side in plan["mirror"].items():
        if q_side in spans and i_side in spans:
            both = spans[q_side] + spans[i_side]
            spans[q_side] = spans[i_side] = (min(both), max(both))
    reflect = lambda x: snap(2 * plan["axis"] - x)

    def free(net, x):
        low, high = spans[net]
        if x < left + 1 or x > right - 1:
            return False
        wide = lambda other: SPINE_SPACING * (2 if net in plan["wide"] or other in plan["wide"] else 1)
        clash = any(abs(x - sx) < wide(other) and not (h < low or l > high)
                    for other, (sx, l, h) in spines.items())
        blocked = any(a < x < b and not (h < low or l > high) for a, b, l, h in obstacles)
        cap_stub = any(abs(x - s["x"]) < SPINE_SPACING for c in range(low, high + 1)
                       for s in stubs[c] if s["layer"] == "met4" and s["net"] != net)
        return not (clash or blocked or cap_stub)

    # fixed spines first, then mirrored pairs, then the rest near their stubs
    spines = {}
    for net, x in plan["spines"].items():
        spines[net] = (x, *spans[net])
        if net in partner and partner[net] in spans:
            spines[partner[net]] = (reflect(x), *spans[partner[net]])
    order = sorted(spans, key=lambda n: (n not in partner, -(spans[n][1] - spans[n][0])))
    for net in order:
        if net in spines or net in plan["mirror"]:
            continue
        twin = partner.get(net) if partner.get(net) in spans else None
        xs = sorted(s["x"] for c in range(spans[net][0], spans[net][1] + 1)
                    for s in stubs[c] if s["net"] == net)
        start = xs[len(xs) // 2]
        for step in range(4000):
            x = snap(start + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            pair_free = twin is None or (free(twin, reflect(x)) and abs(reflect(x) - x) >= SPINE_SPACING)
            if free(net, x) and pair_free:
                spines[net] = (x, *spans[net])
                if twin:
                    spines[twin] = (reflect(x), *spans[twin])
                break
        else:
            raise RuntimeError(f"no room for the spine of {net}")

    # tracks in each channel
    tracks, counts, twists, jogs = [], [], {}, []
    for channel, group in enumerate(stubs):
        reach = {}
        for stub in group:
            reach.setdefault(stub["net"], []).append(stub["x"])
        for net, (x, low, high) in spines.items():
            if low <= channel <= high and net in reach:
                reach[net].append(x)
        for net, label_channel in ports.items():
            if label_channel == channel and net in reach:
                reach[net].append(min(reach[net]) - 2.0)

        # fixed tracks below and above, the rest by the left-edge rule in between
        below = plan["tracks"].get(channel, [])
        above = plan["tracks_above"].get(channel, [])
        assigned = {}

        def pin(number, net):
            if net.startswith("shield"):
                assigned[net] = (number, *plan["shield"])
            elif net in reach:
                xs = reach.pop(net)
                assigned[net] = (number, min(xs) - 0.25, max(xs) + 0.25)

        for number, net in enumerate(below):
            pin(number, net)
        held = {net: reach.pop(net) for net in above if net in reach}
        extent = lambda xs: (min(xs) - 0.25, max(max(xs) + 0.25, min(xs) + 0.6))
        lanes = [[(float("-inf"), float("inf"))] for _ in below]

        # mirrored pairs that share a lane hold only their own stretch of it
        for group in plan["lanes"].get(channel, []):
            lanes.append([])
            for net in group:
                if net in reach:
                    start, end = extent(reach.pop(net))
                    assigned[net] = (len(lanes) - 1, start, end)
                    lanes[-1].append((start, end))
        order = sorted((*extent(xs), net) for net, xs in reach.items())
        for start, end, net in order:
            for number, taken in enumerate(lanes):
                if all(start > last + 0.4 or end < first - 0.4 for first, last in taken):
                    taken.append((start, end))
                    break
            else:
                number = len(lanes)
                lanes.append([(start, end)])
            assigned[net] = (number, start, end)
        reach.update(held)
        for offset, net in enumerate(above):
            pin(len(lanes) + offset, net)
        tracks.append(assigned)
        counts.append(max([len(lanes) + len(above)] + [t[0] + 1 for t in assigned.values()]))

        # a pair swaps tracks at the axis through the gap track between them, so that both
        # see the same stubs and neighbours
        stack = below + [None] * (len(lanes) - len(below)) + above
        for a, b in plan["twists"].get(channel, []):
            ia, ib = stack.index(a), stack.index(b)
            middle = (ia + ib) // 2
            x0, x1, x3 = (snap(plan["axis"] + offset) for offset in (-0.8, 0, 0.8))
            twists[channel, a] = [(ia, assigned[a][1], x1), (ib, x1, assigned[a][2])]
            twists[channel, b] = [(ib, assigned[b][1], x0), (middle, x0, x3), (ia, x3, assigned[b][2])]
            jogs.extend([(channel, x0, middle, ib), (channel, x1, ia, ib), (channel, x3, ia, middle)])

    # vertical positions
    row_y, channel_y = [], [0.0]
    y = 0.0
    for index, row in enumerate(rows):
        if index > 0:
            channel_y.append(y)
            y += max(1.4, 0.6 + TRACK_PITCH * counts[index])
        row_y.append(y)
        y += row.height
    channel_y.append(y)
    top = y + max(1.4, 0.6 + TRACK_PITCH * counts[-1]) if counts[-1] else y

    def level(channel, number):
        return channel_y[channel] + 0.5 + TRACK_PITCH * number

    def track_y(channel, net, x=None):
        for number, start, end in twists.get((channel, net), []):
            if start - 1e-6 <= x <= end + 1e-6:
                return level(channel, number)
        return level(channel, tracks[channel][net][0])

    # devices
    for index, row in enumerate(rows):
        base = row_y[index]
        for item, x, mirror in row.items:
            for layer, a, b, c, d in item.shapes:
                if mirror:
                    a, c = item.width - c, item.width - a
                b, d = turn(item, row.flip, b, d)
                rect(layer, x + a, base + b, x + c, base + d)

    # implants, with the narrow gaps between neighbours filled
    for index, row in enumerate(rows):
        base = row_y[index]
        implants = []
        for item, x, mirror in row.items:
            if item.implant:
                layer, a, b, c, d = item.implant
                if mirror:
                    a, c = item.width - c, item.width - a
                b, d = turn(item, row.flip, b, d)
                implants.append((layer, x + a, base + b, x + c, base + d))
        implants.sort(key=lambda r: (r[0], r[1]))
        for shape, after in zip(implants, implants[1:] + [None]):
            rect(*shape)
            if after and after[0] == shape[0] and after[1] - shape[3] < 0.38:
                rect(shape[0], shape[3], max(shape[2], after[2]), after[1], min(shape[4], after[4]))

    # row taps and wells
    for index, row in enumerate(rows):
        base = row_y[index]
        if row.tap == "p":
            tap_strip(rect, left, right, base, "p", columns + [x for x, _ in plan["inner"]])
        elif row.tap == "n":
            for start, end in row.wells:
                rect("nwell", start, base - 0.2, end, base + row.height - 0.05)
                tap_strip(rect, start + 0.2, end - 0.2, base, "n")
    for x in columns:
        tap_column(rect, x, row_y[0], row_y[-1] + 0.41)
    for x, first in plan["inner"]:
        tap_column(rect, x, row_y[first], row_y[-1] + 0.41)

    # stubs, tracks and spines
    for channel, group in enumerate(stubs):
        for stub in group:
            x = stub["x"]
            bar = row_y[stub["row"]] + stub["y"]
            target = track_y(channel, stub["net"], x)
            if stub["layer"] == "met4":
                rect("met4", x - 0.2, bar, x + 0.2, target + 0.2)
                rect("via3", x - 0.1, target - 0.1, x + 0.1, target + 0.1)
                continue
            if stub["layer"] == "met1":
                rect("via1", x - 0.075, bar - 0.075, x + 0.075, bar + 0.075)
            else:
                rect("via2", x - 0.1, bar - 0.1, x + 0.1, bar + 0.1)
            low, high = sorted((bar, target))
            rect("met2", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
            rect("via2", x - 0.1, target - 0.1, x + 0.1, target + 0.1)
        for net, (number, start, end) in tracks[channel].items():
            if (channel, net) in twists:
                for number, start, end in twists[channel, net]:
                    y = level(channel, number)
                    rect("met3", start - 0.2, y - 0.2, end + 0.2, y + 0.2)
                continue
            y = track_y(channel, net)
            if net.startswith("shield"):
                for x in (start, end):
                    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                    rect("met2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
                    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                start, end = start - 0.2, end + 0.2
            rect("met3", start, y - 0.2, end, y + 0.2)
    for channel, x, low, high in jogs:
        rect("met4", x - 0.2, level(channel, low) - 0.2, x + 0.2, level(channel, high) + 0.2)
        for number in (low, high):
            rect("via3", x - 0.1, level(channel, number) - 0.1, x + 0.1, level(channel, number) + 0.1)
    for net, (x, low, high) in spines.items():
        ys = [track_y(c, net, x) for c in range(low, high + 1) if net in tracks[c]]
        twin = plan["mirror"].get(net) or partner.get(net)
        extent = ys + [track_y(c, twin, reflect(x)) for c in range(low, high + 1)
                      if twin in spines and twin in tracks[c]]
        rect("met4", x - 0.2, min(extent) - 0.2, x + 0.2, max(extent) + 0.2)
        for y in ys:
            rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # port labels on met3
    for net, channel in ports.items():
        number, start, end = tracks[channel][net]
        y = track_y(channel, net)
        rect("met3_pin", start, y - 0.2, start + 1.0, y + 0.2)
        cell.add(gdstk.Label(net, (snap(start + 0.5), snap(y)), layer=70, texttype=16))
        cell.add(gdstk.Label(net, (snap(start + 0.5), snap(y)), layer=70, texttype=5))
    return library, (left - 0.5, 0, right + 0.5, top)


def tap_strip(rect, x0, x1, base, kind, columns=()):
    clear = lambda x: all(abs(x + 0.085 - column) > 0.6 for column in columns)
    rect("tap", x0, base, x1, base + 0.41)
    for x in filter(clear, spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34)):
        rect("licon", x, base + 0.12, x + 0.17, base + 0.29)
    rect("li", x0 + 0.04, base + 0.04, x1 - 0.04, base + 0.37)
    for x in filter(clear, spread(x0 + 0.12, x1 - 0.12, 0.17, 0.36)):
        rect("mcon", x, base + 0.12, x + 0.17, base + 0.29)
    rect("met1", x0 + 0.06, base + 0.055, x1 - 0.06, base + 0.355)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, base - 0.125, x1 + 0.125, base + 0.535)


def tap_column(rect, x, y0, y1):
    rect("tap", x - 0.205, y0, x + 0.205, y1)
    for y in spread(y0 + 0.12, y1 - 0.12, 0.17, 0.34):
        rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
    rect("li", x - 0.165, y0 + 0.04, x + 0.165, y1 - 0.04)
    for y in spread(y0 + 0.12, y1 - 0.12, 0.17, 0.36):
        rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    rect("met1", x - 0.15, y0 + 0.055, x + 0.15, y1 - 0.055)
    rect("psdm", x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)


# the cell

def place_in_row(row, items, start, gap=0.3, mirror=False):
    x = start
    for item in items:
        row.place(item, x, mirror)
        x += item.width + gap
    return x - gap


def centred(row, items, centre, gap=0.3):
    """items about the axis, those right of it mirrored, so that p and n sides match"""
    x = centre - (sum(item.width for item in items) + gap * (len(items) - 1)) / 2
    for item in items:
        row.place(item, x, x + item.width / 2 > centre)
        x += item.width + gap


def unit_items(weight, tail_width, core, select, nets):
    """one steering unit as six rows of devices, bottom row first"""
    i_p, i_n, q_p, q_n = nets["i_p"], nets["i_n"], nets["q_p"], nets["q_n"]
    sum_p, sum_n, select_b, tail = nets["sum_p"], nets["sum_n"], nets["select_b"], nets["tail"]
    source_i, source_q = nets["source_i"], nets["source_q"]
    vdd, vss, tail_bias = nets["vdd"], nets["vss"], nets["tail_bias"]
    w, l, f = UNIT["select_p"]
    select_p = mos("p", w, l, f, select_b, select, vdd, vdd)
    w, l, f = UNIT["select_n"]
    select_n = mos("n", w, l, f, select_b, select, vss, vss)

    # park pfets share the inverter's well row, one on each side of it, so that both common
    # sources take the same route up to the switch row
    parks = [mos("p", *UNIT["park"], source_i, select_b, vdd, vdd),
             mos("p", *UNIT["park"], source_q, select, vdd, vdd)]
    tail_device = mos("n", tail_width, UNIT["tail_length"], 1, tail, tail_bias, vss, vss, margin=0.6)
    switch = UNIT["switch_per_weight"] * weight
    switches = [mos("n", switch, 0.15, 1, source_i, select_b, tail, vss),
                mos("n", switch, 0.15, 1, source_q, select, tail, vss)]

    # core pairs with the summing nets on the source bar; the i row is drawn upside down, so
    # that both rows face one short summing channel
    length = UNIT["core_length"]
    cores_i = [mos("n", core, length, 1, source_i, i_p, sum_n, vss),
               mos("n", core, length, 1, source_i, i_n, sum_p, vss)]
    cores_q = [mos("n", core, length, 1, source_q, q_p, sum_n, vss),
               mos("n", core, length, 1, source_q, q_n, sum_p, vss)]
    return [[parks[0], select_p, parks[1]], [select_n], [tail_device], switches, cores_i, cores_q]


def buffer_items(suffix):
    """the i or q buffer by rows, with its nets named after the top cell"""
    clock_p, clock_n = {"i": ("clock_0", "clock_180"), "q": ("clock_90", "clock_270")}[suffix]
    sign = "sign_" + suffix
    out_p, out_n = suffix + "_p", suffix + "_n"
    local = lambda net: f"buffer_{suffix}_{net}"
    sign_b, in_p, in_n = local("sign_b"), local("in_p"), local("in_n")
    gate_p, gate_n = local("gate_p"), local("gate_n")
    source_p, source_n = local("source_p"), local("source_n")
    w, l, f = BUFFER["pass"]
    pfets = [mos("p", *BUFFER["sign_p"], sign_b, sign, "vdd", "vdd"),
             mos("p", w, l, f, clock_p, sign, in_p, "vdd"),
             mos("p", w, l, f, clock_n, sign_b, in_p, "vdd"),
             mos("p", w, l, f, clock_n, sign, in_n, "vdd"),
             mos("p", w, l, f, clock_p, sign_b, in_n, "vdd")]
    inverter = [mos("n", *BUFFER["sign_n"], sign_b, sign, "vss", "vss")]
    tails = [mos("n", *BUFFER["tail"], source_p, "tail_bias", "vss", "vss"),
             mos("n", *BUFFER["tail"], source_n, "tail_bias", "vss", "vss")]
    pair = [mos("n", *BUFFER["input_pair"], out_n, gate_p, source_p, "vss"),
            mos("n", *BUFFER["input_pair"], out_p, gate_n, source_n, "vss")]
    resistors = [resistor(*BUFFER["load"], "vdd", out_p),
                 resistor(*BUFFER["input_res"], in_p, gate_p),
                 resistor(*BUFFER["degeneration"], source_p, source_n),
                 resistor(*BUFFER["input_res"], in_n, gate_n),
                 resistor(*BUFFER["load"], "vdd", out_n)]
    capacitors = [capacitor(*BUFFER["pole_input"], gate_p, gate_n),
                  capacitor(*BUFFER["pole_output"], out_p, out_n)]
    return {"buffer_pfet": pfets, "buffer_small": inverter, "stage_tail": tails, "stage": pair,
            "res": resistors, "cap": capacitors}


def output_items():
    # each side keeps its gain drain, coupling and output gate together. The met3 bottom
    # plate, with about 2 fF more to substrate, takes the low-impedance gain node.
    couple = lambda gain, coupled, lead: capacitor(*OUTPUT["couple"], coupled, gain, lead)
    stage = [couple("gain_p", "coupled_p", "left"),
             mos("n", *OUTPUT["out_pair"], "out_n", "coupled_p", "out_tail", "vss"),
             mos("n", *OUTPUT["gain_pair"], "gain_p", "sum_n", "gain_tail", "vss"),
             mos("n", *OUTPUT["gain_pair"], "gain_n", "sum_p", "gain_tail", "vss"),
             mos("n", *OUTPUT["out_pair"], "out_p", "coupled_n", "out_tail", "vss"),
             couple("gain_n", "coupled_n", "left")]

    # tails in halves, placed symmetrically about the axis
    half = lambda size, net: mos("n", size[0] / 2, size[1], size[2] // 2, net, "tail_bias", "vss", "vss")
    tails = [half(OUTPUT["out_tail"], "out_tail"), half(OUTPUT["gain_tail"], "gain_tail"),
             half(OUTPUT["gain_tail"], "gain_tail"), half(OUTPUT["out_tail"], "out_tail")]

    # summing loads in two parallel halves each, interdigitated about the centre, with the
    # return resistors next to the coupling leads
    width, length = OUTPUT["sum_load"]
    half = lambda net: resistor(width / 2, length, "vdd", net)
    loads = [resistor(*OUTPUT["gain_load"], "vss", "vss"),
             resistor(*OUTPUT["out_load"], "vdd", "out_n"),
             resistor(*OUTPUT["return"], "output_bias", "coupled_p"),
             resistor(*OUTPUT["gain_load"], "vdd", "gain_p"),
             half("sum_p"), half("sum_n"), half("sum_n"), half("sum_p"),
             resistor(*OUTPUT["gain_load"], "vdd", "gain_n"),
             resistor(*OUTPUT["return"], "output_bias", "coupled_n"),
             resistor(*OUTPUT["out_load"], "vdd", "out_p"),
             resistor(*OUTPUT["gain_load"], "vss", "vss")]
    capacitors = [capacitor(*OUTPUT["pole_sum"], "sum_p", "sum_n")] if OUTPUT["pole_sum"] else []

    # common-mode replica for the output gates
    replica = [resistor(*OUTPUT["replica_load"], "output_bias", "vdd"),
               mos("n", *OUTPUT["replica_tail"], "output_bias", "tail_bias", "vss", "vss")]
    return stage, tails, loads, capacitors, replica


def neutralisation(gate):
    width, length, fingers = OUTPUT["neutral"]
    drain = "sum_p" if gate.endswith("_p") else "sum_n"
    return [mos("n", width, length, fingers, drain, gate, drain, "vss")]


def dummy_unit():
    nets = {net: "vss" for net in ("i_p", "i_n", "q_p", "q_n", "sum_p", "sum_n", "select_b",
                                   "tail", "source_i", "source_q", "tail_bias", "vss")}
    nets["vdd"] = "vdd"
    items = unit_items(WEIGHTS[7], TAIL_WIDTHS[7], CORE_WIDTHS[7], "vss", nets)

    # the dummy pfets need every terminal on vdd to count as shorted, and the upside-down core
    # row has no tap under its sources, so its dummies tie up to the gate side
    shorted = lambda size: mos("p", *size, "vdd", "vdd", "vdd", "vdd")
    items[0] = [shorted(UNIT["park"]), shorted(UNIT["select_p"]), shorted(UNIT["park"])]
    items[4] = [mos("n", CORE_WIDTHS[7], UNIT["core_length"], 1, "vss", "vss", "vss", None, True)] * 2
    return items


def interpolator(least_pitch):
    # the buffers sit in the upper rows, so that their own nets stay short
    names = ["pfet", "small", "tail", "switch", "core_i", "core_q", "stage_tail", "stage", "res",
             "buffer_pfet", "buffer_small", "cap"]
    rows = {name: Row("n" if name.endswith("pfet") else "p", name == "core_i") for name in names}

    # unit array: neutralisation, dummy, 16 units, dummy, neutralisation; the right half is
    # mirrored so that the summing nets see equal wiring
    columns = [[[], [], [], [], neutralisation("i_p"), neutralisation("q_n")], dummy_unit()]
    for unit in UNIT_ORDER:
        nets = {"i_p": "i_p", "i_n": "i_n", "q_p": "q_p", "q_n": "q_n", "sum_p": "sum_p",
                "sum_n": "sum_n", "vdd": "vdd", "vss": "vss", "tail_bias": "tail_bias"}
        for local in ("select_b", "tail", "source_i", "source_q"):
            nets[local] = f"unit{unit}_{local}"
        columns.append(unit_items(WEIGHTS[unit], TAIL_WIDTHS[unit], CORE_WIDTHS[unit], f"unit_{unit}", nets))
    columns += [dummy_unit(), [[], [], [], [], neutralisation("i_n"), neutralisation("q_p")]]
    pitch = max([least_pitch] + [sum(i.width for i in group) + 0.45 * len(group) + 0.6
                                for items in columns for group in items if group])

    stage, stage_tails, loads, pole_sum, replica = output_items()
    buffer_i, buffer_q = buffer_items("i"), buffer_items("q")
    gaps = {"res": 1.0, "cap": 1.0}
    buffer_width = max(sum(i.width for i in group) + gaps.get(name, 0.3) * (len(group) - 1)
                       for name, group in buffer_i.items() if group)

    # the buffers sit over the ends of the unit array, the output stage over its centre
    pad = 1.2
    array_start = pad
    array_width = len(columns) * pitch
    guard = [0.0, array_start + array_width + pad]
    centre = array_start + array_width / 2
    buffer_i_start = array_start + 0.5
    buffer_q_start = array_start + array_width - 0.5 - buffer_width

    for index, name in enumerate(names[:6]):
        for position, items in enumerate(columns):
            group = items[index]
            if not group:
                continue
            # switches packed in the middle and core pairs at the edges, so that their stubs
            # do not meet in the channel between them
            gap = (pitch - 0.6 - sum(i.width for i in group)) / len(group)
            if name == "switch":
                gap = 0.45
            elif name.startswith("core") and len(group) > 1:
                gap = pitch - 0.6 - sum(i.width for i in group)
            width = sum(i.width for i in group) + gap * (len(group) - 1)
            flip = position >= len(columns) / 2
            place_in_row(rows[name], group[::-1] if flip else group,
                         array_start + position * pitch + (pitch - width) / 2, gap, flip)
    for name, group in buffer_i.items():
        place_in_row(rows[name], group, buffer_i_start, gaps.get(name, 0.3))
    for name, group in buffer_q.items():
        x = buffer_q_start + buffer_width
        for item in group:
            x -= item.width
            rows[name].place(item, x, mirror=True)
            x -= gaps.get(name, 0.3)
    centred(rows["stage"], stage[:3] + pole_sum + stage[3:], centre, 1.0)
    centred(rows["stage_tail"], stage_tails, centre)
    centred(rows["res"], loads, centre, 1.0)
    reach = (sum(item.width for item in loads) + 1.0 * (len(loads) - 1)) / 2
    rows["res"].place(replica[0], centre - reach - 1.0 - replica[0].width)
    rows["res"].place(replica[1], centre + reach + 1.0)

    # wells and their contacts
    rows["pfet"].wells = [(guard[0] + 0.8, guard[1] - 0.8)]
    rows["buffer_pfet"].wells = [(buffer_i_start - 0.3, buffer_i_start + buffer_width + 0.3),
                                 (buffer_q_start - 0.3, buffer_q_start + buffer_width + 0.3)]
    for row in (rows["pfet"], rows["buffer_pfet"]):
        for start, end in row.wells:
            for x in (start + 0.3, end - 1.3):
                contact = Item(1.0, 0.41)
                contact.terminal("vdd", "down", "met1", 0, 1.0, 0.205)
                row.place(contact, x)
    bottom, top = Row("p"), Row("p")
    contact = Item(1.0, 0.41)
    contact.terminal("vss", "up", "met1", 0, 1.0, 0.205)
    bottom.place(contact, guard[0] + 0.6)
    ordered = [bottom] + [rows[name] for name in names] + [top]

    # fixed tracks for the clock and summing pairs, which cross over at the axis
    below_i, summing, above_q = (ordered.index(rows[name]) + offset
                                 for name, offset in (("core_i", 0), ("core_q", 0), ("core_q", 1)))
    tracks = {summing: ["sum_p", "gap_sum", "gap_sum_2", "sum_n"],
              above_q: ["q_n", "gap_q", "gap_q_2", "q_p", "shield_q"]}
    tracks_above = {below_i: ["shield_i", "i_p", "gap_i", "gap_i_2", "i_n"]}
    twists = {below_i: [("i_p", "i_n")], summing: [("sum_p", "sum_n")], above_q: [("q_n", "q_p")]}

    # the coupled, gain and output pairs each share one lane above the stage row, coupled
    # lowest and never beside the opposite output, so that both sides see the same wiring
    lanes = {ordered.index(rows["res"]): [("coupled_p", "coupled_n"), ("gain_p", "gain_n"),
                                          ("out_n", "out_p")]}
    edge = buffer_i_start + buffer_width
    spines = {"i_p": edge - 0.8, "i_n": edge + 0.8, "sum_p": centre - 2.8}
    mirror = {"sum_n": "sum_p", "gain_n": "gain_p", "out_p": "out_n", "coupled_n": "coupled_p",
              "q_p": "i_p", "q_n": "i_n",
              "clock_90": "clock_0", "clock_270": "clock_180", "sign_q": "sign_i"}
    for net in ("sign_b", "in_p", "in_n", "gate_p", "gate_n", "source_p", "source_n"):
        mirror[f"buffer_q_{net}"] = f"buffer_i_{net}"

    # each port is labelled in the lowest channel that carries it
    ports = {}
    for net in (["clock_0", "clock_90", "clock_180", "clock_270", "sign_i", "sign_q"]
                + [f"unit_{k}" for k in range(16)] + ["tail_bias", "out_p", "out_n", "vdd", "vss"]):
        channels = [index + 1 if terminal["dir"] == "up" else index
                    for index, row in enumerate(ordered) for item, _, _ in row.items
                    for terminal in item.terminals if terminal["net"] == net]
        if not channels:
            raise RuntimeError(f"port {net} reaches no device")
        ports[net] = min(channels)
    wide = {"i_p", "i_n", "q_p", "q_n", "sum_p", "sum_n", "gain_p", "gain_n", "out_p", "out_n"}
    wide |= {net for net in mirror if net.startswith("buffer")} | set(mirror.values())
    plan = {"guard": guard, "ports": ports, "tracks": tracks, "tracks_above": tracks_above,
            "twists": twists, "spines": spines, "lanes": lanes,
            "mirror": mirror, "wide": wide,
            "axis": centre, "shield": (guard[0], guard[1])}

    # each buffer gets its own ring from the row taps and one more column
    first = ordered.index(rows["stage_tail"])
    plan["inner"] = [(buffer_i_start + buffer_width + 1.5, first), (buffer_q_start - 1.5, first)]
    return ordered, plan


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/interpolator.gds"

    # widen the unit pitch until every stub finds room
    for step in range(8):
        try:
            library, box = build(*interpolator(UNIT_PITCH + 0.5 * step))
            break
        except NoRoom as problem:
            print(f"{problem}, widening the unit pitch", file=sys.stderr)
    else:
        raise SystemExit("no unit pitch leaves room for every stub")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    width, height = box[2] - box[0], box[3] - box[1]
    print(f"interpolator: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
