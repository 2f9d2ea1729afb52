import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import Block, ly, mos, ptap, taps, um, unit_width, UNIT_GAP  # noqa: E402

NWELL = (31, 0)
PSD = (14, 0)
EDGE = 20.0             # outer edge of the substrate taps, set by the split loads' 0.85 um spacing
TAP = EDGE - 0.4        # where ground lines land on the side taps
VBN_X, ENABLE_X, SUPPLY_X = -18.3, 18.3, -19.3
LIMITER_X = 14.4        # LIM_P at -x, LIM_N at +x
PRE_X, AMP_X, FIRST_X, FILTER_X = 8.66, 4.83, 1.5, 11.0

# secondary protection on the left pad, left edges of its parts, mirrored on the right
GUARD = {"resistor": -16.4, "antenna": -14.7, "tap": -13.76, "well": -12.46, "diode": -12.15, "well_end": -6.86}
GUARD_COLUMN = -6.4     # inner node up to the limiter's gate line
ANTENNA = (0.64, 3.1)   # dantenna w, l
DIODE = (4.98, 0.64)    # dpantenna w, l
INVERTER_X = 14.0       # equaliser inverter, right of FIL_N

# load halves on the right of the axis, N piece and P piece left edges, mirrored on the left,
# and how far each head is drawn down so that no two jumpers meet
LOADS = [("LIM1", 1.0, 7.6, 0.5, 2.0, 0.3, 1.2), ("AMP", 2.0, 46.4, 3.35, 5.33, 0.3, 1.2),
         ("PRE", 2.0, 46.4, 7.18, 9.16, 2.1, 3.0), ("LIM", 6.0, 30.4, 11.01, 14.86, 0.3, 1.2)]


def unit(gate, stripes, finger, length):
    return {"gate": gate, "stripes": stripes, "finger": finger, "length": length, "dummy": False}


def dummy(like):
    count = len(like["stripes"])
    return {**like, "gate": "VSS", "stripes": ["VSS"] * count, "dummy": True}


def mirrored(device):
    return {**device, "stripes": device["stripes"][::-1]}


def column(block, net, x, y1, y2, width=0.5):
    block.box("Metal3", x - width / 2, y1, x + width / 2, y2, net)


def bridged(block, net, x, y1, y2, gap):
    """A column that leaves Metal3 for Metal4 across gap, where a supply plate lies under it."""
    low, high = gap
    column(block, net, x, y1, low - 0.21)
    column(block, net, x, high + 0.21, y2)
    block.box("Metal4", x - 0.25, low - 0.81, x + 0.25, high + 0.81, net)


def device_row(block, y, units, levels, buses, reach=None):
    """Units side by side about x = 0, gates strapped above.

    levels maps a stripe net to its Metal2 bar (offsets from y), buses lists the gate
    nets of the Metal2 lines above the row, and reach adds x positions that a bar or
    line must cover to meet its column. Dummies tie their stripes to their strap and
    take the VSS line, which runs out to both side taps.
    """
    reach = reach or {}
    widths = [unit_width(len(item["stripes"]) - 1, item["length"]) for item in units]
    x = -(sum(widths) + UNIT_GAP * (len(units) - 1)) / 2
    finger = max(item["finger"] for item in units)
    line = {net: y + finger + 0.9 + 0.8 * index for index, net in enumerate(buses)}
    stripe_x = {}
    gate_x = {}
    for item, width in zip(units, widths):
        fingers = len(item["stripes"]) - 1
        length = item["length"]
        strap = mos(block, x, y, item["finger"], fingers, length, item["gate"], item["stripes"])
        centre = (strap.left + strap.right) / 2000
        top = y + item["finger"]

        # a lone short gate is too narrow for the strap contact
        if fingers == 1 and length < 0.2:
            block.box("GatPoly", centre - 0.15, top + 0.18, centre + 0.15, top + 0.50)

        if item["dummy"]:
            block.box("Metal1", x, top - 0.3, x + width, strap.top / 1000, "VSS")
        else:
            for index, net in enumerate(item["stripes"]):
                stripe_x.setdefault(net, []).append(x + 0.15 + index * (length + 0.38))
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, line[item["gate"]] + 0.4,
                  item["gate"])
        gate_x.setdefault(item["gate"], []).append(centre)
        x += width + UNIT_GAP

    for net, (low, high) in levels.items():
        xs = [(position - 0.145, position + 0.145) for position in stripe_x[net]]
        xs += [(position - 0.4, position + 0.4) for position in reach.get(net, [])]
        block.box("Metal2", min(a for a, _ in xs), y + low, max(b for _, b in xs), y + high, net)
    for net, bottom in line.items():
        xs = [(position - 0.15, position + 0.15) for position in gate_x.get(net, [])]
        xs += [(position - 0.4, position + 0.4) for position in reach.get(net, [])]
        if net == "VSS":
            xs += [(-TAP - 0.4, TAP + 0.4)]
        block.box("Metal2", min(a for a, _ in xs), bottom, max(b for _, b in xs), bottom + 0.4, net)
    return line, y + finger + 0.9 + 0.8 * len(buses) - 0.4


def bias_row(block, y, tail_units, enable_units, tail, source, reach):
    """Tail units on VBN and their enable switches, each stage's pair joined on Metal2 bars."""
    tail_unit = unit("VBN", ["VSS", tail, "VSS"], 4.0, 0.5)
    enable_unit = unit("DCD_EN", [tail, source, tail], 4.0, 0.13)
    units = [dummy(tail_unit)] + [tail_unit] * tail_units + [enable_unit] * enable_units + [dummy(enable_unit)]
    levels = {"VSS": (0.2, 0.8), tail: (1.7, 2.3), source: (3.2, 3.8)}
    reach = {"VSS": [-TAP, TAP], "VBN": [VBN_X], "DCD_EN": [ENABLE_X], **reach}
    return device_row(block, y, units, levels, ["VBN", "DCD_EN", "VSS"], reach)


def pair_row(block, y, order, devices, levels, buses, reach):
    """A matched row, the letters of order naming devices, the right half mirrored."""
    units = []
    for index, letter in enumerate(order):
        device = devices[letter]
        units.append(device if index < len(order) / 2 else mirrored(device))
    units = [dummy(units[0])] + units + [dummy(units[-1])]
    return device_row(block, y, units, levels, buses if "VSS" in buses else buses + ["VSS"], reach)


def head(block, net, x1, x2, y1, y2):
    """A resistor head taken up to Metal2."""
    block.box("Metal1", x1, y1, x2, y2, net)
    block.box("Metal2", x1, y1, x2, y2, net)


def resistor(block, x, y, width, length, low, high, stretch=0.3):
    """An rppd from (x, y) up by length, its lower head grown down by stretch and its upper head by 0.3."""
    block.pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)
    head(block, low, x + 0.02, x + width - 0.02, y - 0.43 - stretch, y - 0.13)
    head(block, high, x + 0.02, x + width - 0.02, y + length + 0.13, y + length + 0.73)


def stack(block, net, x1, y1, x2, y2, lowest="Metal2", highest="Metal5"):
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for metal in metals[metals.index(lowest):metals.index(highest) + 1]:
        block.box(metal, x1, y1, x2, y2, net)


def small_band(block, y, devices, extra, lower, upper):
    """Single-finger devices in a plain row: stripe nets on Metal2 lines below, gates on lines above.

    devices are (x, width, gate, stripes, device), extra adds x positions to a line, and lower
    and upper give the order of the lines from the bottom. Returns the y of each line and the
    band's top.
    """
    lines = {("lower", net): y + index * 0.8 for index, net in enumerate(lower)}
    active = y + len(lower) * 0.8 + 0.6
    top = active + max(width for _, width, _, _, _ in devices) + 0.9
    lines.update({("upper", net): top + index * 0.8 for index, net in enumerate(upper)})

    reach = {key: [] for key in lines}
    for x, width, gate, stripes, device in devices:
        strap = mos(block, x, active, width, 1, 0.13, gate, stripes, device=device)
        centre = (strap.left + strap.right) / 2000
        block.box("GatPoly", centre - 0.15, active + width + 0.18, centre + 0.15, active + width + 0.50)
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, lines[("upper", gate)] + 0.4, gate)
        reach[("upper", gate)] += [centre - 0.15, centre + 0.15]
        for index, net in enumerate(stripes):
            stripe = x + 0.15 + index * 0.51
            block.box("Metal1", stripe - 0.15, lines[("lower", net)], stripe + 0.15, active + 0.3, net)
            reach[("lower", net)] += [stripe - 0.15, stripe + 0.15]

    for (side, net), line in lines.items():
        xs = reach[(side, net)] + [position + offset for position in extra.get(net, []) for offset in (-0.4, 0.4)]
        block.box("Metal2", min(xs), line, max(xs), line + 0.4, net)
    return {f"{net}@{side}": line for (side, net), line in lines.items()}, top + len(upper) * 0.8 - 0.4, active


def mirror(side, x1, x2):
    """x1..x2 given on the left, on the side asked for."""
    return (x1, x2) if side < 0 else (-x2, -x1)


def guard(block, side, y, pad, inner):
    """The kit's secondary protection at one pad's entry: the rppd from the pad, then a dantenna,
    a substrate tie and a dpantenna in its own well on the inner node, which leaves on a Metal2 bar
    at the top. Returns the bar's bottom, the rppd's y and the span of the supply plate."""
    body = y + 1.34
    bar = body + 2.13

    # The bias and enable columns pass the pad and the inner node on Metal4 over a supply plate,
    # because the pad's wave coupled through them into the tails gave 0.1 mV of offset at the filter.
    left, right = mirror(side, SUPPLY_X - 0.25, VBN_X + 0.9)
    block.box("Metal3", left, y - 1.0, right, bar + 1.6, "VDD")

    # The well's tie, on the supply line at y, spans the diode, since a shorter one left the well's
    # buried layer a notch under 1 um (NBL.a).
    left, right = mirror(side, GUARD["diode"], GUARD["diode"] + DIODE[0])
    block.pcell("ntap1", {"w": f"{DIODE[0]}u", "l": "1u"}, left, y - 0.3)
    block.box("Metal1", left + 0.08, y - 0.22, right - 0.08, y + 0.62, "VDD")

    # pad into the rppd, its far head the inner node; the pad's bar and the head under it start
    # 0.24 um above the 0.4 um supply line at y, the kit's Metal2 space beside a line over 0.39 um
    # wide on a run over 1 um (M2.e)
    foot = y + 0.4 + 0.24
    left, _ = mirror(side, GUARD["resistor"], GUARD["resistor"] + 1.0)
    resistor(block, left, body, 1.0, 2.0, pad, inner, stretch=body - 0.43 - foot)
    left, right = mirror(side, -EDGE, GUARD["resistor"] + 0.98)
    block.box("Metal2", left, foot, right, body - 0.13, pad)
    left, right = mirror(side, GUARD["resistor"] + 0.02, GUARD_COLUMN + 0.4)
    block.box("Metal2", left, bar, right, bar + 0.6, inner)

    # diode to the substrate and its tie, the tie's Metal1 left open at the top for the ground line
    left, right = mirror(side, GUARD["antenna"], GUARD["antenna"] + ANTENNA[0])
    block.pcell("dantenna", {"w": f"{ANTENNA[0]}u", "l": f"{ANTENNA[1]}u"}, left, bar + 0.6 - ANTENNA[1])
    block.box("Metal1", left, bar + 0.6 - ANTENNA[1], right, bar + 0.6, inner)
    left, _ = mirror(side, GUARD["tap"], GUARD["tap"] + 0.8)
    ptap(block, left, bar + 0.6 - ANTENNA[1], 0.8, ANTENNA[1])

    # diode to the supply, in one well with its tie
    left, right = mirror(side, GUARD["diode"], GUARD["diode"] + DIODE[0])
    block.pcell("dpantenna", {"w": f"{DIODE[0]}u", "l": f"{DIODE[1]}u"}, left, bar)
    block.box("Metal1", left, bar, right, bar + DIODE[1], inner)
    left, right = mirror(side, GUARD["well"], GUARD["well_end"])
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(left), um(y - 0.54), um(right), um(bar + DIODE[1] + 0.31)))
    return bar, body, (y - 1.0, bar + 1.6)


def equaliser(block, y):
    """The switch across FIL_P and FIL_N on the axis, its gate line crossing both columns alike,
    and the inverter that drives it beside FIL_N. Returns the band's top."""
    block.box("Metal2", -TAP - 0.4, y, TAP + 0.4, y + 0.4, "VSS")
    block.box("Metal2", SUPPLY_X - 0.4, y + 0.8, -SUPPLY_X + 0.4, y + 1.2, "VDD")
    gate_line = y + 1.6
    active = y + 2.6
    fil_line = active + 4.6
    control = active + 2.9

    # switch, gate strap below, drain and source up to the filter lines
    strap = mos(block, -0.405, active, 4.0, 1, 0.13, "EQ_B", ["FIL_P", "FIL_N"], below=True, device="pmos")
    block.box("GatPoly", -0.15, active - 0.50, 0.15, active - 0.18)
    block.box("Metal1", -0.15, gate_line, 0.15, strap.top / 1000, "EQ_B")
    for side, net in ((-1, "FIL_P"), (1, "FIL_N")):
        left, right = mirror(side, -0.405, -0.105)
        block.box("Metal1", left, active + 3.7, right, fil_line + 0.4, net)
        left, right = mirror(side, -0.5, -0.105)
        block.box("Metal1", left, fil_line, right, fil_line + 0.4, net)
        left, right = mirror(side, -FILTER_X - 0.25, -0.12)
        block.box("Metal2", left, fil_line, right, fil_line + 0.4, net)
    block.pcell("ntap1", {"w": "1u", "l": "1u"}, -0.5, y + 0.4)
    block.box("Metal1", -0.42, y + 0.48, 0.42, y + 1.32, "VDD")
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(-0.8), um(y + 0.16), um(0.8), um(active + 4.31)))

    # The gate line runs on past FIL_P as far as it does past FIL_N, so that its edges couple
    # to both filter nodes alike.
    block.box("Metal2", -FILTER_X - 2.0, gate_line, INVERTER_X + 1.9, gate_line + 0.4, "EQ_B")

    # inverter, pmos in a well of its own, gates up to DCD_EQ
    stripes = [("pmos", INVERTER_X, 2.0, ["VDD", "EQ_B"]), ("nmos", INVERTER_X + 1.6, 1.0, ["EQ_B", "VSS"])]
    lines = {"VSS": y, "VDD": y + 0.8, "EQ_B": gate_line}
    for device, x, width, nets in stripes:
        strap = mos(block, x, active, width, 1, 0.13, "DCD_EQ", nets, device=device)
        centre = (strap.left + strap.right) / 2000
        block.box("GatPoly", centre - 0.15, active + width + 0.18, centre + 0.15, active + width + 0.50)
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, control + 0.4, "DCD_EQ")
        for index, net in enumerate(nets):
            stripe = x + 0.15 + index * 0.51
            block.box("Metal1", stripe - 0.15, lines[net], stripe + 0.15, active + 0.3, net)
    block.box("Metal2", INVERTER_X + 0.25, control, EDGE, control + 0.4, "DCD_EQ")
    block.pcell("ntap1", {"w": "1u", "l": "1u"}, INVERTER_X - 1.2, y + 0.4)
    block.box("Metal1", INVERTER_X - 1.12, y + 0.48, INVERTER_X - 0.28, y + 1.32, "VDD")
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(INVERTER_X - 1.5), um(y + 0.16), um(INVERTER_X + 1.12),
                                                       um(active + 2.31)))

    block.box("Metal2", -TAP - 0.4, fil_line + 0.8, TAP + 0.4, fil_line + 1.2, "VSS")
    return fil_line + 1.2, control


def duty_detector():
    block = Block("duty_detector")

    # first limiter, its tail and enable
    y = 0.0
    _, top = bias_row(block, y, 2, 2, "LIM1TAIL", "LIM1SRC", {"LIM1SRC": [0.0]})
    source_y = y + 3.2

    # secondary protection where each pad enters, mirrored, its wells on one supply line
    guard_y = top + 0.8
    block.box("Metal2", SUPPLY_X - 0.4, guard_y, -SUPPLY_X + 0.4, guard_y + 0.4, "VDD")
    for side, pad, inner in ((-1, "PAD_P", "IN_P"), (1, "PAD_N", "IN_N")):
        guard_bar, guard_body, plate = guard(block, side, guard_y, pad, inner)

    y = max(top + 0.8, guard_body + 0.1)
    column(block, "LIM1SRC", 0.0, source_y, y + 0.5)
    first = {"A": unit("IN_P", ["LIM1SRC", "LIM1_N"], 2.0, 0.13),
             "B": unit("IN_N", ["LIM1SRC", "LIM1_P"], 2.0, 0.13)}
    levels = {"LIM1SRC": (0.1, 0.5), "LIM1_N": (0.8, 1.2), "LIM1_P": (1.5, 1.9)}

    # The inputs enter from opposite sides, mirrored between two ground lines, so that both pads
    # see the same wiring and little of each other.
    reach = {"LIM1SRC": [0.0], "LIM1_P": [-FIRST_X], "LIM1_N": [FIRST_X], "IN_P": [GUARD_COLUMN],
             "IN_N": [-GUARD_COLUMN]}
    input_lines, top = pair_row(block, y, "ABBA", first, levels, ["VSS", "IN_P", "IN_N"], reach)
    block.box("Metal2", -TAP - 0.4, top + 0.4, TAP + 0.4, top + 0.8, "VSS")
    top += 0.8
    first_y = y
    for side, inner in ((-1, "IN_P"), (1, "IN_N")):
        column(block, inner, side * -GUARD_COLUMN, guard_bar, input_lines[inner] + 0.4)
        left, right = mirror(side, GUARD["tap"] + 0.15, GUARD["tap"] + 0.65)
        block.box("Metal1", left, guard_bar - 1.0, right, input_lines["VSS"] + 0.4, "VSS")

    # second limiter
    y = top + 0.8
    _, top = bias_row(block, y, 3, 3, "LIMTAIL", "LIMSRC", {"LIMSRC": [0.0]})
    column(block, "LIMSRC", 0.0, y + 3.2, top + 1.7)

    y = top + 0.8
    second = {"A": unit("LIM1_P", ["LIMSRC", "LIM_N"], 4.0, 0.13),
              "B": unit("LIM1_N", ["LIMSRC", "LIM_P"], 4.0, 0.13)}
    levels = {"LIMSRC": (0.3, 0.9), "LIM_N": (1.7, 2.3), "LIM_P": (3.1, 3.7)}
    reach = {"LIMSRC": [0.0], "LIM_P": [-LIMITER_X], "LIM_N": [LIMITER_X], "LIM1_P": [-FIRST_X],
             "LIM1_N": [FIRST_X]}
    second_lines, top = pair_row(block, y, "ABBA", second, levels, ["LIM1_P", "LIM1_N"], reach)
    second_y = y

    # loads, each split into two parallel halves placed P N N P about the axis
    band_bottom = top + 1.5
    band_top = band_bottom + 50.3
    jumper = {}
    columns = {"LIM1": FIRST_X, "AMP": AMP_X, "PRE": PRE_X, "LIM": LIMITER_X}
    for name, width, length, n_edge, p_edge, n_stretch, p_stretch in LOADS:
        half = width / 2
        y0 = band_top - 0.43 - length
        for suffix, edge, stretch in (("_N", n_edge, n_stretch), ("_P", p_edge, p_stretch)):
            net = name + suffix
            low = y0 - 0.43 - stretch
            centre = edge + half / 2
            pad = min(half - 0.04, 1.0) / 2
            for side in (-1, 1):
                x = side * centre - half / 2
                resistor(block, x, y0, half, length, net, "VDD", stretch)
                block.box("Metal3", side * centre - pad, low, side * centre + pad, low + 0.5, net)
            sign = -1 if suffix == "_P" else 1
            reach = max(centre + pad, columns[name] + 0.4)
            block.box("Metal4", -centre - pad if sign > 0 else -reach, low,
                      reach if sign > 0 else centre + pad, low + 0.5, net)
            jumper[net] = low
    block.box("Metal2", SUPPLY_X - 0.4, band_top - 0.3, -SUPPLY_X + 0.4, band_top + 0.6, "VDD")

    # limiter outputs up to their loads
    for side, suffix in ((-1, "_P"), (1, "_N")):
        column(block, "LIM1" + suffix, side * FIRST_X, first_y + 0.8, jumper["LIM1" + suffix] + 0.5)

    # filter: the 1 pF across the limiter loads, then the middle and gate sections above it
    cap_bottom = band_top + 3.5
    block.pcell("cmim", {"w": "25.8u", "l": "25.8u"}, -12.9, cap_bottom)
    cap_top = cap_bottom + 25.8
    mid_y = cap_top + 4.5
    gate_y = mid_y + 8.2
    mid_bottom = mid_y + 6.5
    for side, suffix, level in ((-1, "_P", 3.1), (1, "_N", 1.7)):
        column(block, "LIM" + suffix, side * LIMITER_X, second_y + level, mid_y - 0.13)

    # top plate from above the capacitor, bottom plate from below it
    stack(block, "LIM_P", -14.75, cap_top + 1.4, -12.0, cap_top + 3.4, "Metal3", "Metal5")
    block.box("TopMetal1", -14.75, cap_top - 1.5, -10.0, cap_top + 3.4, "LIM_P")
    stack(block, "LIM_N", 12.5, band_top + 1.0, 14.75, cap_bottom - 0.6, "Metal3", "Metal4")
    block.box("Metal5", 12.0, band_top + 1.0, 14.75, cap_bottom, "LIM_N")

    # middle and gate resistors, mirrored, the 0.375 pF between them
    block.pcell("cmim", {"w": "15.8u", "l": "15.8u"}, -7.9, mid_bottom)
    for side, suffix in ((-1, "_P"), (1, "_N")):
        x = side * 11.0 - 0.5
        resistor(block, x, mid_y, 1.0, 5.6, "LIM" + suffix, "MID" + suffix)
        block.box("Metal2", min(side * (LIMITER_X + 0.4), x), mid_y - 0.73,
                  max(side * (LIMITER_X + 0.4), x + 1.0), mid_y - 0.13, "LIM" + suffix)
        resistor(block, side * 11.0 - 0.25, gate_y, 0.5, 5.6, "MID" + suffix, "FIL" + suffix)

        # middle node: both heads and the capacitor plate on one stack
        node = (side * 11.0 - 0.8, mid_y + 5.73, side * 11.0 + 0.8, gate_y - 0.13)
        stack(block, "MID" + suffix, *node, "Metal2", "Metal5")
        if side < 0:
            block.box("TopMetal1", node[0], node[1], -4.0, mid_bottom + 3.0, "MID_P")
        else:
            block.box("Metal5", 4.0, node[1], node[2], node[3], "MID_N")
    filter_top = max(mid_bottom + 15.8 + 0.6, gate_y + 5.6 + 0.73)

    # equaliser between the filter and the preamplifier
    equaliser_y = filter_top + 1.5
    equaliser_top, equaliser_control = equaliser(block, equaliser_y)

    # preamplifier, cross-quad, on its own tail
    y = equaliser_top + 0.8
    _, top = bias_row(block, y, 1, 1, "PRETAIL", "PRESRC", {"PRESRC": [0.0]})
    source_y = y + 3.2
    pre = {"A": unit("FIL_P", ["PRESRC", "PRE_N", "PRESRC"], 10.0, 2.0),
           "B": unit("FIL_N", ["PRESRC", "PRE_P", "PRESRC"], 10.0, 2.0)}
    levels = {"PRESRC": (0.5, 1.5), "PRE_N": (4.0, 5.0), "PRE_P": (7.5, 8.5)}
    reach = {"PRESRC": [0.0], "PRE_P": [-PRE_X], "PRE_N": [PRE_X], "FIL_P": [-FILTER_X], "FIL_N": [FILTER_X]}
    y = top + 0.8
    _, top = pair_row(block, y, "ABBA", pre, levels, ["FIL_P", "FIL_N"], reach)
    y = top + 0.8
    pre_lines, top = pair_row(block, y, "BAAB", pre, levels, ["FIL_P", "FIL_N"], reach)
    column(block, "PRESRC", 0.0, source_y, y + 1.5)

    # second gain stage
    y = top + 0.8
    _, top = bias_row(block, y, 1, 1, "AMPTAIL", "AMPSRC", {"AMPSRC": [0.0]})
    source_y = y + 3.2
    trunk_top = y + 4.0 + 0.9 + 0.8 + 0.4
    amp = {"A": unit("PRE_P", ["AMPSRC", "AMP_N", "AMPSRC"], 10.0, 1.0),
           "B": unit("PRE_N", ["AMPSRC", "AMP_P", "AMPSRC"], 10.0, 1.0)}
    levels = {"AMPSRC": (0.5, 1.5), "AMP_N": (4.0, 5.0), "AMP_P": (7.5, 8.5)}
    reach = {"AMPSRC": [0.0], "AMP_P": [-AMP_X], "AMP_N": [AMP_X], "PRE_P": [-PRE_X], "PRE_N": [PRE_X]}
    y = top + 0.8
    amp_lines, top = pair_row(block, y, "ABBA", amp, levels, ["PRE_P", "PRE_N"], reach)
    column(block, "AMPSRC", 0.0, source_y, y + 1.5)
    for side, suffix in ((-1, "_P"), (1, "_N")):
        column(block, "FIL" + suffix, side * FILTER_X, gate_y + 5.73, pre_lines["FIL" + suffix] + 0.4)
        column(block, "PRE" + suffix, side * PRE_X, jumper["PRE" + suffix], amp_lines["PRE" + suffix] + 0.4)

    # strobed latch: tail, then the input pair
    y = top + 0.8
    tail = unit("DCD_CLK", ["VSS", "STAIL"], 4.0, 0.13)
    clock_lines, top = device_row(block, y, [dummy(tail), tail, dummy(tail)],
                                  {"VSS": (0.3, 0.9), "STAIL": (1.7, 2.3)}, ["DCD_CLK", "VSS"],
                                  {"VSS": [-TAP, TAP], "STAIL": [0.0], "DCD_CLK": [ENABLE_X]})
    source_y = y + 1.7
    latch = {"A": unit("AMP_P", ["STAIL", "SX_N", "STAIL"], 4.0, 0.5),
             "B": unit("AMP_N", ["STAIL", "SX_P", "STAIL"], 4.0, 0.5)}
    levels = {"STAIL": (0.3, 0.9), "SX_N": (1.7, 2.3), "SX_P": (3.1, 3.7)}
    reach = {"STAIL": [0.0], "SX_N": [-1.0], "SX_P": [1.0], "AMP_P": [-AMP_X], "AMP_N": [AMP_X]}
    y = top + 0.8
    latch_lines, top = pair_row(block, y, "ABBA", latch, levels, ["AMP_P", "AMP_N"], reach)
    column(block, "STAIL", 0.0, source_y, y + 0.9)
    latch_y = y
    for side, suffix in ((-1, "_P"), (1, "_N")):
        column(block, "AMP" + suffix, side * AMP_X, jumper["AMP" + suffix], latch_lines["AMP" + suffix] + 0.4)

    # regenerative pair, resets, buffers, hold latch and output buffer in a plain row
    p_devices = [("DCD_CLK", ["VDD", "SX_N"], 1.0), ("DCD_CLK", ["VDD", "SO_N"], 1.0),
                 ("SO_P", ["VDD", "SO_N"], 2.0), ("SO_N", ["VDD", "SO_P"], 2.0),
                 ("DCD_CLK", ["VDD", "SO_P"], 1.0), ("DCD_CLK", ["VDD", "SX_P"], 1.0),
                 ("SO_P", ["VDD", "SET_P"], 1.0), ("SO_N", ["VDD", "SET_N"], 1.0),
                 ("SET_P", ["VDD", "HMID"], 2.0), ("HOLD_B", ["HMID", "HOLD"], 2.0),
                 ("SET_N", ["VDD", "KMID"], 2.0), ("HOLD", ["KMID", "HOLD_B"], 2.0),
                 ("HOLD_B", ["VDD", "DCD_OUT"], 2.0)]
    n_devices = [("SO_P", ["SX_N", "SO_N"], 2.0), ("SO_N", ["SX_P", "SO_P"], 2.0),
                 ("SO_P", ["VSS", "SET_P"], 0.5), ("SO_N", ["VSS", "SET_N"], 0.5),
                 ("SET_P", ["VSS", "HOLD"], 0.5), ("HOLD_B", ["VSS", "HOLD"], 0.5),
                 ("SET_N", ["VSS", "HOLD_B"], 0.5), ("HOLD", ["VSS", "HOLD_B"], 0.5),
                 ("HOLD_B", ["VSS", "DCD_OUT"], 1.0)]
    devices = [(-14.0 + index * 1.3, width, gate, stripes, "pmos")
               for index, (gate, stripes, width) in enumerate(p_devices)]
    devices += [(5.0 + index * 1.3, width, gate, stripes, "nmos")
                for index, (gate, stripes, width) in enumerate(n_devices)]
    joined = ["SO_P", "SO_N", "SET_P", "SET_N", "HOLD", "HOLD_B"]
    joint_x = dict(zip(joined, [-12.5, -11.6, 2.9, 3.8, 11.0, 12.0]))
    extra = {net: [x] for net, x in joint_x.items()}
    # SX_P's line is drawn as long as SX_N's, since a few fF between the latch's inner nodes is a
    # millivolt of offset at the filter.
    extra.update({"SX_N": [-1.0], "SX_P": [1.0, -13.5], "VSS": [TAP], "VDD": [SUPPLY_X, -15.0],
                  "DCD_CLK": [ENABLE_X]})

    # The latch's own lines sit in mirrored order, the strobe between SO_P and SO_N, because an
    # unequal coupling there gave about 4 mV of offset at the filter.
    lower = ["SET_N", "SX_N", "SO_N", "SO_P", "SX_P", "SET_P", "VDD", "HMID", "HOLD", "KMID", "HOLD_B",
             "DCD_OUT", "VSS"]
    upper = ["SET_P", "SO_P", "DCD_CLK", "SO_N", "SET_N", "HOLD_B", "HOLD"]
    y = top + 1.2
    band_lines, band_top_y, active = small_band(block, y, devices, extra, lower, upper)
    for net, x in joint_x.items():
        column(block, net, x, band_lines[net + "@lower"], band_lines[net + "@upper"] + 0.4)
    column(block, "SX_N", -1.0, latch_y + 1.7, band_lines["SX_N@lower"] + 0.4)
    column(block, "SX_P", 1.0, latch_y + 3.1, band_lines["SX_P@lower"] + 0.4)
    column(block, "DCD_CLK", ENABLE_X, clock_lines["DCD_CLK"], band_lines["DCD_CLK@upper"] + 0.4)

    # n-well of the p devices and its tie
    # One pSD covers the whole p group, because the PCells' own implants sit closer than pSD.b allows.
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(-16.0), um(active - 0.6), um(3.0),
                                                       um(active + 2.6)))
    block.cell.shapes(ly.layer(*PSD)).insert(db.Box(um(-14.18), um(active - 0.3), um(-14.0 + 12 * 1.3 + 0.99),
                                                     um(active + 2.3)))
    block.pcell("ntap1", {"w": "1u", "l": "2u"}, -15.5, active)
    block.box("Metal1", -15.42, band_lines["VDD@lower"], -14.58, active + 1.82, "VDD")

    # bias, enable and supply trunks
    bridged(block, "VBN", VBN_X, -0.5, trunk_top, plate)
    bridged(block, "DCD_EN", ENABLE_X, -0.5, trunk_top, plate)
    # The supply comes down to the protection on the right edge only, to keep supply noise off VBN,
    # which every tail follows.
    column(block, "VDD", SUPPLY_X, band_top - 0.3, band_lines["VDD@lower"] + 0.4)
    column(block, "VDD", -SUPPLY_X, guard_y, equaliser_y + 1.2)
    taps(block, EDGE, -1.5, band_top_y + 0.5)

    # ports
    block.label("Metal2", "PAD_P", -EDGE + 0.3, guard_body - 0.43)
    block.label("Metal2", "PAD_N", EDGE - 0.3, guard_body - 0.43)
    block.label("Metal2", "DCD_EQ", EDGE - 0.3, equaliser_control + 0.2)
    block.label("Metal3", "VBN", VBN_X, -0.3)
    block.label("Metal3", "DCD_EN", ENABLE_X, -0.3)
    block.label("Metal3", "DCD_CLK", ENABLE_X, band_lines["DCD_CLK@upper"] + 0.2)
    block.label("Metal2", "DCD_OUT", 15.0, band_lines["DCD_OUT@lower"] + 0.2)
    block.label("Metal3", "VDD", SUPPLY_X, band_top)
    block.label("Metal2", "VSS", 0.0, 0.5)
    block.finish()


if __name__ == "__main__":
    duty_detector()
