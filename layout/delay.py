# Release delay layout

import core
from core import METAL1, METAL3, METAL5, TOPMETAL1, Layout, kit_cell, nmos, pmos

CELL_WIDTH = 34.0
RISER_PITCH = 1.2
TIMING_SIDE = 32.6
TRIP_SIDE = 3.65
PLATE_MARGIN = 0.6


def riser_places(layout, nets, low):
    """One Metal3 riser for each inner net, near the middle of its tracks and at least a pitch from the next."""
    wanted = []
    for net in nets:
        centres = [(x_left + x_right) / 2 for name, _, x_left, x_right in layout.tracks if name == net]
        wanted.append((sum(centres) / len(centres), net))
    places, x = {}, low - RISER_PITCH
    for centre, net in sorted(wanted):
        x = max(centre, x + RISER_PITCH)
        places[net] = round(x * 20) / 20
    return places


def shift_via(layout, x, y, dx):
    """Move the Metal1 to Metal2 via at (x, y) sideways by dx, bridged on Metal1.

    A 0.13 um device's rail stub passes its drain's via pad too closely (M1.b), so that pad steps aside."""
    via = kit_cell("via_stack", b_layer="Metal1", t_layer="Metal2")
    for reference in layout.cell.references:
        if reference.cell is via and abs(reference.origin[0] - x) < 1e-3 and abs(reference.origin[1] - y) < 1e-3:
            reference.origin = (round((x + dx) / 0.005) * 0.005, reference.origin[1])
            layout.shape(METAL1, x - 0.08, y - 0.2, x + dx, y + 0.2)
            return
    raise ValueError(f"no via at ({x}, {y})")


def plate_riser(layout, x, plate_top, net_top, via_y):
    """Take a top plate up on TopMetal1 past its bottom plate and down to Metal3 at (x, via_y)."""
    layout.shape(TOPMETAL1, x - 0.82, plate_top - 2.0, x + 0.82, via_y + 0.82)
    layout.via("Metal3", "TopMetal1", x, via_y)
    if via_y > net_top:
        layout.shape(METAL3, x - 0.2, net_top, x + 0.2, via_y + 0.3)


def draw_delay():
    dummy_p = pmos(2, 4, "VDD", "VDD", "VDD")

    # four series PBIAS units between dummies, CAP at the right end
    mirror = [dummy_p, pmos(2, 4, "I3", "PBIAS", "VDD"), pmos(2, 4, "I2", "PBIAS", "I3"),
              pmos(2, 4, "I1", "PBIAS", "I2"), pmos(2, 4, "CAP", "PBIAS", "I1"), dummy_p]

    # logic PMOS: NRST driver and NAND on the left, the clear logic, the threshold inverter by CAP
    logic_p = [pmos(1, 0.13, "NRST", "NRST_N", "VDD"), pmos(2.4, 0.5, "NRST_N", "FULL", "VDD"),
               pmos(2.4, 0.5, "NRST_N", "BIAS_OK", "VDD"), pmos(0.6, 0.5, "FULL", "TRIP", "VDD"),
               pmos(0.6, 0.5, "BAD_N", "BAD", "VDD"), pmos(1.2, 0.5, "BX", "TEST_EN", "VDD"),
               pmos(1.2, 0.5, "CLEAR", "BAD_N", "BX"), pmos(0.6, 0.5, "BIAS_N", "BIAS_OK", "VDD"),
               pmos(1.2, 1, "TRIP", "CAP", "VDD")]

    # logic NMOS in the same order, then the clear switches with their CAP ends side by side
    logic_n = [nmos(2, 1, "NRST", "NRST_N", "VSS"), nmos(0.6, 0.13, "GX", "BIAS_OK", "VSS"),
               nmos(0.6, 0.13, "NRST_N", "FULL", "GX"), nmos(0.3, 0.5, "FULL", "TRIP", "VSS"),
               nmos(0.3, 0.5, "BAD_N", "BAD", "VSS"), nmos(0.3, 0.5, "CLEAR", "BAD_N", "VSS"),
               nmos(0.3, 0.5, "CLEAR", "TEST_EN", "VSS"), nmos(0.3, 0.5, "BIAS_N", "BIAS_OK", "VSS"),
               nmos(0.3, 1, "TRIP", "CAP", "VSS"), nmos(0.3, 4, "CAP", "BIAS_N", "VSS"),
               nmos(0.3, 4, "VSS", "CLEAR", "CAP")]

    rows = [mirror, logic_p, logic_n]
    layout = Layout("fujrel_delay", CELL_WIDTH, rows)
    layout.tap_strip("ptap1", "VSS", layout.y)
    layout.y -= 2.0
    layout.row(mirror)
    driver = layout.row(logic_p)
    shift_via(layout, logic_p[0].drain_x, driver.drains["NRST"], 0.3)
    layout.close_well()
    logic = layout.row(logic_n)

    # Both capacitors lie over the logic rows, clear of the mirror. Their bottom plates are one Metal5
    # sheet on VSS, which also screens the logic from CAP.
    risers = riser_places(layout, ["NRST_N", "FULL", "BAD_N", "CLEAR", "BIAS_N", "TRIP", "CAP"], 1.0)
    tie_y = min(y for name, y, _, _ in layout.tracks if name == "VSS")
    x0, y0 = PLATE_MARGIN, tie_y - 0.5 + PLATE_MARGIN
    layout.place(kit_cell("cmim", w=f"{TIMING_SIDE}u", l=f"{TIMING_SIDE}u"), x0, y0)
    plate_top = y0 + TIMING_SIDE + PLATE_MARGIN

    trip_x = risers["TRIP"]
    trip_x0, trip_y0 = trip_x - TRIP_SIDE / 2, y0 + TIMING_SIDE + 0.8
    layout.place(kit_cell("cmim", w=f"{TRIP_SIDE}u", l=f"{TRIP_SIDE}u"), trip_x0, trip_y0)
    trip_top = trip_y0 + TRIP_SIDE + PLATE_MARGIN

    # top plates up to their risers
    tops = {net: max(y for name, y, _, _ in layout.tracks if name == net) for net in ("CAP", "TRIP")}
    plate_riser(layout, risers["CAP"], y0 + TIMING_SIDE, tops["CAP"], plate_top + 1.5)
    plate_riser(layout, trip_x, trip_y0 + TRIP_SIDE, tops["TRIP"], trip_top + 1.5)

    # bottom plate out to the left, onto the bottom tie strip
    layout.shape(METAL5, x0 - PLATE_MARGIN - 1.6, tie_y - 0.35, x0, tie_y + 0.35)
    layout.via("Metal2", "Metal5", x0 - PLATE_MARGIN - 1.1, tie_y)

    layout.spines(["BAD", "TEST_EN", "BIAS_OK", "NRST", "PBIAS", "VDD", "VSS"], risers=risers)
    assert logic.right <= CELL_WIDTH
    return layout.finish(["VDD", "VSS", "BAD", "TEST_EN", "BIAS_OK", "PBIAS", "NRST"])


def main():
    core.write_cells((draw_delay,), "Draw the release delay cell.")


if __name__ == "__main__":
    main()
