#!/usr/bin/env python3

from lumba_draw import (HEAD, HEAD_GAP, HEAD_PITCH, STRIP, TAP, Drawing, Island, hbus, pad, run, snap, stack,
                        tap, trunk, via)

# rows, from the ground rail up
Y_RAIL = 0.2
SWITCH_WIDTH = 4.375   # one finger of either output switch
N_TOP = snap(Y_RAIL + TAP + 0.3 + SWITCH_WIDTH)
P_BOTTOM = snap(N_TOP + 2.1)
ISLAND_GAP = 0.7
PITCH = 0.46           # closest met2 risers
TRACK_PITCH = 0.8
RISER = 0.3
SPAN = STRIP + 0.5


def strip_x(k, length=0.5):
    return STRIP / 2 + k * (STRIP + length)


def gate_x(k, length=0.5):
    return STRIP + length / 2 + k * (STRIP + length)


def level(k):
    return N_TOP + HEAD_GAP + k * HEAD_PITCH


def middle(k):
    return level(k) + HEAD / 2


# gate cells: islands, input heads as (input, fingers, level, contact x), output straps
# as (n strip, p strip, jog level) and the output's riser as (x, level)
def inverter(length):
    return {
        "length": length,
        "n": (["Y", "VSSA"], 0.42),
        "p": (["Y", "VDDA"], 0.84),
        "heads": [("A", [0], 0, gate_x(0, length) + (0.11 if length < 1 else 0.0))],
        "straps": [(0, 0, None)],
        "output": (strip_x(0), 1),
    }


DRIVER = {
    "length": 0.5,
    "n": (["VSSA", "Y", "VSSA"], 2.0),
    "p": (["VDDA", "Y", "VDDA"], 4.0),
    "heads": [("A", [0, 1], 0, 0.45)],
    "straps": [(1, 1, None)],
    "output": (strip_x(1), 1),
}

# the output leaves the nfets in the middle and the series pfets at the end
NOR = {
    "length": 0.5,
    "n": (["VSSA", "Y", "VSSA"], 0.42),
    "p": (["VDDA", "MID", "Y"], 1.68),
    "heads": [("A", [0], 0, 0.5), ("B", [1], 1, 1.25)],
    "straps": [(1, 2, 0)],
    "output": (strip_x(2), 1),
}

NOR3 = {
    "length": 0.5,
    "n": (["VSSA", "Y", "VSSA", "Y"], 0.42),
    "p": (["VDDA", "MID1", "MID2", "Y"], 2.52),
    "heads": [("A", [0], 0, 0.5), ("B", [1], 1, 1.3), ("C", [2], 2, 1.95)],
    "straps": [(3, 3, None), (1, 3, 0)],
    "output": (strip_x(3), 1),
}

CELLS = {"inv": inverter(0.5), "slow": inverter(4.0), "driver": DRIVER, "nor": NOR, "nor3": NOR3}

# the row from the output switch to the hold switch, as in the schematic
GATES = [
    ("XAMPD", "driver", {"A": "AMP_EN_B", "Y": "AMP_EN"}),
    ("XAMPB", "driver", {"A": "AMP_ON", "Y": "AMP_EN_B"}),
    ("XAMP", "nor", {"A": "RELEASE_B", "B": "PD", "Y": "AMP_ON"}),
    ("XIREL", "inv", {"A": "RELEASE_IN", "Y": "RELEASE_B"}),
    ("XFULLD", "driver", {"A": "AMP_EN_FULL_B", "Y": "AMP_EN_FULL"}),
    ("XFULLB", "driver", {"A": "FULL_ON", "Y": "AMP_EN_FULL_B"}),
    ("XFULL", "nor3", {"A": "RELEASE_B", "B": "PD", "C": "FULL_B", "Y": "FULL_ON"}),
    ("XIFULL", "inv", {"A": "FULL_IN", "Y": "FULL_B"}),
    ("XAD1", "slow", {"A": "AMP_ON", "Y": "AMP_D1"}),
    ("XAD2", "slow", {"A": "AMP_D1", "Y": "AMP_D"}),
    ("XPD1", "slow", {"A": "PD", "Y": "PD_D1"}),
    ("XPD2", "slow", {"A": "PD_D1", "Y": "PD_D"}),
    ("XHD1", "slow", {"A": "HOLD_ON", "Y": "HOLD_D1"}),
    ("XHD2", "slow", {"A": "HOLD_D1", "Y": "HOLD_D"}),
    ("XBIAS", "nor", {"A": "BIAS_EN_IN", "B": "HOLD_D", "Y": "BIAS_EN_B"}),
    ("XBIASD", "inv", {"A": "BIAS_EN_B", "Y": "BIAS_EN"}),
    ("XHREQ", "nor", {"A": "CONNECT_IN", "B": "AMP_D", "Y": "HOLD_REQ_B"}),
    ("XHOLD", "nor", {"A": "HOLD_REQ_B", "B": "PD_D", "Y": "HOLD_ON"}),
]

# ports that leave on a riser to the top edge
TOP_PORTS = ["AMP_EN", "AMP_EN_B", "AMP_EN_FULL", "RELEASE_IN", "PD", "FULL_IN",
             "BIAS_EN_IN", "BIAS_EN_B", "BIAS_EN", "CONNECT_IN"]


# poly contact on a gate run at one level, with a landing for the riser
def head(d, x_low, x_high, level_index, x):
    y1 = level(level_index)
    y2 = y1 + HEAD
    y = y1 + HEAD / 2
    d.box("poly", min(x_low, x - 0.135), y1, max(x_high, x + 0.135), y2)
    pad(d, "licon", x, y, 0.085)
    d.box("li", x - 0.095, y1, x + 0.095, y2)
    pad(d, "mcon", x, y, 0.085)
    d.box("met1", x - 0.13, y1, x + 0.13, y2)


def gate_cell(d, x0, cell, nets, risers):
    length = cell["length"]
    n_strips, n_width = cell["n"]
    p_strips, p_width = cell["p"]
    lengths = [length] * (len(n_strips) - 1)
    local = dict(nets, VSSA="VSSA", VDDA="VDDA")
    n = Island(d, x0, N_TOP - n_width, n_width, lengths, [local.get(s, s) for s in n_strips], "n", lvt=False)
    p = Island(d, x0, P_BOTTOM, p_width, lengths, [local.get(s, s) for s in p_strips], "p", lvt=False)

    # poly from one island to the other
    for x in n.gate_x:
        d.box("poly", x, N_TOP, x + length, P_BOTTOM)

    for name, fingers, level_index, x in cell["heads"]:
        low = n.gate_x[fingers[0]]
        high = n.gate_x[fingers[-1]] + length
        head(d, low, high, level_index, x0 + x)
        risers.append((nets[name], x0 + x, middle(level_index)))

    for n_strip, p_strip, jog in cell["straps"]:
        x_n, x_p = n.strip_center(n_strip), p.strip_center(p_strip)
        if jog is None:
            d.box("met1", x_n - 0.13, N_TOP - 0.1, x_n + 0.13, P_BOTTOM + 0.1)
        else:
            d.box("met1", x_n - 0.13, N_TOP - 0.1, x_n + 0.13, level(jog) + HEAD)
            d.box("met1", x_n - 0.13, level(jog), x_p + 0.13, level(jog) + HEAD)
            d.box("met1", x_p - 0.13, level(jog), x_p + 0.13, P_BOTTOM + 0.1)
    x, level_index = cell["output"]
    risers.append((nets["Y"], x0 + x, middle(level_index)))
    return n, p


def draw():
    d = Drawing("lumba_hold")
    risers = []
    n_islands, p_islands = [], []

    # output switch, nfet under pfet, OUT on the inner strips
    x_switch = 2.0
    son = Island(d, x_switch, N_TOP - SWITCH_WIDTH, SWITCH_WIDTH, [0.5] * 4,
                 ["VOUT", "OUT", "VOUT", "OUT", "VOUT"], "n", lvt=True)
    sop = Island(d, x_switch, P_BOTTOM, SWITCH_WIDTH, [0.5] * 8,
                 ["VOUT" if k % 2 == 0 else "OUT" for k in range(9)], "p", lvt=True)
    n_islands.append(son)
    p_islands.append(sop)

    # switch gates out to a riser each, just past the pfet
    x_amp_en = snap(sop.x1 + 0.6)
    x_amp_en_b = snap(x_amp_en + 0.6)
    son.head(list(range(4)), "top", level=0)
    sop.head(list(range(8)), "bottom", level=0)
    d.box("met1", son.gate_x[-1], level(0), x_amp_en + 0.13, level(0) + HEAD)
    y_sop = P_BOTTOM - HEAD_GAP - HEAD
    d.box("met1", sop.gate_x[-1], y_sop, x_amp_en_b + 0.13, P_BOTTOM - HEAD_GAP)
    risers.append(("AMP_EN", x_amp_en, middle(0)))
    risers.append(("AMP_EN_B", x_amp_en_b, y_sop + HEAD / 2))

    # OUT and VOUT along both islands, joined on met3 at the left edge, pins on met2
    x_edge = 0.0
    y_switch = {"OUT": (N_TOP - 1.0, P_BOTTOM + 1.0), "VOUT": (N_TOP - 2.2, P_BOTTOM + 2.2)}
    x_join = {"OUT": 0.6, "VOUT": 1.4}
    for net, (y_n, y_p) in y_switch.items():
        son.connect(net, y_n, x1=x_edge + 0.2)
        sop.connect(net, y_p, x1=x_join[net])
        stack(d, x_join[net], y_n, "met2", "met3")
        stack(d, x_join[net], y_p, "met2", "met3")
        trunk(d, x_join[net], y_n - 0.25, y_p + 0.25)

    # gate row
    x = x_amp_en_b + 0.6
    for name, kind, nets in GATES:
        n, p = gate_cell(d, x, CELLS[kind], nets, risers)
        n_islands.append(n)
        p_islands.append(p)
        x = n.x1 + ISLAND_GAP

    # hold switch, VBN_M on the left strip, VBN_S on the right
    sw = Island(d, x, N_TOP - 1.0, 1.0, [2.0], ["VBN_M", "VBN_S"], "n", lvt=False)
    n_islands.append(sw)
    x_gate = sw.gate_x[0] + 1.0
    d.box("poly", sw.gate_x[0], N_TOP, sw.gate_x[0] + 2.0, level(0))
    head(d, sw.gate_x[0], sw.gate_x[0] + 2.0, 0, x_gate)
    risers.append(("HOLD_ON", x_gate, middle(0)))
    width = snap(sw.x1 + 1.0)

    # supply rails, each tapping its own well along the whole row
    top = max(island.top for island in p_islands)
    y_vdda = top + 0.3
    tap(d, 0.2, Y_RAIL, width - 0.2, Y_RAIL + TAP, "p")
    tap(d, 0.2, y_vdda, width - 0.2, y_vdda + TAP, "n")
    d.box("nwell", 0.0, P_BOTTOM - 0.18, width, y_vdda + TAP + 0.18)
    for island in n_islands:
        for k in island.strips_of("VSSA"):
            island.strap(k, Y_RAIL + TAP - 0.1, island.y0 + 0.1)
    for island in p_islands:
        for k in island.strips_of("VDDA"):
            island.strap(k, island.top - 0.1, y_vdda + 0.1)

    # poly contacts in the gap share one implant
    d.box("npc", x_switch, level(0) - 0.1, sw.x1, level(2) + HEAD + 0.1)

    # VBN_M and VBN_S out to the right edge on met2
    for net, y in (("VBN_S", N_TOP - 0.25), ("VBN_M", N_TOP - 0.75)):
        x_strip = sw.strip_center(sw.strips.index(net))
        via(d, "via1", x_strip, y)
        hbus(d, y, x_strip - 0.2, width)
        d.pin("met2", net, width - 0.4, y - 0.1, width, y + 0.1)

    # risers on met2, nets between gates on met3 tracks packed from the pfet row up
    xs = sorted(x for _, x, _ in risers)
    for left, right in zip(xs, xs[1:]):
        if right - left < PITCH - 1e-6:
            raise ValueError(f"risers at {left:.3f} and {right:.3f} are too close")
    nets = {}
    for net, x, y in risers:
        nets.setdefault(net, []).append((x, y))
    tracks = []
    track_of = {}
    for net in sorted((net for net in nets if len(nets[net]) > 1), key=lambda net: min(nets[net])[0]):
        low = min(x for x, _ in nets[net])
        high = max(x for x, _ in nets[net])
        for k, end in enumerate(tracks):
            if end + TRACK_PITCH < low:
                tracks[k] = high
                break
        else:
            k = len(tracks)
            tracks.append(high)
        track_of[net] = (k, low, high)
    y_track = [P_BOTTOM + 0.4 + k * TRACK_PITCH for k in range(len(tracks))]
    height = snap(max(y_vdda + TAP, y_track[-1] + 0.2) + 0.5)

    for net, points in nets.items():
        tops = []
        if net in track_of:
            k, low, high = track_of[net]
            d.box("met3", low - 0.25, y_track[k] - 0.2, high + 0.25, y_track[k] + 0.2)
            tops = [y_track[k] + 0.2] * len(points)
            for x, _ in points:
                via(d, "via2", x, y_track[k])
        else:
            tops = [None]
        if net in TOP_PORTS:
            tops[0] = height
        for (x, y), y_top in zip(points, tops):
            via(d, "via1", x, y)
            d.box("met2", x - RISER / 2, y - 0.165, x + RISER / 2, y_top if y_top else y + 0.165)
        if net in TOP_PORTS:
            x = points[0][0]
            d.pin("met2", net, x - RISER / 2, height - 0.4, x + RISER / 2, height)

    # ports on the edges
    d.pin("met1", "VSSA", 0.25, Y_RAIL + 0.05, 0.65, Y_RAIL + TAP - 0.05)
    d.pin("met1", "VDDA", 0.25, y_vdda + 0.05, 0.65, y_vdda + TAP - 0.05)
    for net, (y_n, _) in y_switch.items():
        d.pin("met2", net, x_edge, y_n - 0.1, x_edge + 0.4, y_n + 0.1)
    return d


if __name__ == "__main__":
    run(draw)
