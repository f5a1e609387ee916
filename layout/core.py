# Comparator core layout

import argparse
import atexit
import math
import os
import pathlib
import shutil
import sys
import tempfile

import gdstk

KLAYOUT_PYTHON = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
import klayout.db  # noqa: E402

sys.modules["pya"] = klayout.db
# The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name and
# deletes it after loading, so two builds at once (the sign-off's fault copies) removed each other's files.
# Each build loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="fujrel-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401

GRID = 0.005
ACTIV, POLY, METAL1, METAL2, METAL3 = (1, 0), (5, 0), (8, 0), (10, 0), (30, 0)
METAL5, TOPMETAL1, NWELL = (67, 0), (126, 0), (31, 0)
LABEL_TYPE = 25

# pitches in um
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
SPINE_PITCH = 1.2
SPINE_WIDTH = 0.4
UNIT_GAP = 1.0
RESISTOR_PITCH = 2.0


def snap(value):
    return round(value / GRID) * GRID


# Kit devices
# Each PCell is made alone in its own KLayout layout, flattened and read back. Its texts are dropped,
# because a device name or the tap's "sub!" would reach the extractor as a net name.
_kit_cells = {}


def kit_cell(device, **parameters):
    key = (device, tuple(sorted(parameters.items())))
    if key not in _kit_cells:
        layout = klayout.db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("top")
        pcell = layout.create_cell(device, "SG13_dev", parameters)
        top.insert(klayout.db.CellInstArray(pcell.cell_index(), klayout.db.Trans()))
        top.flatten(True)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "device.gds")
            layout.write(path)
            source = gdstk.read_gds(path).top_level()[0]
        name = device + "".join(f"_{key}{value}" for key, value in sorted(parameters.items()))
        cell = gdstk.Cell(name.replace(".", "p"))
        cell.add(*[polygon.copy() for polygon in source.polygons])
        _kit_cells[key] = cell
    return _kit_cells[key]


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted(found, key=lambda box: box[0][0])


class Unit:
    """One transistor of the schematic, or a dummy, with its nets in the schematic's order."""

    def __init__(self, kind, width, length, drain, gate, source):
        self.kind, self.drain, self.gate, self.source = kind, drain, gate, source
        self.cell = kit_cell(kind, w=f"{width}u", l=f"{length}u", ng="1")
        self.width = max(box[1][0] for box in boxes(self.cell, ACTIV))
        self.height = max(box[1][1] for box in boxes(self.cell, ACTIV))
        strips = boxes(self.cell, METAL1)
        self.source_x = (strips[0][0][0] + strips[0][1][0]) / 2
        self.drain_x = (strips[-1][0][0] + strips[-1][1][0]) / 2
        (gate_left, _), (gate_right, self.gate_top) = boxes(self.cell, POLY)[0]
        self.gate_x, self.gate_length = (gate_left + gate_right) / 2, gate_right - gate_left


def nmos(width, length, drain, gate, source):
    return Unit("nmos", width, length, drain, gate, source)


def pmos(width, length, drain, gate, source):
    return Unit("pmos", width, length, drain, gate, source)


class Row:
    """Where a row's devices and tracks ended up."""

    def __init__(self, base, right, gates, drains):
        self.base, self.right, self.gates, self.drains = base, right, gates, drains


class Layout:
    """A cell drawn in rows from the top down, with every net's tracks joined by a spine on the left."""

    def __init__(self, name, width, rows):
        self.cell = gdstk.Cell(name)
        self.width = width
        self.y = 0.0
        self.tracks = []  # (net, y, x_left, x_right)
        self.spine_tops = {}
        self.well = []
        self.uses = {}
        for units in rows:
            for unit in units:
                for net in (unit.drain, unit.gate, unit.source):
                    self.uses[net] = self.uses.get(net, 0) + 1

    # Place a kit cell
    def place(self, cell, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def shape(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    # Drop a via stack
    def via(self, bottom, top, x, y):
        self.place(kit_cell("via_stack", b_layer=bottom, t_layer=top), x, y)

    # Draw a track
    def track(self, net, y, x_left, x_right):
        self.shape(METAL2, x_left - 0.35, y - TRACK_WIDTH / 2, x_right + 0.35, y + TRACK_WIDTH / 2)
        self.tracks.append((net, y, x_left, x_right))

    # Draw a vertical Metal1 stub
    def stub(self, x, y_from, y_to, width=0.2):
        self.shape(METAL1, x - width / 2, y_from, x + width / 2, y_to)

    # Label a port
    def label(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))

    # Lay a tie strip across the cell under a track of its rail
    def tap_strip(self, kind, net, y, x_left=-0.5, x_right=None):
        x_right = self.width + 0.5 if x_right is None else x_right
        length = snap(x_right - x_left)
        self.place(kit_cell(kind, w="1u", l=f"{length}u"), x_left + length, y - 0.5, rotation=math.pi / 2)
        taps = [x_left + 1.0 + n * 4.0 for n in range(int((length - 2.0) // 4.0) + 1)]
        for x in taps:
            self.via("Metal1", "Metal2", x, y)
        self.track(net, y, taps[0], taps[-1])

    def row(self, units):
        """Place units left to right, sources on the left, and hang their terminals on tracks.

        From the top down: a channel of gate tracks, the devices, a channel of drain and source tracks,
        and a tie strip of the row's rail (ntap and VDD for PMOS, ptap and VSS for NMOS). A net that
        joins only two neighbouring terminals is strapped in Metal1 under the row instead."""
        rail, tie = ("VDD", "ntap1") if units[0].kind == "pmos" else ("VSS", "ptap1")
        places = [sum(unit.width + UNIT_GAP for unit in units[:n]) for n in range(len(units))]
        right = places[-1] + units[-1].width
        assert right <= self.width + 1e-6, f"row of {right:.2f} um in a cell of {self.width} um"
        terminals = sorted([(place + unit.source_x, unit.source) for place, unit in zip(places, units)]
                           + [(place + unit.drain_x, unit.drain) for place, unit in zip(places, units)])
        names = [net for _, net in terminals]
        strapped = {net for n, net in enumerate(names[:-1]) if names[n + 1] == net and self.uses[net] == 2}

        # channels
        gate_nets = list(dict.fromkeys(unit.gate for unit in units))
        drain_nets = [net for net in dict.fromkeys(names) if net not in strapped and net != rail]
        top = self.y
        gates = {net: top - 0.5 - n * TRACK_PITCH for n, net in enumerate(gate_nets)}
        base = min(gates.values()) - 1.6 - max(unit.height for unit in units)
        drains = {net: base - 1.5 - n * TRACK_PITCH for n, net in enumerate(drain_nets)}
        tie_y = base - 1.7 - len(drain_nets) * TRACK_PITCH

        # devices and gate contacts
        for place, unit in zip(places, units):
            self.place(unit.cell, place, base)
            x, pad_y = place + unit.gate_x, base + unit.gate_top + 0.5
            strap = min(unit.gate_length, 0.5)
            self.shape(POLY, x - strap / 2, base + unit.gate_top - 0.05, x + strap / 2, pad_y)
            self.via("GatPoly", "Metal1", x, pad_y)
            self.stub(x, pad_y, gates[unit.gate], width=0.3)
            self.via("Metal1", "Metal2", x, gates[unit.gate])

        self.sources_and_drains(terminals, base, rail, strapped, drains, tie_y)

        # tracks and tie strip
        for net, y in gates.items():
            xs = [place + unit.gate_x for place, unit in zip(places, units) if unit.gate == net]
            self.track(net, y, min(xs), max(xs))
        for net, y in drains.items():
            xs = [x for x, name in terminals if name == net]
            self.track(net, y, min(xs), max(xs))
        self.tap_strip(tie, rail, tie_y)
        if rail == "VDD":
            self.well.append((top + 0.2, tie_y - 1.0))
        self.y = tie_y - 1.3
        return Row(base, right, gates, drains)

    def sources_and_drains(self, terminals, base, rail, strapped, drains, tie_y, **via_options):
        """A row's source and drain strips: a strapped net joins its two strips under the row,
        the rail runs down to the tie strip, and any other net rises to its Metal2 track."""
        for x, net in terminals:
            if net in strapped:
                self.stub(x, base + 0.1, base - 0.75, width=0.16)
            elif net == rail:
                self.stub(x, base + 0.1, tie_y, width=0.16)
            else:
                self.stub(x, base + 0.1, drains[net], width=0.16)
                self.via("Metal1", "Metal2", x, drains[net], **via_options)
        for net in strapped:
            left, right_x = [x for x, name in terminals if name == net]
            self.shape(METAL1, left - 0.08, base - 0.45, right_x + 0.08, base - 0.75)

    # Close the n-well of the rows above, with a substrate tie strip below it
    def close_well(self):
        top, bottom = max(top for top, _ in self.well), min(bottom for _, bottom in self.well)
        self.shape(NWELL, -1.0, bottom, self.width + 1.0, top)
        self.well = []
        self.tap_strip("ptap1", "VSS", self.y - 1.5)
        self.y -= 3.3

    # Join each net's tracks with a vertical Metal3 spine, the first net nearest the devices
    # A net of a fast node may instead rise at its own x among its devices, so that its tracks stay short.
    def spines(self, order, risers=None):
        at = {net: -3.0 - n * SPINE_PITCH for n, net in enumerate(order)}
        at.update(risers or {})
        for net, x in at.items():
            ys = [y for name, y, _, _ in self.tracks if name == net]
            for name, y, x_left, x_right in list(self.tracks):
                if name == net:
                    self.shape(METAL2, min(x - 0.35, x_left), y - TRACK_WIDTH / 2, max(x + 0.35, x_right),
                               y + TRACK_WIDTH / 2)
                    self.via("Metal2", "Metal3", x, y)
            self.shape(METAL3, x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
            self.spine_tops[net] = (x, max(ys))

    # Label the ports on their spines
    def finish(self, ports):
        for net in ports:
            self.label(net, METAL3, *self.spine_tops[net])
        return self.cell


# Input pair
def centroid(kind, width, length, dummy, a, b):
    """One matched row of equal devices: dummy, A B B A, dummy, each given as its (drain, gate, source)."""
    return [Unit(kind, width, length, *nets) for nets in (dummy, a, b, b, a, dummy)]


def draw_pair():
    # common centroid in every matched row
    # Each device of the schematic is drawn as two halves of half its width, which LVS merges.
    rail_p, rail_n = ("VDD", "VDD", "VDD"), ("VSS", "VSS", "VSS")
    cascodes_p = centroid("pmos", 4, 1, rail_p, ("DIODE", "DIODE", "LD"), ("OUT1", "DIODE", "LO"))
    loads = centroid("pmos", 2, 6.5, rail_p, ("LD", "DIODE", "VDD"), ("LO", "DIODE", "VDD"))
    cascodes_n = centroid("nmos", 3, 2, rail_n, ("OUT1", "TAP", "INT"), ("DIODE", "VREF", "INR"))
    inputs = centroid("nmos", 1, 10, rail_n, ("INT", "TAP", "TAIL"), ("INR", "VREF", "TAIL"))

    # five tail units in one row between dummies
    tail = [nmos(1, 4, "VSS", "VSS", "VSS")] + [nmos(1, 4, "TAIL", "NBIAS", "VSS") for _ in range(5)] \
        + [nmos(1, 4, "VSS", "VSS", "VSS")]

    rows = [cascodes_p, loads, cascodes_n, inputs, tail]
    layout = Layout("fujrel_pair", 87.1, rows)
    layout.tap_strip("ptap1", "VSS", layout.y)
    layout.y -= 2.0
    for units in rows:
        layout.row(units)
        if units is loads:
            layout.close_well()

    layout.spines(["INT", "INR", "LD", "LO", "DIODE", "TAIL", "OUT1", "TAP", "VREF", "NBIAS", "VDD", "VSS"])
    return layout.finish(["VDD", "VSS", "TAP", "VREF", "NBIAS", "OUT1"])


# Stacked gain stage
def draw_stack():
    dummy_p = pmos(2, 4, "VDD", "VDD", "VDD")

    # PBIAS units with M3 beside its injector, and the sense amplifier over its fold, so that the
    # sense nets rise straight between the two rows
    units_p = [dummy_p, pmos(2, 4, "SOURCE3", "PBIAS", "VDD"), pmos(0.5, 8, "MID", "GATE3", "SOURCE3"),
               pmos(2, 4, "OUT2", "PBIAS", "VDD"), pmos(2, 4, "RS1", "PBIAS", "VDD"),
               pmos(2, 4, "GATE_REP", "PBIAS", "RS1"), pmos(2, 2, "DRAIN_A", "MID", "TAIL"),
               pmos(2, 2, "DRAIN_B", "REP", "TAIL"), pmos(2, 4, "MIRROR", "MIRROR", "VDD"),
               pmos(2, 4, "LOOP", "MIRROR", "VDD"), pmos(2, 4, "TS3", "PBIAS", "VDD"),
               pmos(2, 4, "TS2", "PBIAS", "TS3"), pmos(2, 4, "TS1", "PBIAS", "TS2"),
               pmos(2, 4, "TAIL", "PBIAS", "TS1"), dummy_p]

    # M1 under M3, then M2 under M1 with the tie and the replica's M2, the leak and the sense fold
    m1_row = [nmos(0.45, 40, "MID", "OUT1", "S1"), nmos(0.45, 40, "REP", "GATE_REP", "MR1A")]
    m2_row = [nmos(1.2, 12, "OUT2", "OUT1", "MID"), nmos(1, 12, "MID", "GATE_REP", "REP"),
              nmos(0.6, 12, "GATE_REP", "GATE_REP", "REP"), nmos(1, 0.5, "OUT2", "VSS", "VSS"),
              nmos(1, 4, "DRAIN_A", "DRAIN_A", "VSS"), nmos(1, 4, "LOOP", "DRAIN_A", "VSS"),
              nmos(1, 4, "DRAIN_B", "DRAIN_B", "VSS"), nmos(1, 4, "MIRROR", "DRAIN_B", "VSS")]
    replica_row = [nmos(0.45, 40, "MR1B", "GATE_REP", "MRS"), nmos(0.45, 40, "MR1A", "GATE_REP", "MR1B")]

    rows = [units_p, m1_row, m2_row, replica_row]
    layout = Layout("fujrel_stack", 85.0, rows)
    layout.tap_strip("ptap1", "VSS", layout.y)
    layout.y -= 2.0
    layout.row(units_p)
    layout.close_well()
    layout.row(m1_row)
    layout.row(m2_row)

    # Rf and Cf under the sense fold, so that LOOP stays short
    x0 = 51.25
    base, [(x, bottom)] = draw_resistor(layout, "rsil", [(4, "LOOP")], 25, x0)
    draw_loop_capacitor(layout, x0 + 17.0, x, bottom, base)
    layout.row(replica_row)

    # M1's source resistor and the replica's, three times as long, in one row of equal rhigh units
    draw_resistor(layout, "rhigh", [(14, "S1"), (42, "MRS")], 21, pitch=1.4, grounded=True)

    # The sense amplifier's nets and MID rise among their devices; the rest join on spines at the left.
    # NBIAS joins nothing in this cell, and stays a labelled port for the core's port list.
    layout.spines(["REP", "GATE_REP", "OUT2", "TAIL", "MR1A", "S1", "MRS", "GATE3", "OUT1", "PBIAS", "VDD", "VSS"],
                  risers={"MID": 24.5, "DRAIN_A": 43.0, "DRAIN_B": 50.5, "LOOP": x0 + 2.75, "MIRROR": 57.5})
    x, y = layout.spine_tops["VSS"]
    x -= SPINE_PITCH
    layout.shape(METAL3, x - SPINE_WIDTH / 2, y - 2.0, x + SPINE_WIDTH / 2, y)
    layout.spine_tops["NBIAS"] = (x, y)
    return layout.finish(["VDD", "VSS", "OUT1", "NBIAS", "PBIAS", "OUT2", "LOOP", "GATE3"])


def draw_loop_capacitor(layout, cap_x, x, bottom, base):
    """Cf right of its resistor, top plate on the resistor's free end and bottom plate on VDD."""
    cap = kit_cell("cmim", w="7.5u", l="7.5u")
    cap_y = base + 4.0
    layout.place(cap, cap_x, cap_y)

    # resistor end along Metal2 under the cap, to the top plate's via
    end_y = base - 0.9
    layout.stub(x, bottom, end_y, width=0.3)
    layout.via("Metal1", "Metal2", x, end_y)
    via_x = top_plate_to(layout, cap_x, cap_y, end_y)
    layout.shape(METAL2, x - 0.2, end_y - 0.2, via_x + 0.2, end_y + 0.2)

    # bottom plate up to a VDD track
    vdd_y = cap_y + 10.0
    layout.shape(METAL5, cap_x + 0.5, cap_y + 7.0, cap_x + 1.5, vdd_y + 0.5)
    layout.via("Metal2", "Metal5", cap_x + 1.0, vdd_y)
    layout.track("VDD", vdd_y, cap_x + 1.0, cap_x + 1.0)


# Beta-multiplier bias
def draw_bias():
    dummy_p = pmos(2, 4, "VDD", "VDD", "VDD")
    dummy_n = nmos(1, 4, "VSS", "VSS", "VSS")

    # PBIAS units: replica chains, cascode-gate chain and the mirror, between dummies
    chain = [pmos(2, 4, "V3", "PBIAS", "VDD"), pmos(2, 4, "V2", "PBIAS", "V3"),
             pmos(2, 4, "V1", "PBIAS", "V2"), pmos(2, 4, "VC", "PBIAS", "V1")]
    replicas = [[pmos(2, 4, f"RP{name}3", "PBIAS", "VDD"), pmos(2, 4, f"RP{name}2", "PBIAS", f"RP{name}3"),
                 pmos(2, 4, f"RP{name}1", "PBIAS", f"RP{name}2"), pmos(2, 4, "REPLICA", "PBIAS", f"RP{name}1")]
                for name in "ABC"]
    mirror = [pmos(2, 4, "PBIAS", "PBIAS", "VDD"), pmos(2, 4, "NBIAS", "PBIAS", "VDD")]
    units_p = [dummy_p, *replicas[0], *replicas[1], *replicas[2], *chain, *mirror, dummy_p]

    # dead-loop pull-up, three 100 um devices in series, one a row
    pull_up = [[pmos(0.15, 100, "DU2", "VSS", "VDD")], [pmos(0.15, 100, "DU1", "VSS", "DU2")],
               [pmos(0.15, 100, "DEAD", "VSS", "DU1")]]

    # detector PMOS
    logic_p = [pmos(0.15, 4, "STRONG", "REPLICA", "VDD"), pmos(0.3, 0.5, "LIVE", "DEAD", "VDD"),
               pmos(1.2, 0.5, "OK_N", "LIVE", "VDD"), pmos(1.2, 0.5, "OK_N", "STRONG", "VDD"),
               pmos(0.6, 0.5, "BP", "DEAD", "VDD"), pmos(0.6, 0.5, "BIAS_OK", "OK_N", "BP")]

    # NBIAS units of the strong reader and the dead detector, then the detector, start-up,
    # replica and cascode NMOS
    logic_n = [nmos(1, 4, "SS3", "NBIAS", "VSS"), nmos(1, 4, "SS2", "NBIAS", "SS3"),
               nmos(1, 4, "SS1", "NBIAS", "SS2"), nmos(1, 4, "STRONG", "NBIAS", "SS1"),
               nmos(0.3, 0.5, "GX", "STRONG", "VSS"), nmos(0.3, 0.5, "OK_N", "LIVE", "GX"),
               nmos(0.15, 0.5, "LIVE", "DEAD", "VSS"),
               nmos(1, 4, "DD1", "NBIAS", "VSS"), nmos(1, 4, "DEAD", "NBIAS", "DD1"),
               nmos(0.6, 1, "BIAS_OK", "OK_N", "VSS"), nmos(0.6, 1, "BIAS_OK", "DEAD", "VSS"),
               nmos(0.15, 4, "PBIAS", "DEAD", "VSS"), nmos(2, 8, "REPLICA", "VDD", "RN1"),
               nmos(1, 4, "VM", "VM", "VSS"), nmos(0.3, 1, "VC", "VC", "VM"), nmos(4, 1, "PBIAS", "VC", "X")]
    replica_foot = [nmos(0.15, 100, "RN1", "VDD", "VSS")]

    # 1 to 4 pair in common centroid: dummy, A A B A A, dummy
    pair = [dummy_n, nmos(1, 4, "X", "NBIAS", "RS"), nmos(1, 4, "X", "NBIAS", "RS"),
            nmos(1, 4, "NBIAS", "NBIAS", "VSS"),
            nmos(1, 4, "X", "NBIAS", "RS"), nmos(1, 4, "X", "NBIAS", "RS"), dummy_n]

    # The detector's weak nodes (STRONG, REPLICA, LIVE, OK_N) stay within three neighbouring rows,
    # because their wiring delays BIAS_OK on a fast ramp.
    rows = [*pull_up, units_p, logic_p, logic_n, replica_foot, pair]
    layout = Layout("fujrel_bias", 113.0, rows)
    layout.tap_strip("ptap1", "VSS", layout.y)
    layout.y -= 2.0
    layout.row(pull_up[0])
    layout.row(pull_up[1])
    layout.close_well()
    for units in (pull_up[2], units_p, logic_p):
        layout.row(units)
    layout.close_well()
    logic = layout.row(logic_n)
    draw_capacitor(layout, logic, 76.0)
    layout.row(replica_foot)
    layout.row(pair)
    draw_resistor(layout, "rppd", [(18, "RS")], 51, grounded=True)

    layout.spines(["OK_N", "LIVE", "STRONG", "REPLICA", "BIAS_OK", "DEAD", "VC", "VM", "DU1", "DU2", "RN1", "X",
                   "RS", "PBIAS", "NBIAS", "VDD", "VSS"])
    return layout.finish(["VDD", "VSS", "NBIAS", "PBIAS", "BIAS_OK"])


def draw_capacitor(layout, row, x):
    """The 100 fF start-up capacitor beside the detector NMOS, top plate on VDD and bottom plate on DEAD."""
    cap = kit_cell("cmim", w="8.2u", l="8.2u")
    y = row.base
    layout.place(cap, x, y)

    # bottom plate out to the left, and up to DEAD's gate track
    dead_y = row.gates["DEAD"]
    layout.shape(METAL5, x - 3.0, y + 3.5, x + 0.5, y + 4.5)
    layout.shape(METAL5, x - 3.0, y + 4.5, x - 2.0, dead_y)
    layout.via("Metal2", "Metal5", x - 2.5, dead_y)
    layout.track("DEAD", dead_y, row.right, x - 2.5)

    # top plate down to VDD's gate track
    vdd_y = row.gates["VDD"]
    layout.track("VDD", vdd_y, row.right, top_plate_to(layout, x, y, vdd_y))


def top_plate_to(layout, x, y, to_y):
    """Bring the top plate of a cmim placed at (x, y) out to its right, clear of the bottom plate, and along
    TopMetal1 to a via down to Metal2 at to_y. Returns the via's x."""
    layout.shape(TOPMETAL1, x + 6.0, y + 1.0, x + 12.0, y + 2.64)
    layout.shape(TOPMETAL1, x + 10.36, y + 2.64, x + 12.0, to_y)
    layout.via("Metal2", "TopMetal1", x + 11.18, to_y)
    return x + 11.18


def draw_resistor(layout, kind, chains, length, x0=0.0, pitch=RESISTOR_PITCH, grounded=False):
    """Chains of equal units in series in one row from x0, a dummy at each end, between two tie strips.

    Each chain is (count, first), and its first unit's bottom end goes out on a track of the net first, each chain's
    track a pitch below the one before. Returns the base of the units and, for each chain, the bottom end of its
    last unit, which is free for an even count; grounded ties those ends to the bottom strip instead."""
    unit = kit_cell(kind, w="0.5u", l=f"{length}u", b="0")
    pads = sorted(boxes(unit, METAL1), key=lambda box: box[0][1])
    bottom_pad, top_pad = pads[0], pads[-1]
    bottom_end, top_end = [(pad[0][1] + pad[1][1]) / 2 for pad in (bottom_pad, top_pad)]
    count = sum(size for size, _ in chains)
    top_y = layout.y - 1.0
    base = top_y - 2.0 - top_pad[1][1]
    bottom_y = base - 2.2 - len(chains) * TRACK_PITCH
    width = (count + 2) * pitch + 1.0
    layout.tap_strip("ptap1", "VSS", top_y, x_left=x0 - 0.5, x_right=x0 + width)
    ends = []
    for n in range(count + 2):
        x = x0 + 0.5 + n * pitch
        layout.place(unit, x, base)
        ends.append((x + 0.25, base + bottom_end, base + top_end))

    # dummies, both ends on the tie strips
    for x, bottom, top in (ends[0], ends[-1]):
        layout.stub(x, top, top_y, width=0.3)
        layout.stub(x, bottom, bottom_y, width=0.3)

    # series straps, alternately at the top and the bottom, and each chain's free first end on its track
    free, start = [], 1
    for number, (size, first) in enumerate(chains):
        for n in range(1, size):
            x, bottom, top = ends[start + n - 1]
            y = top if n % 2 else bottom
            layout.shape(METAL1, x - 0.23, y - 0.15, x + pitch + 0.23, y + 0.15)
        x, bottom, _ = ends[start]
        track_y = base - 1.5 - number * TRACK_PITCH
        layout.stub(x, bottom, track_y, width=0.3)
        layout.via("Metal1", "Metal2", x, track_y)
        layout.track(first, track_y, x, x)
        x, bottom, _ = ends[start + size - 1]
        free.append((x, bottom))
        start += size

    # tie the chains' last ends to VSS
    if grounded:
        for x, bottom in free:
            layout.stub(x, bottom, bottom_y, width=0.3)

    layout.tap_strip("ptap1", "VSS", bottom_y, x_left=x0 - 0.5, x_right=x0 + width)
    layout.y = bottom_y - 1.3
    return base, free


def write_cells(draws, description):
    """Command line of a layout script: draw each cell and write it to a GDS of its own in the output folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("out", nargs="?", default="build/gds", help="output folder")
    folder = pathlib.Path(parser.parse_args().out)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in draws:
        top = draw()
        library = gdstk.Library("fujrel", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path = folder / f"{top.name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"layout: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def main():
    write_cells((draw_pair, draw_stack, draw_bias), "Draw the comparator core's pair, stack and bias cells.")


if __name__ == "__main__":
    main()
