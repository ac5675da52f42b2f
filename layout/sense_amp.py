import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5),
}

LOCAL = {"set_stack", "reset_stack"}

AXIS = 30.0
WIDTH = 60.0

# passive field
RES_BOTTOM = 1.0
RES_HEIGHT = 29.645
BIAS_SEGMENTS = 44
HOLD_LEG = 12.55
RES_PITCH = 0.6
RES_WIDTH = 0.35
HEAD = 2.16
HEAD_CONTACT = 2.0   # one long poly contact across each resistor head
LICON = 0.17         # the kit's square contact
NPC_ENCLOSURE = 0.1  # the kit's least enclosure of a poly contact by npc, on every side

# transistor rows
NMOS_Y = 35.6
TRACK_PITCH = 0.6
TRACK_START = 3.9

# a pmos strip on a well of its own keeps this much diffusion-to-diffusion space from
# its neighbours: the wells' enclosure of the diffusion on both sides and their spacing
WELL_ENCLOSURE = 0.3
WELL_SPACING = 1.27
WELL_GAP = 2 * WELL_ENCLOSURE + WELL_SPACING

# ground shields around the inputs and on both sides of each drain and latch node, so that the two nets
# of a pair see the same neighbours and the latch does not regenerate against its own coupling
TRACK_ORDER = ["vss", "inp", "inn", "vss", "drain_p", "vss", "drain_n", "vss", "latch_p", "vss", "latch_n", "vss",
               "tail", "clock", "clock_b", "clk", "decision", "rail_ok", "decision_b", "dout_b", "dout"]


def dbu(value):
    return int(round(value / 0.005)) * 5


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(shape)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def mcon(self, x, y):
        self.centred("mcon", x, y, 0.17, 0.17)
        self.centred("li", x, y, 0.23, 0.33)
        self.centred("met1", x, y, 0.32, 0.32)

    def via1(self, x, y, pad=True):
        self.centred("via", x, y, 0.15, 0.15)
        self.centred("met1", x, y, 0.32, 0.32)
        if pad:
            self.centred("met2", x, y, 0.38, 0.38)

    def via2(self, x, y, pad=True):
        self.centred("via2", x, y, 0.2, 0.2)
        if pad:
            self.centred("met2", x, y, 0.38, 0.38)
        self.centred("met3", x, y, 0.4, 0.7)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.2, 0.2)
        self.centred("met3", x, y, 0.4, 0.7)
        self.centred("met4", x, y, 0.4, 0.7)

    def stack(self, x, y, top):
        # li up to the named metal at one point
        order = ["met1", "met2", "met3", "met4"]
        self.mcon(x, y)
        steps = [self.via1, self.via2, self.via3]
        for step in steps[:order.index(top)]:
            step(x, y)


# nmos rows have their gate heads above the diffusion, pmos rows below, both facing the track channel
class Row:
    def __init__(self, canvas, kind, y0):
        self.canvas = canvas
        self.kind = kind
        self.y0 = y0
        self.terminals = []
        self.lvt_spans = []
        self.std_spans = []
        self.spans = []
        self.islands = []
        self.well = None
        self.rail = "vss" if kind == "n" else "vrail"
        self.reach = 0.475 if kind == "n" else 0.72
        self.height = 3.0

    def strip_width(self, items):
        width = 0.0
        for index, item in enumerate(items):
            if isinstance(item, tuple):
                width += item[1]
            else:
                width += self.region(items, index)
        return width

    def region(self, items, index):
        neighbours = [items[j][1] for j in (index - 1, index + 1) if 0 <= j < len(items)]
        if items[index] is None:
            length = min(neighbours)
            return max(0.6 - length, 0.58 - length, 0.25)
        return max(0.4, 2 * self.reach - min(neighbours))

    def strip(self, x0, width, items, lvt=False, well=None):
        canvas = self.canvas
        y0 = self.y0
        x = x0
        total = self.strip_width(items)
        self.well = well
        canvas.box("diff", x0, y0, x0 + total, y0 + width)
        heads = []
        for index, item in enumerate(items):
            if isinstance(item, tuple):
                net, length = item
                self.gate(x, length, width, net)
                heads.append(x + length / 2)
                x += length
                continue
            span = self.region(items, index)
            if item is not None:
                self.contact(x + span / 2, width, item)
            x += span
        head_y = self.head_y(width)
        npc_half = LICON / 2 + NPC_ENCLOSURE
        canvas.box("npc", heads[0] - 0.285, head_y - npc_half, heads[-1] + 0.285, head_y + npc_half)
        (self.lvt_spans if lvt else self.std_spans).append((x0, x0 + total, width))
        self.spans.append((x0, x0 + total, width))
        if well is not None:
            self.islands.append((x0, x0 + total, well))
        self.well = None
        return total

    def head_y(self, width):
        if self.kind == "n":
            return self.y0 + width + 0.32
        return self.y0 - 0.32

    def gate(self, x, length, width, net):
        canvas = self.canvas
        y0 = self.y0
        head_y = self.head_y(width)
        head = max(length, 0.37)
        centre = x + length / 2
        if self.kind == "n":
            canvas.box("poly", x, y0 - 0.13, x + length, head_y)
        else:
            canvas.box("poly", x, head_y, x + length, y0 + width + 0.13)
        canvas.centred("poly", centre, head_y, head, 0.37)
        canvas.centred("licon", centre, head_y, LICON, LICON)
        canvas.centred("li", centre, head_y, 0.33, 0.33)
        canvas.mcon(centre, head_y)
        self.terminals.append((net, centre, head_y))

    def contact(self, x, width, net):
        canvas = self.canvas
        y0 = self.y0
        count = int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        first = y0 + width / 2 - (count - 1) * 0.34 / 2
        ys = [first + 0.34 * k for k in range(count)]
        for y in ys:
            canvas.centred("licon", x, y, LICON, LICON)
        bottom, top = ys[0] - 0.165, ys[-1] + 0.165
        if net == self.rail:
            if self.kind == "n":
                bottom = y0 - 0.9
            else:
                top = y0 + self.height + 0.9
            canvas.box("li", x - 0.115, bottom, x + 0.115, top)
            return

        # the net of a well of its own reaches that well's tap too
        if net == self.well:
            canvas.box("li", x - 0.115, bottom, x + 0.115, y0 + self.height + 0.9)
        canvas.box("li", x - 0.115, bottom, x + 0.115, top)
        if net in LOCAL:
            return
        pad = ys[-1] if self.kind == "n" else ys[0]
        canvas.mcon(x, pad)
        self.terminals.append((net, x, pad))

    def implants(self):
        canvas = self.canvas
        y0 = self.y0
        left = min(span[0] for span in self.spans) - 0.6
        right = max(span[1] for span in self.spans) + 0.6
        if self.kind == "n":
            canvas.box("nsdm", left, y0 - 0.3, right, y0 + self.height + 0.3)
            return
        low, high = y0 - 0.75, y0 + self.height + 1.35
        edge = left - 0.3
        for start, end, _ in sorted(self.islands):
            canvas.box("nwell", edge, low, start - WELL_ENCLOSURE - WELL_SPACING, high)
            canvas.box("nwell", start - WELL_ENCLOSURE, low, end + WELL_ENCLOSURE, high)
            edge = end + WELL_ENCLOSURE + WELL_SPACING
        canvas.box("nwell", edge, low, right + 0.3, high)
        canvas.box("psdm", left, y0 - 0.3, right, y0 + self.height + 0.35)
        if self.lvt_spans:
            canvas.box("lvtn", min(s[0] for s in self.lvt_spans) - 0.45, y0 - 0.65,
                       max(s[1] for s in self.lvt_spans) + 0.45, y0 + self.height + 0.3)

    def rail_strip(self, left, right):
        canvas = self.canvas
        if self.kind == "n":
            low, high, implant = self.y0 - 0.95, self.y0 - 0.55, ("psdm", self.y0 - 1.2, self.y0 - 0.3)
        else:
            top = self.y0 + self.height
            low, high, implant = top + 0.6, top + 1.0, ("nsdm", top + 0.35, top + 1.25)
        canvas.box(implant[0], left - 0.15, implant[1], right + 0.15, implant[2])
        canvas.box("met1", left - 0.1, low - 0.05, right + 0.1, high + 0.05)

        # the rail's tap stops short of each well of its own, which gets a tap
        # without contacts to the rail's metal above it
        segments = []
        edge = left
        for start, end, _ in sorted(self.islands):
            segments.append((edge, start - WELL_ENCLOSURE - WELL_SPACING - 0.3, True))
            segments.append((start, end, False))
            edge = end + WELL_ENCLOSURE + WELL_SPACING + 0.3
        segments.append((edge, right, True))
        for start, end, rail in segments:
            canvas.box("tap", start, low, end, high)
            canvas.box("li", start, low, end, high)
            x = start + 0.3
            while x < end - 0.3 + 1e-6:
                canvas.centred("licon", x, (low + high) / 2, LICON, LICON)
                if rail:
                    canvas.centred("mcon", x, (low + high) / 2, 0.17, 0.17)
                x += 0.5
        return (low + high) / 2


def place(row, groups):
    left, core, right = groups
    gap_std = 1.0
    gap_type = 1.4

    def width_of(group):
        return row.strip_width(group[1])

    def well(group):
        return group[3] if len(group) > 3 else None

    def gap(first, second):
        if well(first) != well(second):
            return WELL_GAP
        return gap_type if first[2] != second[2] else gap_std

    def run(group_list, start):
        x = start
        previous = None
        for group in group_list:
            if previous is not None:
                x += gap(previous, group)
            x += row.strip(x, group[0], group[1], lvt=group[2], well=well(group))
            previous = group
        return x

    def measure(group_list):
        total = 0.0
        previous = None
        for group in group_list:
            if previous is not None:
                total += gap(previous, group)
            total += width_of(group)
            previous = group
        return total

    core_start = AXIS - measure(core) / 2
    run(core, core_start)
    left_width = measure(left)
    run(left, core_start - gap(left[-1], core[0]) - left_width)
    run(right, core_start + measure(core) + gap(core[-1], right[0]))


def mirrored(items, swap):
    result = []
    for item in reversed(items):
        if isinstance(item, tuple):
            result.append((swap.get(item[0], item[0]), item[1]))
        else:
            result.append(swap.get(item, item))
    return result


SWAP = {"set_stack": "reset_stack", "latch_n": "latch_p", "latch_p": "latch_n", "drain_p": "drain_n", "drain_n": "drain_p",
        "decision": "decision_b", "decision_b": "decision", "hold_p": "hold_n", "hold_n": "hold_p",
        "inp": "inn", "inn": "inp"}


def transistors(canvas):
    nmos = Row(canvas, "n", NMOS_Y)
    pmos_y = NMOS_Y + TRACK_START + (len(TRACK_ORDER) - 1) * TRACK_PITCH + 0.9
    pmos = Row(canvas, "p", pmos_y)

    # nmos row
    # the stack node is contacted only to keep the latch input's stub away from the decision's
    set_n = [["decision", ("decision_b", 0.15), "set_stack", ("latch_n", 0.15), "vss"], 2.0]
    latch_n = [["latch_n", ("latch_p", 0.3), "drain_p"], 3.0]
    tail = [["vss", ("clock", 0.15), "tail"], 3.0]
    # input pair as abba in fingers of 3 um, dummies at the ends tied off to the tail
    pair = ["tail", ("tail", 0.25), "tail", ("inp", 0.25), "drain_p", ("inp", 0.25), "tail",
            ("inn", 0.25), "drain_n", ("inn", 0.25), "tail", ("inn", 0.25), "drain_n", ("inn", 0.25), "tail",
            ("inp", 0.25), "drain_p", ("inp", 0.25), "tail", ("tail", 0.25), "tail"]
    core = [(set_n[1], set_n[0], False), (latch_n[1], latch_n[0], False), (tail[1], tail[0], False),
            (3.0, pair, False),
            (tail[1], mirrored(tail[0], SWAP), False), (latch_n[1], mirrored(latch_n[0], SWAP), False),
            (set_n[1], mirrored(set_n[0], SWAP), False)]
    # each input of the output gate on latch_p has a tied-off twin on latch_n on the other side of the axis,
    # so the pair carries the same load; the gate's stack is contacted only at its ends
    clock_n = [(3.0, ["clock_b", ("clk", 0.15), "vss"], False), (2.0, ["vss", ("clock_b", 0.15), "clock"], False),
               (3.0, ["vss", ("latch_n", 0.15), "vss"], False)]
    out_n = [(3.0, ["dout_b", ("decision", 0.15), None, ("latch_p", 0.15), None, ("rail_ok", 0.15), "vss"], False),
             (2.0, ["vss", ("dout_b", 0.15), "dout"], False)]
    place(nmos, (clock_n, core, out_n))

    # pmos row
    set_p = [["decision", ("latch_n", 0.35), "vrail", ("decision_b", 0.35), "decision"], 3.0]
    latch_p = [["vrail", ("latch_p", 0.35), "latch_n"], 3.0]
    precharge = [["latch_n", ("clock", 0.35), "vrail", ("clock", 0.35), "drain_p"], 2.0]
    clock_b = [["clock", ("clock_b", 0.35), "vrail"], 3.0]
    hold = ["hold_p", ("rail_ok", 0.35), "vref", ("rail_ok", 0.35), "hold_n"]
    core = [(set_p[1], set_p[0], True), (latch_p[1], latch_p[0], True), (precharge[1], precharge[0], True),
            (clock_b[1], clock_b[0], True), (1.0, hold, True, "vref"),
            (clock_b[1], mirrored(clock_b[0], SWAP), True), (precharge[1], mirrored(precharge[0], SWAP), True),
            (latch_p[1], mirrored(latch_p[0], SWAP), True), (set_p[1], mirrored(set_p[0], SWAP), True)]
    clock_p = [(2.0, ["clock_b", ("clk", 0.35), "vrail"], True), (2.0, ["vrail", ("latch_n", 0.35), "vrail"], True)]
    out_p = [(2.0, ["vrail", ("latch_p", 0.35), "dout_b"], True),
             (3.0, ["vrail", ("rail_ok", 0.15), "dout_b", ("decision", 0.15), "vrail", ("dout_b", 0.15), "dout"],
              False)]
    place(pmos, (clock_p, core, out_p))

    nmos.implants()
    pmos.implants()
    vss_y = nmos.rail_strip(0.6, WIDTH - 0.6)
    vrail_y = pmos.rail_strip(min(s[0] for s in pmos.spans) - 0.3, max(s[1] for s in pmos.spans) + 0.3)
    canvas.label("met1", "vss", 1.0, vss_y)
    canvas.label("met1", "vrail", min(s[0] for s in pmos.spans), vrail_y)
    return nmos, pmos, vss_y


def channel(canvas, nmos, pmos, direct, vss_y):
    order = TRACK_ORDER
    track_y = {net: nmos.y0 + TRACK_START + TRACK_PITCH * k for k, net in enumerate(order) if net != "vss"}
    shields = [nmos.y0 + TRACK_START + TRACK_PITCH * k for k, net in enumerate(order) if net == "vss"]
    extent = {}
    for net, x, _ in nmos.terminals + pmos.terminals:
        if net in direct:
            continue
        low, high = extent.get(net, (x, x))
        extent[net] = (min(low, x), max(high, x))

    # inputs come down from the passive field
    inp_x = direct["hold_p"][0] - 1.5 * RES_PITCH
    for net, x in (("inp", inp_x), ("inn", 2 * AXIS - inp_x)):
        low, high = extent[net]
        extent[net] = (min(low, x), max(high, x))

    # matched pairs get equal track lengths
    for first, second in (("inp", "inn"), ("latch_p", "latch_n"), ("drain_p", "drain_n")):
        low = min(extent[first][0], extent[second][0], 2 * AXIS - extent[first][1], 2 * AXIS - extent[second][1])
        extent[first] = extent[second] = (low, 2 * AXIS - low)

    for net in track_y:
        low, high = extent[net]
        y = track_y[net]
        canvas.box("met2", low - 0.3, y - 0.16, high + 0.3, y + 0.16)

    low = min(extent[net][0] for net in track_y) - 1.2
    for x in (low, 2 * AXIS - low):
        for y in shields:
            canvas.box("met2", min(x, AXIS), y - 0.16, max(x, AXIS), y + 0.16)
        canvas.box("met2", x - 0.2, vss_y, x + 0.2, shields[-1] + 0.16)
        canvas.via1(x, vss_y)

    # stubs of a matched pair run to the farther of its two tracks, so both nets couple alike
    partner = {}
    for first, second in (("inp", "inn"), ("latch_p", "latch_n"), ("drain_p", "drain_n")):
        partner[first], partner[second] = second, first

    for net, x, y in nmos.terminals:
        top = max(track_y[net], track_y[partner.get(net, net)])
        canvas.box("met1", x - 0.13, y - 0.145, x + 0.13, top + 0.16)
        canvas.via1(x, track_y[net], pad=False)

    for net, x, y in pmos.terminals:
        canvas.via1(x, y)
        canvas.via2(x, y)
        if net in direct:
            canvas.via3(x, y)
            continue
        bottom = min(track_y[net], track_y[partner.get(net, net)])
        canvas.box("met3", x - 0.18, bottom - 0.18, x + 0.18, y + 0.2)
        canvas.via2(x, track_y[net], pad=False)
    return track_y


def resistor(canvas, xs, top, height, links, flip):
    bottom = top - height
    half = RES_WIDTH / 2
    for x in xs:
        canvas.box("poly", flip(x - half), bottom, flip(x + half), top)
        canvas.box("polyres", flip(x - half), bottom, flip(x + half), top)
    for k in range(len(xs) - 1):
        at_bottom = links(k)
        y1, y2 = (bottom, bottom + RES_WIDTH) if at_bottom else (top - RES_WIDTH, top)
        a, b = sorted((xs[k], xs[k + 1]))
        canvas.box("poly", flip(a - half), y1, flip(b + half), y2)
        canvas.box("polyres", flip(a - half), y1, flip(b + half), y2)
    for x in (xs[0], xs[-1]):
        canvas.box("poly", flip(x - half), top, flip(x + half), top + HEAD)
        canvas.centred("licon", flip(x), top + HEAD / 2, 0.19, HEAD_CONTACT)


def passives(canvas, hold_x, vss_y, vref_drop, right):
    top = RES_BOTTOM + RES_HEIGHT
    head_top = top + HEAD
    stack_y = head_top - 0.3
    vref_y = head_top + 1.0

    for side in (1, -1):
        def flip(x, side=side):
            return x if side == 1 else 2 * AXIS - x

        inp = "inp" if side == 1 else "inn"
        rx = "rxp" if side == 1 else "rxn"
        hold = "hold_p" if side == 1 else "hold_n"
        leg_a = hold_x
        leg_b = hold_x - RES_PITCH
        first = hold_x - 2 * RES_PITCH
        bias_xs = [first - RES_PITCH * k for k in range(BIAS_SEGMENTS)]

        # bias serpentine and hold hairpin
        resistor(canvas, bias_xs, top, RES_HEIGHT, lambda k: k % 2 == 0, flip)
        resistor(canvas, [leg_b, leg_a], top, HOLD_LEG, lambda k: True, flip)

        # resistor heads
        canvas.box("li", flip(first - 0.175), top, flip(leg_b + 0.175), head_top)
        inp_x = (first + leg_b) / 2
        canvas.stack(flip(inp_x), stack_y, "met4")
        canvas.box("li", flip(leg_a - 0.175), top, flip(leg_a + 0.175), head_top)
        canvas.stack(flip(leg_a), stack_y, "met4")
        outer = bias_xs[-1]
        canvas.box("li", flip(outer - 0.175), top, flip(outer + 0.175), vref_y + 0.2)
        canvas.stack(flip(outer), vref_y, "met2")

        # load and coupling capacitors, top plates on the input
        load = (first - 8.4, 12.0, 7.6)
        couple = (load[0] - 6.0, 14.3, 3.0)
        for x, y, size in (load, couple):
            canvas.box("capm", flip(x), y, flip(x + size), y + size)
            canvas.box("met3", flip(x - 0.3), y - 0.3, flip(x + size + 0.3), y + size + 0.3)
            canvas.box("met4", flip(x + 0.15), y + 0.15, flip(x + size - 0.15), y + size - 0.15)
            vx = x + 0.35
            while vx < x + size - 0.3:
                vy = y + 0.35
                while vy < y + size - 0.3:
                    canvas.centred("via3", flip(vx + 0.1), vy + 0.1, 0.2, 0.2)
                    vy += 0.8
                vx += 0.8
        bar_y = 15.8
        canvas.box("met4", flip(couple[0] + couple[2] - 0.5), bar_y - 0.25, flip(load[0] + 0.5), bar_y + 0.25)
        canvas.box("met4", flip(load[0] + load[2] - 0.5), bar_y - 0.25, flip(inp_x + 0.25), bar_y + 0.25)

        # input line from the track down to the capacitors
        track = NMOS_Y + TRACK_START + TRACK_ORDER.index(inp) * TRACK_PITCH
        canvas.box("met4", flip(inp_x - 0.25), bar_y - 0.25, flip(inp_x + 0.25), track + 0.35)
        canvas.via3(flip(inp_x), track)
        canvas.via2(flip(inp_x), track)
        canvas.label("met4", inp, flip(inp_x), track - 2.0)

        # hold line from the switch drain
        canvas.box("met4", flip(leg_a - 0.2), stack_y, flip(leg_a + 0.2), vref_drop)

        # load bottom plate to the ground rail
        tab = load[0] + 3.5
        canvas.box("met3", flip(tab), load[1] + load[2], flip(tab + 1.0), vss_y + 0.35)
        canvas.via2(flip(tab + 0.5), vss_y)
        canvas.via1(flip(tab + 0.5), vss_y)

        # coupling bottom plate out to the cell edge, which the transistor rows may set on the right
        edge = 0.0 if side == 1 else 2 * AXIS - right
        canvas.box("met3", flip(edge), bar_y - 0.3, flip(couple[0] - 0.3), bar_y + 0.3)
        canvas.label("met3", rx, flip(edge + 0.4), bar_y)

    # reference line across the field
    outer = hold_x - 2 * RES_PITCH - RES_PITCH * (BIAS_SEGMENTS - 1)
    canvas.box("met2", outer - 0.2, vref_y - 0.16, 2 * AXIS - outer + 0.2, vref_y + 0.16)
    canvas.label("met2", "vref", AXIS - 4.0, vref_y)

    # precision resistor implants over the field
    left = outer - 0.175 - 0.4
    canvas.box("rpm", left, RES_BOTTOM - 0.4, 2 * AXIS - left, head_top + 0.2)
    canvas.box("psdm", left, RES_BOTTOM - 0.4, 2 * AXIS - left, head_top + 0.2)
    npc_top = top + (HEAD + HEAD_CONTACT) / 2 + NPC_ENCLOSURE
    canvas.box("npc", left + 0.2, RES_BOTTOM - 0.2, 2 * AXIS - left - 0.2, npc_top)
    return vref_y


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sense_amp.gds"
    image = sys.argv[2] if len(sys.argv) > 2 else None
    canvas = Canvas("sense_amp")
    nmos, pmos, vss_y = transistors(canvas)

    # the hold switches, the reference and the inputs reach the passive field on metal 4
    direct = {}
    for net, x, y in pmos.terminals:
        if net in ("hold_p", "hold_n", "vref"):
            direct[net] = (x, y)
    vref_y = RES_BOTTOM + RES_HEIGHT + HEAD + 1.0
    right = max(canvas.cell.bbox().right * 0.001, 2 * AXIS)
    passives(canvas, direct["hold_p"][0], vss_y, direct["hold_p"][1], right)
    x, y = direct["vref"]
    canvas.box("met4", x - 0.2, vref_y, x + 0.2, y)
    canvas.via3(x, vref_y)
    canvas.via2(x, vref_y)

    track_y = channel(canvas, nmos, pmos, direct, vss_y)
    for net in ("clk", "rail_ok", "dout", "latch_p", "latch_n"):
        xs = [x for n, x, _ in nmos.terminals + pmos.terminals if n == net]
        canvas.label("met2", net, min(xs), track_y[net])

    box = canvas.cell.bbox()
    canvas.box("boundary", 0, 0, box.right * 0.001 + 0.0, box.top * 0.001 + 0.0)
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    canvas.layout.write(gds)
    if image:
        render(gds, image)


def render(gds, image):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 640, 560)


if __name__ == "__main__":
    main()
