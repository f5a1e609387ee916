# Trip divider layout

import math


import core
from core import METAL1, METAL2, METAL3, POLY, NWELL, TRACK_PITCH, TRACK_WIDTH, UNIT_GAP, kit_cell, nmos, pmos

# array pitches in um
COLUMN_PITCH = 1.4
STRIP_CLEARANCE = 1.1
COLUMNS = 58
ARRAY_WIDTH = (COLUMNS + 2) * COLUMN_PITCH + 1.0
LANE_GAP = 1.5
RISER_GAP = 0.7

# string order in the array's middle row: units 1 to 27 from this column rightward
FIRST_COLUMN = 31

# first tap gate's distance from the array's left edge, so that each tap unit stays under its gate
ARRAY_LEAD = 7.1

PORTS = ["VDD", "VSS", "FORCE", "TEST_EN", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "BAD", "TAP"]
SPINE_ORDER = ["TAP", "TEST_EN", "FORCE", "BAD", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VSS", "VDD"]


class Fingered(core.Unit):
    """A transistor of an even number of fingers, source on both outer strips and source and drain alternating."""

    def __init__(self, kind, width, length, fingers, drain, gate, source):
        self.kind, self.drain, self.gate, self.source = kind, drain, gate, source
        self.cell = kit_cell(kind, w=f"{width}u", l=f"{length}u", ng=str(fingers))
        self.width = max(box[1][0] for box in core.boxes(self.cell, core.ACTIV))
        self.height = max(box[1][1] for box in core.boxes(self.cell, core.ACTIV))
        strips = sorted({(box[0][0], box[1][0]): box for box in core.boxes(self.cell, METAL1)}.values(),
                        key=lambda box: box[0][0])
        assert len(strips) == fingers + 1
        self.terminals = [((box[0][0] + box[1][0]) / 2, drain if n % 2 else source) for n, box in enumerate(strips)]
        fingers = core.boxes(self.cell, POLY)
        self.fingers = sorted({(box[0][0], box[1][0]) for box in fingers})
        self.gate_top = max(box[1][1] for box in fingers)
        self.gate_x = (self.fingers[0][0] + self.fingers[-1][1]) / 2
        self.gate_length = length


def terminals(unit):
    if isinstance(unit, Fingered):
        return unit.terminals
    return [(unit.source_x, unit.source), (unit.drain_x, unit.drain)]


def pack(intervals):
    """Greedy lane assignment of (net, low, high) intervals, so that nets that do not overlap share a lane."""
    lanes, ends = {}, []
    for net, low, high in sorted(intervals, key=lambda item: item[1]):
        for n, end in enumerate(ends):
            if end + LANE_GAP <= low:
                ends[n] = high
                lanes[net] = n
                break
        else:
            lanes[net] = len(ends)
            ends.append(high)
    return lanes, len(ends)


class DividerLayout(core.Layout):
    """Layout with packed track lanes and vertical Metal3 connectors at chosen x (spines and risers).

    Variant of core.Layout: nets that do not overlap share a lane, so that the 16 decoder outputs and the
    tap nets fit in a few channels, and each net may join its rows at several x."""

    def __init__(self, name, width, rows, connectors):
        super().__init__(name, width, rows)
        self.connectors = connectors
        self.pads = []

    def via(self, bottom, top, x, y, narrow=False):
        if narrow:
            self.place(kit_cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=2), x, y)
            if "Metal2" in (bottom, top):
                self.pads.append((core.snap(x), core.snap(y)))
        else:
            self.place(kit_cell("via_stack", b_layer=bottom, t_layer=top), x, y)

    # Track reaching every connector of its net that its row asks for
    def reach(self, net, xs, joins):
        xs = list(xs) + [x for x in self.connectors.get(net, []) if x in joins.get(net, ())]
        return min(xs), max(xs)

    def row(self, units, joins=None, passing=()):
        """Place units left to right (a number in the list is a gap in um) and hang them on packed lanes.

        joins maps a net to the connector x it must reach in this row; passing lists nets that cross the
        row's gate channel without a device, from one connector to another."""
        joins = joins or {}
        rail, tie = ("VDD", "ntap1") if next(u for u in units if not isinstance(u, float)).kind == "pmos" \
            else ("VSS", "ptap1")
        placed, x = [], 0.0
        for unit in units:
            if isinstance(unit, float):
                x += unit
                continue
            placed.append((x, unit))
            x += unit.width + UNIT_GAP
        right = placed[-1][0] + placed[-1][1].width
        assert right <= self.width + 1e-6, f"row of {right:.2f} um in a cell of {self.width} um"
        pins = sorted((place + offset, net) for place, unit in placed for offset, net in terminals(unit))
        names = [net for _, net in pins]
        strapped = {net for n, net in enumerate(names[:-1]) if names[n + 1] == net and self.uses[net] == 2}

        # lanes
        gate_xs = {}
        for place, unit in placed:
            gate_xs.setdefault(unit.gate, []).append(place + unit.gate_x)
        gate_spans = [(net, *self.reach(net, xs, joins)) for net, xs in gate_xs.items()]
        gate_spans += [(net, *self.reach(net, [], {net: self.connectors[net]})) for net in passing]
        drain_xs = {}
        for x, net in pins:
            if net not in strapped and net != rail:
                drain_xs.setdefault(net, []).append(x)
        drain_spans = [(net, *self.reach(net, xs, joins)) for net, xs in drain_xs.items()]
        gate_lanes, gate_count = pack(gate_spans)
        drain_lanes, drain_count = pack(drain_spans)
        top = self.y
        base = top - 0.5 - (gate_count - 1) * TRACK_PITCH - 1.6 - max(unit.height for _, unit in placed)
        gates = {net: top - 0.5 - lane * TRACK_PITCH for net, lane in gate_lanes.items()}
        drains = {net: base - 1.5 - lane * TRACK_PITCH for net, lane in drain_lanes.items()}
        tie_y = base - 1.7 - drain_count * TRACK_PITCH

        # devices and gate contacts
        for place, unit in placed:
            self.place(unit.cell, place, base)
            x, pad_y = place + unit.gate_x, base + unit.gate_top + 0.5
            if isinstance(unit, Fingered):
                for left, right_x in unit.fingers:
                    self.shape(POLY, place + left, base + unit.gate_top - 0.05, place + right_x, pad_y)
                self.shape(POLY, place + unit.fingers[0][0], pad_y - 0.15, place + unit.fingers[-1][1],
                           pad_y + 0.15)
            else:
                strap = min(unit.gate_length, 0.5)
                self.shape(POLY, x - strap / 2, base + unit.gate_top - 0.05, x + strap / 2, pad_y)
            self.via("GatPoly", "Metal1", x, pad_y)
            self.stub(x, pad_y, gates[unit.gate], width=0.3)
            self.via("Metal1", "Metal2", x, gates[unit.gate], narrow=True)

        self.sources_and_drains(pins, base, rail, strapped, drains, tie_y, narrow=True)

        # tracks and tie strip
        for net, low, high in gate_spans:
            self.track(net, gates[net], low, high)
        for net, low, high in drain_spans:
            self.track(net, drains[net], low, high)
        self.tie(tie, rail, tie_y)
        if rail == "VDD":
            self.well.append((top + 0.2, tie_y - 1.0))
        self.y = tie_y - 1.3
        return core.Row(base, right, gates, drains)

    # Tie strip whose rail track runs out to the rail's spine
    def tie(self, kind, net, y):
        self.tap_strip(kind, net, y)
        spine = self.connectors[net][0]
        name, y, low, high = self.tracks.pop()
        self.shape(METAL2, spine - 0.35, y - TRACK_WIDTH / 2, low, y + TRACK_WIDTH / 2)
        self.tracks.append((name, y, spine, high))

    def close_well(self):
        top, bottom = max(top for top, _ in self.well), min(bottom for _, bottom in self.well)
        self.shape(NWELL, -1.0, bottom, self.width + 1.0, top)
        self.well = []
        self.tie("ptap1", "VSS", self.y - 1.5)
        self.y -= 3.3

    def connect(self):
        """Drop a Metal3 connector at each of a net's x, with a via on every track of the net that reaches it."""
        for net, xs in self.connectors.items():
            reached = set()
            for x in xs:
                ys = [y for name, y, low, high in self.tracks if name == net and low - 1e-6 <= x <= high + 1e-6]
                assert ys, f"connector of {net} at {x} meets no track"
                for y in ys:
                    self.via("Metal2", "Metal3", x, y, narrow=True)
                    reached.add(y)
                self.shape(METAL3, x - core.SPINE_WIDTH / 2, min(ys) - 0.35, x + core.SPINE_WIDTH / 2,
                           max(ys) + 0.35)
                self.spine_tops.setdefault(net, (x, max(ys)))
            missed = [y for name, y, _, _ in self.tracks if name == net and y not in reached]
            assert not missed, f"{net} has tracks at {missed} that no connector reaches"

        # Fill between narrow vias close together on one track, because their Metal2 ends leave notches
        # under the minimum space.
        pads = sorted(set(self.pads), key=lambda pad: (pad[1], pad[0]))
        for (x, y), (next_x, next_y) in zip(pads, pads[1:]):
            if y == next_y and next_x - x < 0.8:
                self.shape(METAL2, x - 0.1, y - 0.35, next_x + 0.1, y + 0.35)

    # Label each port just above its spine's top via, on plain Metal3
    def finish(self, ports):
        heights = []
        for net in ports:
            x, y = self.spine_tops[net]
            self.shape(METAL3, x - core.SPINE_WIDTH / 2, y, x + core.SPINE_WIDTH / 2, y + 1.2)
            self.label(net, METAL3, x, y + 0.9)
            heights.append(y + 0.9)
        heights.sort()
        assert all(b - a >= 0.9 for a, b in zip(heights, heights[1:])), "two port labels at one height"
        return self.cell


# Resistor array
class Array:
    """Three rows of equal rhigh units between substrate strips, a dummy at each end of every row."""

    def __init__(self, layout, x0=0.0):
        self.layout, self.x0 = layout, x0
        self.unit = kit_cell("rhigh", w="0.5u", l="4.225u", b="0")
        pads = sorted(core.boxes(self.unit, METAL1), key=lambda box: box[0][1])
        self.bottom_pad = (pads[0][0][1] + pads[0][1][1]) / 2
        self.top_pad = (pads[-1][0][1] + pads[-1][1][1]) / 2
        extent = self.unit.bounding_box()
        self.low, self.high = extent[0][1], extent[1][1]
        self.pitch = self.high - self.low + 2 * STRIP_CLEARANCE
        self.width = ARRAY_WIDTH

    def x(self, column):
        return self.x0 + column_x(column)

    def end(self, row, column, side):
        return self.x(column), self.bases[row] + (self.top_pad if side == "top" else self.bottom_pad)

    def draw(self, strip_y):
        """Draw below a strip at strip_y; rows are 0 (top), 1 (middle) and 2 (bottom)."""
        layout = self.layout
        self.strips = [strip_y - n * self.pitch for n in range(4)]
        self.bases = [strip - STRIP_CLEARANCE - self.high for strip in self.strips[:3]]
        # Metal1 strips only, so that the string's jumps can run along them in Metal2
        length = core.snap(self.width + 0.5)
        for strip in self.strips[1:]:
            layout.place(kit_cell("ptap1", w="1u", l=f"{length}u"), self.x0 - 0.5 + length, strip - 0.5,
                         rotation=math.pi / 2)
        for row, base in enumerate(self.bases):
            for column in range(-1, COLUMNS + 1):
                layout.place(self.unit, self.x(column) - 0.25, base)

        # dummies, both ends on the strips
        for row in range(3):
            for column in (-1, COLUMNS):
                self.to_strip(row, column, "top")
                self.to_strip(row, column, "bottom")

        # strips joined in Metal1 at both ends of the array
        for x in (self.x0 - 0.3, self.x0 + self.width - 0.2):
            layout.shape(METAL1, x - 0.2, self.strips[-1], x + 0.2, self.strips[0])
        layout.y = self.strips[-1] - 1.3

    def to_strip(self, row, column, side):
        x, y = self.end(row, column, side)
        strip = self.strips[row] if side == "top" else self.strips[row + 1]
        self.layout.stub(x, y, strip, width=0.3)

    def strap(self, row, column, side):
        """Join a column's unit to its right neighbour at one end."""
        x, y = self.end(row, column, side)
        self.layout.shape(METAL1, x - 0.23, y - 0.15, x + COLUMN_PITCH + 0.23, y + 0.15)

    def tap(self, net, row, column, side):
        """A Metal2 point on the junction of a column and its right neighbour, for a riser of net."""
        x, y = self.end(row, column, side)
        x += COLUMN_PITCH / 2
        self.layout.via("Metal1", "Metal2", x, y, narrow=True)
        self.layout.track(net, y, x, x)
        return x


def column_x(column):
    """Centre of a column's unit from the array's left edge; columns -1 and COLUMNS are the dummies."""
    return 0.5 + (column + 1) * COLUMN_PITCH + 0.25


def string_order():
    """(row, column) of the string's units in series order, units in parallel given together.

    Units 1 to 27 run right along the middle row from FIRST_COLUMN, 28 to 85 back along the bottom row,
    86 to 116 along the middle row's left part (the trim taps), and 117 to 169 along the top row from the
    right, so that the hysteresis units and the taps sit inside the array. The top row ends in the fine trim:
    the fixed half unit and the TRIM3 half unit, each a pair of neighbours in parallel, then the TRIM4 unit."""
    order = [[(1, c)] for c in range(FIRST_COLUMN, COLUMNS)]
    order += [[(2, c)] for c in range(COLUMNS - 1, -1, -1)]
    order += [[(1, c)] for c in range(FIRST_COLUMN)]
    order += [[(0, c)] for c in range(COLUMNS - 1, 4, -1)]
    order += [[(0, 4), (0, 3)], [(0, 2), (0, 1)], [(0, 0)]]
    assert len(order) == 172 and sum(len(stage) for stage in order) == 3 * COLUMNS
    return order


def draw_string(array):
    """Strap the units in series and return the x of every junction that leaves the array."""
    layout = array.layout
    order = string_order()
    # entry side of each stage: alternate along a run, and start the bottom row at its top
    entry = {}
    side = "bottom"
    for n, stage in enumerate(order):
        if n and order[n - 1][0][0] != stage[0][0]:
            side = "top" if stage[0][0] > order[n - 1][0][0] else "bottom"
        entry[n + 1] = side
        side = "top" if side == "bottom" else "bottom"

    def exit_side(stage):
        return "top" if entry[stage] == "bottom" else "bottom"

    # unit 1 on the strip below it
    row, column = order[0][0]
    array.to_strip(row, column, entry[1])

    # neighbours in a row strapped at their shared end, a pair and its neighbours along one strap,
    # rows joined in Metal2
    for stage in range(1, len(order)):
        here, there = order[stage - 1], order[stage]
        side = exit_side(stage)
        row, next_row = here[0][0], there[0][0]
        columns = sorted(column for _, column in here + there)
        if row == next_row and columns[-1] - columns[0] == len(columns) - 1:
            assert entry[stage + 1] == side
            for column in columns[:-1]:
                array.strap(row, column, side)
        else:
            jump(array, (row, here[-1][1], side), (next_row, there[0][1], entry[stage + 1]))

    # coarse taps and the hysteresis tap at the junction after their unit
    taps = {}
    for stage, net in [(n, f"S{n}") for n in range(91, 99)] + [(7, "S7")]:
        (row, column), (_, next_column) = order[stage - 1][0], order[stage][0]
        taps[net] = array.tap(net, row, min(column, next_column), exit_side(stage))

    # S170 between the two pairs and S171 inside the TRIM3 pair, clear of TOP's riser
    taps["S170"] = array.tap("S170", 0, 2, exit_side(170))
    taps["S171"] = array.tap("S171", 0, 1, exit_side(171))
    row, column = order[-1][0]
    x, y = array.end(row, column, exit_side(len(order)))
    layout.via("Metal1", "Metal2", x, y, narrow=True)
    layout.track("TOP", y, x, x)
    taps["TOP"] = x
    return taps


def jump(array, start, end):
    """Join two unit ends in different rows in Metal2, along the strip between them where they are far apart."""
    layout = array.layout
    (row, column, side), (next_row, next_column, next_side) = start, end
    x, y = array.end(row, column, side)
    to_x, to_y = array.end(next_row, next_column, next_side)
    layout.via("Metal1", "Metal2", x, y, narrow=True)
    layout.via("Metal1", "Metal2", to_x, to_y, narrow=True)
    half = 0.15
    if column == next_column:
        if (side == "bottom") == (y > to_y):
            layout.shape(METAL2, x - half, min(y, to_y), x + half, max(y, to_y))
            return
        # the exit faces away: run in the gap beside the unit, away from the array's inside
        gap = x + (COLUMN_PITCH / 2 if column == COLUMNS - 1 else -COLUMN_PITCH / 2)
        layout.shape(METAL2, min(x, gap) - half, y - half, max(x, gap) + half, y + half)
        layout.shape(METAL2, gap - half, min(y, to_y) - half, gap + half, max(y, to_y) + half)
        layout.shape(METAL2, min(to_x, gap) - half, to_y - half, max(to_x, gap) + half, to_y + half)
        return
    strip = array.strips[max(row, next_row)]
    layout.shape(METAL2, x - half, min(y, strip) - half, x + half, max(y, strip) + half)
    layout.shape(METAL2, min(x, to_x) - half, strip - half, max(x, to_x) + half, strip + half)
    layout.shape(METAL2, to_x - half, min(to_y, strip) - half, to_x + half, max(to_y, strip) + half)


# Logic rows
def code_units(code):
    """NAND3 decoder and output inverter of one code, PMOS and NMOS, in the schematic's nets."""
    bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
    inputs = [f"TRIM{bit}" if value else f"T{bit}B" for bit, value in zip((2, 1, 0), bits)]
    select_b, select = f"SELB{code}", f"SEL{code}"
    units_p = [pmos(1, 0.13, select_b, net, "VDD") for net in inputs] + [pmos(1, 0.13, select, select_b, "VDD")]
    units_n = [nmos(1, 0.13, f"D{code}B", inputs[2], "VSS"), nmos(1, 0.13, f"D{code}A", inputs[1], f"D{code}B"),
               nmos(1, 0.13, select_b, inputs[0], f"D{code}A"), nmos(0.5, 0.13, select, select_b, "VSS")]
    return units_p, units_n


def draw_divider():
    # fine-trim inverters, the supply switches, the fine switches next to the fine units, the test-enable inverter
    # XMF3 is drawn with S171 on its outer strips, like XMF4, so that the two share one S171 track.
    switches = [pmos(1, 0.13, "T4B", "TRIM4", "VDD"), pmos(1, 0.13, "T3B", "TRIM3", "VDD"),
                Fingered("pmos", 10, 0.13, 2, "TOP", "TEST_EN", "VDD"),
                Fingered("pmos", 10, 0.13, 2, "TOP", "TEST_ENB", "FORCE"),
                Fingered("pmos", 30, 0.13, 6, "TOP", "T4B", "S171"),
                Fingered("pmos", 30, 0.13, 6, "S170", "T3B", "S171"),
                pmos(1, 0.13, "TEST_ENB", "TEST_EN", "VDD")]
    inverters_n = [nmos(0.5, 0.13, "T4B", "TRIM4", "VSS"), nmos(0.5, 0.13, "T3B", "TRIM3", "VSS"),
                   nmos(0.5, 0.13, "TEST_ENB", "TEST_EN", "VSS")]
    gates_p = [pmos(2, 0.13, "TAP", f"SELB{code}", f"S{91 + code}") for code in range(8)]
    gates_n = [nmos(1, 0.13, "TAP", f"SEL{code}", f"S{91 + code}") for code in range(8)]
    trims_p = [pmos(1, 0.13, f"T{bit}B", f"TRIM{bit}", "VDD") for bit in (0, 1, 2)]
    trims_n = [nmos(0.5, 0.13, f"T{bit}B", f"TRIM{bit}", "VSS") for bit in (0, 1, 2)]
    decoders = [code_units(code) for code in range(8)]
    bypass = nmos(2, 0.13, "S7", "BAD", "VSS")

    # tap gates over the tap units, the decoder further out, and the bypass over S7
    row_p = switches + gates_p + trims_p + [unit for units_p, _ in decoders for unit in units_p]
    lead = sum(unit.width + UNIT_GAP for unit in switches)
    row_n = inverters_n + [lead - sum(unit.width + UNIT_GAP for unit in inverters_n)] + gates_n + trims_n \
        + [unit for _, units_n in decoders[:3] for unit in units_n] + [bypass] \
        + [unit for _, units_n in decoders[3:] for unit in units_n]
    rows = [row_p, row_n]
    array_x = core.snap(lead - ARRAY_LEAD)

    spines = {net: -3.0 - n * core.SPINE_PITCH for n, net in enumerate(SPINE_ORDER)}
    connectors = {net: [x] for net, x in spines.items()}
    extent = max(sum(unit if isinstance(unit, float) else unit.width + UNIT_GAP for unit in row) for row in rows)
    layout = DividerLayout("fujrel_divider", max(array_x + ARRAY_WIDTH + 1.0, math.ceil(extent)),
                           [[unit for unit in row if not isinstance(unit, float)] for row in rows], connectors)
    for net in ["TOP", "S170", "S171", "S7"] + [f"S{n}" for n in range(91, 99)]:
        layout.uses[net] = layout.uses.get(net, 0) + 1

    # risers: array nets at their junctions, the others among their devices
    # TAP rises among the tap gates, so that only its lower track runs out to its spine.
    step = 0.81 + UNIT_GAP
    risers = {f"S{91 + code}": array_x + column_x(5 + code) + COLUMN_PITCH / 2 for code in range(8)}
    risers["S7"] = array_x + column_x(FIRST_COLUMN + 6) + COLUMN_PITCH / 2
    risers["TOP"] = array_x + column_x(0)
    risers["S171"] = array_x + column_x(1) + COLUMN_PITCH / 2
    risers["S170"] = array_x + column_x(2) + COLUMN_PITCH / 2
    risers["T4B"] = 0.9
    risers["T3B"] = step + 0.9
    risers["TEST_ENB"] = lead - 0.5
    trim_start = lead + 8 * step
    decoder_start = trim_start + 3 * step
    for n, bit in enumerate((0, 1, 2)):
        risers[f"TRIM{bit}"] = trim_start + n * step + 0.1
        risers[f"T{bit}B"] = trim_start + n * step + 0.9
    for code in range(8):
        x = decoder_start + code * 4 * step
        risers[f"SELB{code}"] = x + (4.9 if code >= 3 else 3.0)
        risers[f"SEL{code}"] = x + 6.3 + (code >= 3) * 0.9
    risers["BAD"] = decoder_start + 12 * step + 1.2
    risers["TAP"] = lead + 1.05
    xs = sorted(risers.values())
    close = [(a, b) for a, b in zip(xs, xs[1:]) if b - a < RISER_GAP]
    assert not close, f"risers too close: {close}"
    for net, x in risers.items():
        connectors.setdefault(net, []).append(x)

    # rows, each joining the connectors that it reaches
    # TRIM4 and TRIM3 enter both rows from their spines, a few um from their inverters.
    layout.tie("ptap1", "VSS", layout.y)
    layout.y -= 2.0
    joins_p = dict(connectors, TAP=[risers["TAP"]])
    layout.row(row_p, joins=joins_p, passing=["BAD"])
    layout.close_well()
    joins_n = {net: [x for x in xs if x > 0] for net, xs in connectors.items()}
    joins_n.update({net: connectors[net] for net in ("TAP", "TEST_EN", "TRIM4", "TRIM3")})
    layout.row(row_n, joins=joins_n)

    # resistor array under the tap gates
    array = Array(layout, array_x)
    array.draw(layout.tracks[-1][1])
    taps = draw_string(array)
    for net, x in taps.items():
        assert abs(x - risers[net]) < 1e-6, (net, x, risers[net])

    layout.connect()
    return layout.finish(PORTS)


def main():
    core.write_cells((draw_divider,), "Draw the trip divider cell.")


if __name__ == "__main__":
    main()
