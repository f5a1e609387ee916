# LEF abstract of a drawn macro

import argparse
import pathlib

import klayout.db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
PIN_LAYER = "Metal3"
PIN_DEPTH = 2.0
LABEL = (30, 25)
DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "NRST": ("OUTPUT", "SIGNAL"),
              "TOUT": ("OUTPUT", "SIGNAL")}


def boxes(region, dbu):
    """A region as boxes in um, each a line of LEF."""
    return [f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"
            for polygon in region.each_merged()
            for trapezoid in polygon.decompose_trapezoids()
            for box in [trapezoid.bbox()]]


def abstract(gds, name):
    """The LEF text of the top cell of a GDS whose lower-left corner is at the origin."""
    layout = klayout.db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu
    bounds = top.bbox()
    if bounds.left != 0 or bounds.bottom != 0:
        raise ValueError(f"{gds}: the lower-left corner is at ({bounds.left * dbu}, {bounds.bottom * dbu}), not at 0 0")

    # pins: the top cell's own Metal3 under each label, where it lies within PIN_DEPTH of the edge
    metal = layout.layer(*METALS[PIN_LAYER])
    own = klayout.db.Region(top.shapes(metal)).merged()
    depth = round(PIN_DEPTH / dbu)
    edge = klayout.db.Region(bounds) - klayout.db.Region(bounds.enlarged(-depth, -depth))
    pins = {}
    for shape in top.shapes(layout.layer(*LABEL)).each():
        if not shape.is_text():
            continue
        point = klayout.db.Point(shape.text.x, shape.text.y)
        touched = [polygon for polygon in own.each() if polygon.inside(point)]
        if not touched:
            raise ValueError(f"{gds}: the label {shape.text.string} is on no {PIN_LAYER} of the top cell")
        at_edge = klayout.db.Region(touched) & edge
        if at_edge.is_empty():
            raise ValueError(f"{gds}: the pin {shape.text.string} does not reach the edge")
        pins.setdefault(shape.text.string, klayout.db.Region()).insert(at_edge)
    if not pins:
        raise ValueError(f"{gds}: the top cell has no labelled pin")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {bounds.width() * dbu:.3f} BY {bounds.height() * dbu:.3f} ;"]
    for net in sorted(pins):
        direction, use = DIRECTIONS.get(net, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {PIN_LAYER} ;"]
        lines += [f"        {rect}" for rect in boxes(pins[net], dbu)]
        lines += ["    END", f"  END {net}"]

    # obstructions: every metal but the pins, the pin layer as boxes around them
    lines.append("  OBS")
    pinned = klayout.db.Region()
    for region in pins.values():
        pinned += region
    for name_of_layer, (number, datatype) in METALS.items():
        drawn = klayout.db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
        if drawn.is_empty():
            continue
        lines.append(f"    LAYER {name_of_layer} ;")
        if name_of_layer == PIN_LAYER:
            lines += [f"      {rect}" for rect in boxes(drawn - pinned, dbu)]
        else:
            lines.append(f"      RECT 0.000 0.000 {bounds.width() * dbu:.3f} {bounds.height() * dbu:.3f} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn macro from its GDS.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("lef", type=pathlib.Path)
    arguments = parser.parse_args()
    name = arguments.gds.stem
    arguments.lef.parent.mkdir(parents=True, exist_ok=True)
    arguments.lef.write_text(abstract(arguments.gds, name))
    print(f"lef: wrote {arguments.lef} for {name}")


if __name__ == "__main__":
    main()
