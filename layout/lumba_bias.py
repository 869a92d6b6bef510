#!/usr/bin/env python3

from lumba_draw import BUS, TAP, Drawing, Island, hbus, run, snap, tap, via

# slave M9, one finger as drawn for the reference mirror XM3
SLAVE_WIDTH = 16.0
SLAVE_LENGTH = 2.0

# pull-down XMP3
SWITCH_WIDTH = 0.42
SWITCH_LENGTH = 0.15

# n-well enclosure of p diffusion and of n tap, n-well to n diffusion
WELL_ENCLOSURE = 0.18
WELL_SPACE = 0.34
WELL_WIDTH = 0.84
TAP_SPACE = 0.27


def draw():
    d = Drawing("lumba_bias")

    # slave M9, gate bar below the finger and over the ground rail
    x_slave = WELL_ENCLOSURE + TAP + TAP_SPACE
    rail_top = 0.125 + TAP
    y_slave = rail_top + 0.3 + 0.33 + 0.25
    slave = Island(d, x_slave, y_slave, SLAVE_WIDTH, [SLAVE_LENGTH], ["VDDA", "VBN_M"], "p", lvt=False)
    gate = slave.head([0], "bottom")

    # the well edge stands as far from the finger on the right as on the tapped left, which keeps
    # the well-proximity shift of its threshold small and alike on both edges
    well_right = slave.x1 + TAP_SPACE + TAP + WELL_ENCLOSURE

    # pull-down XMP3 beside the slave, out of the well, drain towards the slave
    x_switch = well_right + WELL_SPACE
    y_bus = snap(slave.y0 + 0.3)
    y_switch = y_bus + 0.35
    switch = Island(d, x_switch, y_switch, SWITCH_WIDTH, [SWITCH_LENGTH], ["VBN_M", "VSSA"], "n", lvt=False)
    enable = switch.head([0], "top")
    width = snap(switch.x1 + 0.6)

    # supply rails, the substrate tap along the bottom edge and the well tap along the top
    rail = (0.125, 0.125, width - 0.125, rail_top)
    tap(d, *rail, "p")
    tap_bottom = slave.top + TAP_SPACE
    well_tap = (WELL_ENCLOSURE, tap_bottom, width - WELL_ENCLOSURE, tap_bottom + TAP)
    tap(d, *well_tap, "n")

    # a second well tap down the side of the slave keeps its whole finger within 15 um of a tap
    tap(d, WELL_ENCLOSURE, slave.y0, WELL_ENCLOSURE + TAP, well_tap[1], "n", metal=False)
    well_top = well_tap[3] + WELL_ENCLOSURE
    d.box("nwell", 0.0, slave.y0 - WELL_ENCLOSURE, well_right, well_top)
    d.box("nwell", 0.0, well_top - WELL_WIDTH, width, well_top)

    # sources to their rails
    slave.strap(0, slave.top - 0.1, well_tap[1] + 0.1)
    switch.strap(1, rail[3] - 0.1, switch.y0 + 0.1)

    # VBN_M from both drains to the right edge
    via(d, "via1", slave.strip_center(1), y_bus)
    switch.tie(0, y_bus)
    hbus(d, y_bus, slave.strip_center(1) - 0.2, width)

    # VBP from the gate bar to the left edge
    y_gate = snap((gate[1] + gate[3]) / 2)
    x_gate = snap(gate[0] + 0.2)
    via(d, "via1", x_gate, y_gate)
    hbus(d, y_gate, 0.0, x_gate + 0.2)

    # BIAS_EN_B from the switch gate bar to the right edge
    y_enable = snap((enable[1] + enable[3]) / 2)
    x_enable = snap((enable[0] + enable[2]) / 2)
    via(d, "via1", x_enable, y_enable)
    hbus(d, y_enable, x_enable - 0.2, width)

    # BIAS_EN reaches no device here, and its pin only carries the port of the schematic
    y_unused = snap(y_enable + 0.8)
    hbus(d, y_unused, width - 0.8, width)

    # ports
    edge = BUS / 2 - 0.05
    d.pin("met1", "VSSA", rail[0] + 0.05, rail[1] + 0.05, rail[0] + 0.45, rail[3] - 0.05)
    d.pin("met1", "VDDA", well_tap[0] + 0.05, well_tap[1] + 0.05, well_tap[0] + 0.45, well_tap[3] - 0.05)
    d.pin("met2", "VBP", 0.0, y_gate - edge, 0.4, y_gate + edge)
    d.pin("met2", "VBN_M", width - 0.4, y_bus - edge, width, y_bus + edge)
    d.pin("met2", "BIAS_EN_B", width - 0.4, y_enable - edge, width, y_enable + edge)
    d.pin("met2", "BIAS_EN", width - 0.4, y_unused - edge, width, y_unused + edge)
    return d


if __name__ == "__main__":
    run(draw)
