# Fujrel macro layout

import math

import gdstk

import core
from core import LABEL_TYPE, METAL3, snap

METAL4 = (50, 0)
SPACING = 0.21

# channel tracks in um
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 1.2
RAIL_WIDTH = 2.0
RAIL_PITCH = 3.0
STUB_WIDTH = 0.4
CELL_GAP = 3.0
EDGE = 2.0
PIN_LENGTH = 2.0


def labelled_ports(cell):
    """The ports of a drawn cell, as the points of its Metal3 labels."""
    return {label.text: label.origin for label in cell.labels
            if (label.layer, label.texttype) == (METAL3[0], LABEL_TYPE)}


class Placed:
    """A child cell where the macro put it, with its ports in the macro's coordinates."""

    def __init__(self, cell, x, y):
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.cell, self.dx, self.dy = cell, snap(x - x0), snap(y - y0)
        self.box = (x, y, x + x1 - x0, y + y1 - y0)
        self.ports = {net: (snap(px + self.dx), snap(py + self.dy)) for net, (px, py) in labelled_ports(cell).items()}
        self.metal4 = [((x0 + self.dx, y0 + self.dy), (x1 + self.dx, y1 + self.dy))
                       for (x0, y0), (x1, y1) in (polygon.bounding_box()
                                                  for polygon in cell.get_polygons(layer=METAL4[0],
                                                                                   datatype=METAL4[1]))]


class Macro:
    """The top cell, its children and its own tracks, with a spacing check of what it draws."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.children = []
        self.shapes = []  # (layer, net, x0, y0, x1, y1)

    def place(self, cell, x, y):
        placed = Placed(cell, x, y)
        self.cell.add(gdstk.Reference(cell, (placed.dx, placed.dy)))
        self.children.append(placed)
        # A cell's own Metal4 (the pads of its plate vias) stands in the way of the macro's tracks.
        for (x0, y0), (x1, y1) in placed.metal4:
            self.shapes.append((METAL4, f"{cell.name} pad", x0, y0, x1, y1))
        return placed

    def rect(self, layer, net, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        self.shapes.append((layer, net, x0, y0, x1, y1))

    # Drop a Metal3 to Metal4 via with its two pads
    def via(self, net, x, y):
        self.cell.add(gdstk.Reference(core.kit_cell("via_stack", b_layer="Metal3", t_layer="Metal4"),
                                      (snap(x), snap(y))))
        for layer in (METAL3, METAL4):
            self.shapes.append((layer, net, snap(x) - 0.35, snap(y) - 0.305, snap(x) + 0.35, snap(y) + 0.305))

    def trunk(self, net, x, y0, y1, width=TRUNK_WIDTH):
        self.rect(METAL3, net, x - width / 2, y0, x + width / 2, y1)

    def run(self, net, y, x0, x1, width=STUB_WIDTH):
        self.rect(METAL4, net, x0, y - width / 2, x1, y + width / 2)

    # Reach a child's port from a trunk at x
    def stub(self, net, x, port):
        px, py = port
        self.run(net, py, min(x, px) - 0.35, max(x, px) + 0.35)
        self.via(net, x, py)
        self.via(net, px, py)

    # Put a port on Metal3 at an edge, labelled in the top cell
    def pin(self, net, x, y, side):
        width = RAIL_WIDTH if net in ("VDD", "VSS") else TRUNK_WIDTH
        inward = PIN_LENGTH if side == "south" else -PIN_LENGTH
        self.rect(METAL3, net, x - width / 2, y, x + width / 2, y + inward)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y + inward / 2)), layer=METAL3[0], texttype=LABEL_TYPE))

    # Move everything so that the lower-left corner sits at the origin, as the LEF has it
    def to_origin(self):
        (x0, y0), _ = self.cell.bounding_box()
        for item in self.cell.polygons + self.cell.references + self.cell.labels:
            if isinstance(item, gdstk.Polygon):
                item.translate(-x0, -y0)
            else:
                item.origin = (snap(item.origin[0] - x0), snap(item.origin[1] - y0))

    def check(self):
        """Fail on any two shapes of different nets on one layer closer than the layer's spacing."""
        for n, (layer, net, x0, y0, x1, y1) in enumerate(self.shapes):
            for other_layer, other, u0, v0, u1, v1 in self.shapes[n + 1:]:
                if layer == other_layer and net != other and u0 < x1 + SPACING and x0 < u1 + SPACING \
                        and v0 < y1 + SPACING and y0 < v1 + SPACING:
                    raise ValueError(f"{net} and {other} come too close on layer {layer} near ({x0}, {y0})")
        for placed in self.children:
            cx0, cy0, cx1, cy1 = placed.box
            for layer, net, x0, y0, x1, y1 in self.shapes:
                if layer == METAL3 and x0 < cx1 + SPACING and cx0 < x1 + SPACING and y0 < cy1 and cy0 < y1 \
                        and not any(x0 <= px <= x1 and y0 <= py <= y1 for px, py in placed.ports.values()):
                    raise ValueError(f"a Metal3 track of {net} runs over {placed.cell.name} at ({x0}, {y0})")



class Channel:
    """A column of Metal3 trunks between cells, one a net, that reaches the ports of the cells on either side."""

    def __init__(self, macro, x, nets, rails=("VDD", "VSS")):
        self.macro, self.rails = macro, rails
        self.x = {}
        for net in nets:
            pitch = RAIL_PITCH if net in rails else TRUNK_PITCH
            self.x[net] = x + pitch / 2
            x += pitch
        self.right = x
        self.ends = {net: [] for net in nets}

    def serve(self, placed, aliases=None, unused=()):
        """Join every port of a placed cell to its net's trunk, but for ports that join nothing inside it."""
        for port, point in placed.ports.items():
            if port in unused:
                continue
            net = (aliases or {}).get(port, port)
            self.macro.stub(net, self.x[net], point)
            self.ends[net].append(point[1])

    def finish(self, tracks=None, south=(), north=(), top=None):
        """Draw each trunk over its ports, down to its track under the cells, or out to a pin at an edge."""
        for net, x in self.x.items():
            ys = list(self.ends[net])
            if tracks and net in tracks:
                ys.append(tracks[net])
                self.macro.via(net, x, tracks[net])
            if net in south:
                ys.append(0.0)
                self.macro.pin(net, x, 0.0, "south")
            if net in north:
                ys.append(top)
                self.macro.pin(net, x, top, "north")
            assert ys, f"trunk {net} joins nothing"
            width = RAIL_WIDTH if net in self.rails else TRUNK_WIDTH
            low = min(ys) if net in south else min(ys) - 0.4
            high = max(ys) if net in north else max(ys) + 0.4
            self.macro.trunk(net, x, low, high, width)


def _width(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    return x1 - x0


def mirror(cell):
    """The cell turned about its vertical axis, with its ports on the right."""
    turned = gdstk.Cell(cell.name + "_mirrored")
    turned.add(gdstk.Reference(cell, rotation=math.pi, x_reflection=True))
    for label in cell.labels:
        turned.add(gdstk.Label(label.text, (-label.origin[0], label.origin[1]), layer=label.layer,
                               texttype=label.texttype))
    return turned


def stack_up(macro, cells, x, y, align_right=False):
    """Place cells one above the other from y, aligned on their left edges or on their right edges at x."""
    placed = []
    for cell in cells:
        (x0, _), (x1, _) = cell.bounding_box()
        placed.append(macro.place(cell, x - (x1 - x0) if align_right else x, y))
        y = placed[-1].box[3] + CELL_GAP
    return placed


def draw_top(cells):
    """fujrel_top from its six drawn cells.

    The divider, the Schmitt trigger and the delay stand mirrored in the left column with their ports facing one
    channel, and the pair and the stack stand in the middle column facing the same channel from the other side,
    so that TAP, OUT2 and BAD stay short. The bias stands on the right with a channel of its own."""
    divider, schmitt, delay = (mirror(cells[name]) for name in ("fujrel_divider", "fujrel_schmitt", "fujrel_delay"))
    macro = Macro("fujrel_top")

    # tracks under the cells, for the nets of both channels
    tracks, y = {}, EDGE
    for net in ("VSS", "VDD", "NBIAS", "PBIAS", "BIAS_OK"):
        pitch = RAIL_PITCH if net in ("VDD", "VSS") else TRUNK_PITCH
        tracks[net] = y + pitch / 2
        y += pitch
    base = y + CELL_GAP

    # left column: the divider low, beside the pair's TAP, then the delay and the Schmitt trigger side by side
    left_width = max(_width(divider), _width(schmitt) + CELL_GAP + _width(delay))
    right_edge = EDGE + left_width
    column = stack_up(macro, [divider], right_edge, base, align_right=True)
    top_of_divider = column[0].box[3] + CELL_GAP
    placed_delay = macro.place(delay, right_edge - _width(delay), top_of_divider)
    placed_schmitt = macro.place(schmitt, placed_delay.box[0] - CELL_GAP - _width(schmitt), top_of_divider)

    # shared channel: digital and bias nets by the left column, the rails between, then the pair's analog nets
    middle = Channel(macro, right_edge + CELL_GAP,
                     ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TEST_EN", "BAD", "TOUT", "NRST", "BIAS_OK",
                      "PBIAS", "OUT2", "FORCE", "VSS", "VDD", "TAP", "VREF", "NBIAS", "OUT1", "GATE3"])
    pair, stack = stack_up(macro, [cells["fujrel_pair"], cells["fujrel_stack"]], middle.right + CELL_GAP, base)
    middle.serve(column[0])
    for placed in (placed_delay, placed_schmitt, pair):
        middle.serve(placed)
    middle.serve(stack, aliases={"LOOP": "GATE3"}, unused=["NBIAS"])

    # bias channel and the bias
    bias_channel = Channel(macro, max(pair.box[2], stack.box[2]) + CELL_GAP, ["VDD", "VSS", "NBIAS", "PBIAS", "BIAS_OK"])
    bias = macro.place(cells["fujrel_bias"], bias_channel.right + CELL_GAP, base)
    bias_channel.serve(bias)

    # trunks, tracks and pins: analog pins on the south edge, digital ones and the rails on the north edge
    top = max(placed.box[3] for placed in macro.children) + EDGE
    middle.finish(tracks, south=["FORCE", "VREF"],
                  north=["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TEST_EN", "TOUT", "NRST", "VDD", "VSS"],
                  top=top)
    bias_channel.finish(tracks)
    for net, track in tracks.items():
        width = RAIL_WIDTH if net in ("VDD", "VSS") else TRUNK_WIDTH
        xs = [channel.x[net] for channel in (middle, bias_channel)]
        macro.run(net, track, min(xs) - 0.35, max(xs) + 0.35, width)
    macro.check()
    macro.to_origin()
    return macro.cell


def draw_macro():
    import delay
    import divider
    import schmitt
    cells = {cell.name: cell for cell in (divider.draw_divider(), core.draw_pair(), core.draw_stack(),
                                          core.draw_bias(), schmitt.draw_schmitt(), delay.draw_delay())}
    return draw_top(cells)


def main():
    core.write_cells((draw_macro,), "Draw the Fujrel macro from its six cells.")


if __name__ == "__main__":
    main()
