# Output Schmitt trigger layout

import core
from core import METAL2, METAL3, TOPMETAL1, SPINE_WIDTH, Layout, kit_cell, nmos, pmos

PORTS = ["VDD", "VSS", "OUT2", "TEST_EN", "BAD", "TOUT"]


class CompactLayout(Layout):
    """Layout with narrow Metal1-Metal2 and single-cut Metal2-Metal3 vias.

    The source and drain strips of a 0.13 um device are only 0.51 um apart, too close for the kit's
    default 2 x 2 via pad beside the other strip."""

    def via(self, bottom, top, x, y):
        if (bottom, top) == ("Metal1", "Metal2"):
            self.place(kit_cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=2), x, y)
        elif (bottom, top) == ("Metal2", "Metal3"):
            self.place(kit_cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
        else:
            super().via(bottom, top, x, y)


def extend(layout, y, x_from, x_to):
    """Carry a Metal2 track at y on to x_to."""
    layout.shape(METAL2, x_from, y - core.TRACK_WIDTH / 2, x_to + 0.35, y + core.TRACK_WIDTH / 2)


def draw_schmitt():
    # input stage and BAD, GOOD and TOUT drivers, one row of each type in the same order
    units_p = [pmos(3, 0.13, "PX", "OUT2", "VDD"), pmos(3, 0.13, "SB", "OUT2", "PX"),
               pmos(0.5, 0.13, "VSS", "SB", "PX"), pmos(0.3, 1, "GOOD", "SB", "VDD"),
               pmos(3, 0.13, "BAD", "GOOD", "VDD"), pmos(1, 0.13, "TOUTB", "GOOD", "VDD"),
               pmos(1, 0.13, "TOUTB", "TEST_EN", "VDD"), pmos(4, 0.13, "TOUT", "TOUTB", "VDD")]
    units_n = [nmos(0.3, 0.13, "NX", "OUT2", "VSS"), nmos(0.3, 0.13, "SB", "OUT2", "NX"),
               nmos(0.15, 0.13, "VDD", "SB", "NX"), nmos(2, 0.13, "GOOD", "SB", "VSS"),
               nmos(0.5, 0.13, "BAD", "GOOD", "VSS"), nmos(1, 0.13, "NT", "TEST_EN", "VSS"),
               nmos(1, 0.13, "TOUTB", "GOOD", "NT"), nmos(2, 0.13, "TOUT", "TOUTB", "VSS")]

    # devices on the left, the two capacitors in a column on the right
    places = [sum(unit.width + core.UNIT_GAP for unit in units_p[:n]) for n in range(len(units_p))]
    rows_right = max(sum(unit.width + core.UNIT_GAP for unit in units) - core.UNIT_GAP
                     for units in (units_p, units_n))
    cap_x = rows_right + 1.6
    layout = CompactLayout("fujrel_schmitt", cap_x + 4.4, [units_p, units_n])

    row_p = layout.row(units_p)
    layout.close_well()
    row_n = layout.row(units_n)

    # XCBAD over the PMOS row's drain channel, top plate down to its ntap track
    tie_y = min(row_p.drains.values()) - 1.2
    layout.place(kit_cell("cmim", w="3u", l="3u"), cap_x, tie_y + 1.5)
    bad_y = row_p.drains["BAD"]
    extend(layout, bad_y, 0.0, cap_x + 0.3)
    layout.via("Metal2", "Metal5", cap_x + 0.3, bad_y)
    layout.shape(TOPMETAL1, cap_x + 0.68, tie_y - 0.82, cap_x + 2.32, tie_y + 2.76)
    extend(layout, tie_y, 0.0, cap_x + 1.5)
    layout.via("Metal2", "TopMetal1", cap_x + 1.5, tie_y)

    # XCSB beside the NMOS row's SB and VDD tracks, top plate out to the right
    vdd_y, sb_y = row_n.drains["VDD"], row_n.drains["SB"]
    assert abs(sb_y - vdd_y - 1.0) < 1e-6, "SB and VDD tracks must be neighbours"
    layout.place(kit_cell("cmim", w="2u", l="2u"), cap_x, vdd_y - 1.0)
    extend(layout, sb_y, 0.0, cap_x + 0.2)
    layout.via("Metal2", "Metal5", cap_x + 0.2, sb_y)
    layout.shape(TOPMETAL1, cap_x + 0.37, vdd_y - 0.82, cap_x + 4.07, vdd_y + 0.82)
    extend(layout, vdd_y, 0.0, cap_x + 3.25)
    layout.via("Metal2", "TopMetal1", cap_x + 3.25, vdd_y)

    # ports on spines at the left, OUT2 nearest; SB, GOOD and TOUTB rise between their devices
    # BAD's spine lies outermost beside VDD's, away from TOUT, because its coupling to the rail holds it
    # high on a fast ramp.
    gaps = [place - core.UNIT_GAP / 2 for place in places]
    layout.spines(["OUT2", "TEST_EN", "TOUT", "VSS", "VDD", "BAD"],
                  risers={"SB": gaps[3], "GOOD": gaps[5], "TOUTB": gaps[7]})

    # Label each port on a plain stretch above its top via, where the macro drops its own via.
    for net in PORTS:
        x, y = layout.spine_tops[net]
        layout.shape(METAL3, x - SPINE_WIDTH / 2, y, x + SPINE_WIDTH / 2, y + 1.5)
        layout.label(net, METAL3, x, y + 1.0)
    return layout.cell


def main():
    core.write_cells((draw_schmitt,), "Draw the output Schmitt trigger cell.")


if __name__ == "__main__":
    main()
