import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import Block, LayoutError, ly, mos, ptap, um, unit_width, UNIT_GAP  # noqa: E402

NWELL = (31, 0)
PSD = (14, 0)
LINE = 0.8              # line pitch, lines 0.4 high
TRUNK_PITCH = 0.9

# Sinks, 9 x 5 inside a ring of dummies. The array is point-symmetric about XN0's cell, so every
# weight and the reference share the centre as centroid. XN5, the fixed cell, pairs with a dummy.
SINK_ROWS = [
    ["N4", "N3", "N4", "NREF", "N4", "NREF", "N4", "N3", "N4"],
    ["NREF", "N2", "N4", "N3", "N1", "N3", "N4", "N2", "NREF"],
    ["dummy", "N4", "dummy", "N5", "N0", "dummy", "dummy", "N4", "dummy"],
]
SINK_DRAIN = {"NREF": "NREF", **{f"N{bit}": f"T{bit}" for bit in range(6)}}

# Sources, 8 x 6 inside a ring of dummies, XPP and XPN alternating along the outer and middle rows
SOURCE_ROWS = [
    ["PP", "PN"] * 4,
    ["PREF", "PCOPY", "PREF", "PCOPY", "PCOPY", "PREF", "PCOPY", "PREF"],
    ["PN", "PP"] * 4,
]
SOURCE_DRAIN = {"PREF": "PREF", "PCOPY": "NREF", "PP": "VBCK_P", "PN": "VBCK_N"}

TRUNKS = ["VSS", "NREF"] + [f"T{bit}" for bit in range(6)] + ["PREF", "VDD", "VBCK_P", "VBCK_N", "VBN", "VBCK"] + \
         [f"TRIM{bit}" for bit in range(5)] + [f"TRIM{bit}_B" for bit in range(5)]

# steering switch fingers (finger width, count), as in the schematic
SWITCH = {0: (1.0, 1), 1: (2.0, 1), 2: (4.0, 1), 3: (4.0, 2), 4: (4.0, 4)}


def mirrored(half, rows):
    """Full array from its lower half; the middle row of an odd count is given whole."""
    grid = [list(row) for row in half]
    lower = rows // 2
    for index in range(lower - 1, -1, -1):
        grid.append(list(reversed(half[index])))
    if len(grid) != rows:
        raise LayoutError(f"array has {len(grid)} rows, not {rows}")
    return grid


def centred(grid, fixed=()):
    """Raise unless every kind but the dummies and the fixed ones has the array's centre as centroid."""
    rows, columns = len(grid), len(grid[0])
    places = {}
    for row, kinds in enumerate(grid):
        for column, kind in enumerate(kinds):
            places.setdefault(kind, []).append((row, column))
    for kind, spots in places.items():
        if kind == "dummy" or kind in fixed:
            continue
        row = sum(spot[0] for spot in spots) / len(spots)
        column = sum(spot[1] for spot in spots) / len(spots)
        if abs(row - (rows - 1) / 2) > 1e-9 or abs(column - (columns - 1) / 2) > 1e-9:
            raise LayoutError(f"{kind} has its centroid at row {row}, column {column}")
    return grid


def stripes_of(fingers, outer, inner):
    return [outer if index % 2 == 0 else inner for index in range(fingers + 1)]


def device(block, x, y, finger, fingers, length, gate, stripes, kind):
    strap = mos(block, x, y, finger, fingers, length, gate, stripes, device=kind)
    centre = (strap.left + strap.right) / 2000

    # one contact on a 0.13 um gate needs the poly widened under it
    if fingers == 1 and length < 0.16:
        block.box("GatPoly", centre - 0.15, y + finger + 0.18, centre + 0.15, y + finger + 0.50)
    return strap, centre


def band(block, y, devices, reach_to):
    """Devices in a row, stripe nets on Metal2 lines below and gate nets on lines above.

    devices are (x, finger, fingers, length, gate, stripes, kind). reach_to(net, y, xs) draws
    each line from the x of its stubs to where the net leaves. Returns the band's top and its active's bottom.
    """
    lower, upper = [], []
    for _, _, _, _, gate, stripes, _ in devices:
        for net in stripes:
            if net not in lower:
                lower.append(net)
        if gate not in upper:
            upper.append(gate)
    active = y + len(lower) * LINE + 0.6
    top = active + max(finger for _, finger, _, _, _, _, _ in devices) + 0.9
    lines = {("lower", net): y + index * LINE for index, net in enumerate(lower)}
    lines.update({("upper", net): top + index * LINE for index, net in enumerate(upper)})

    reach = {key: [] for key in lines}
    for x, finger, fingers, length, gate, stripes, kind in devices:
        strap, centre = device(block, x, active, finger, fingers, length, gate, stripes, kind)
        line = lines[("upper", gate)]
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, line + 0.4, gate)
        reach[("upper", gate)].append(centre)
        for index, net in enumerate(stripes):
            stripe = x + 0.15 + index * (length + 0.38)
            line = lines[("lower", net)]
            block.box("Metal1", stripe - 0.15, line, stripe + 0.15, active + 0.3, net)
            reach[("lower", net)].append(stripe)

    for (side, net), line in lines.items():
        reach_to(net, line, reach[(side, net)])
    return top + len(upper) * LINE + 0.6, active


def gate_trim():
    block = Block("gate_trim")
    trunk_span = {net: [] for net in TRUNKS}

    # column plan: sink and source arrays, trunks, landings, switch column
    sink_pitch = unit_width(1, 2.0) + UNIT_GAP
    source_pitch = unit_width(1, 1.0) + UNIT_GAP
    sink_right = 10 * sink_pitch + unit_width(1, 2.0)
    trunk_x = {net: sink_right + 3.4 + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    landing_x = trunk_x[TRUNKS[-1]] + 2.0
    switch_x = landing_x + 2.6

    def direct(extend=None):
        # array lines run straight to their trunks on Metal2
        def draw(net, line, xs):
            left = min(xs) - 0.15
            if extend and net in extend:
                left = min(left, extend[net])
            block.box("Metal2", left, line, trunk_x[net] + 0.25, line + 0.4, net)
            trunk_span[net] += [line, line + 0.4]
        return draw

    def landed(extend=None):
        # column lines climb to Metal4 at the landings and run back to their trunks
        def draw(net, line, xs):
            right = max(xs) + 0.15
            if extend and net in extend:
                right = max(right, extend[net])
            block.box("Metal2", landing_x - 0.6, line, right, line + 0.4, net)
            block.box("Metal3", landing_x - 0.6, line, landing_x, line + 0.4, net)
            block.box("Metal4", trunk_x[net] - 0.25, line, landing_x, line + 0.4, net)
            trunk_span[net] += [line, line + 0.4]
        return draw

    # sink array with its dummy ring
    sinks = centred(mirrored(SINK_ROWS, 5), fixed=["N5"])
    y = 0.0
    for row in [["dummy"] * 9] + sinks + [["dummy"] * 9]:
        devices = []
        for column, name in enumerate(["dummy"] + row + ["dummy"]):
            net = "VSS" if name == "dummy" else SINK_DRAIN[name]
            gate = "VSS" if name == "dummy" else "NREF"
            devices.append((column * sink_pitch, 2.0, 1, 2.0, gate, [net, "VSS"], "nmos"))
        y, _ = band(block, y, devices, direct({"VSS": -2.0}))
    sink_top = y

    # substrate ties either side of the sinks, met by every VSS line
    for x in (-2.2, sink_right + 0.8):
        ptap(block, x, -0.4, 0.8, sink_top + 0.4)

    # source array with its dummy ring, in one well
    sources = centred(mirrored(SOURCE_ROWS, 6))
    source_bottom = sink_top + 3.0
    source_right = 9 * source_pitch + unit_width(1, 1.0)
    y = source_bottom
    for row in [["dummy"] * 8] + sources + [["dummy"] * 8]:
        devices = []
        for column, name in enumerate(["dummy"] + row + ["dummy"]):
            net = "VDD" if name == "dummy" else SOURCE_DRAIN[name]
            gate = "VDD" if name == "dummy" else "PREF"
            devices.append((column * source_pitch, 2.0, 1, 1.0, gate, [net, "VDD"], "pmos"))
        y, active = band(block, y, devices, direct({"VDD": -2.2}))

        # the units' select implants merge across the gaps between them
        block.cell.shapes(ly.layer(*PSD)).insert(db.Box(um(-0.18), um(active - 0.3), um(source_right + 0.18),
                                                        um(active + 2.3)))
    source_top = y
    for x in (-2.4, source_right + 0.8):
        block.pcell("ntap1", {"w": "1u", "l": f"{source_top - source_bottom + 0.6:.3f}u"}, x, source_bottom - 0.3)
        block.box("Metal1", x + 0.08, source_bottom - 0.12, x + 0.92, source_top + 0.12, "VDD")
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(-3.0), um(source_bottom - 0.9), um(source_right + 2.4),
                                                      um(source_top + 0.9)))

    # code complements and the reference transistor, the inverters' pmos in a well of their own
    well_x = switch_x + 10.0
    devices = [(switch_x + bit * 1.3, 0.74, 1, 0.13, f"TRIM{bit}", [f"TRIM{bit}_B", "VSS"], "nmos") for bit in range(5)]
    devices.append((switch_x + 6.8, 2.0, 1, 0.5, "VBN", ["PREF", "VSS"], "nmos"))
    devices += [(well_x + bit * 1.6, 1.12, 1, 0.13, f"TRIM{bit}", [f"TRIM{bit}_B", "VDD"], "pmos") for bit in range(5)]
    tap_x = well_x + 5 * 1.6 + 0.6
    y, _ = band(block, 0.0, devices, landed({"VDD": tap_x + 0.9}))
    inverter_top = y
    block.pcell("ntap1", {"w": "1u", "l": f"{inverter_top - 1.0:.3f}u"}, tap_x, 0.5)
    block.box("Metal1", tap_x + 0.08, 0.66, tap_x + 0.92, inverter_top - 0.66, "VDD")
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(well_x - 0.8), um(0.0), um(tap_x + 1.5), um(inverter_top)))

    # steering switches, one band a bit, the fixed cell beside bit 0
    for bit, (finger, fingers) in SWITCH.items():
        devices = [
            (switch_x, finger, fingers, 0.13, f"TRIM{bit}", stripes_of(fingers, f"T{bit}", "VBCK_N"), "nmos"),
            (switch_x + 3.0, finger, fingers, 0.13, f"TRIM{bit}_B", stripes_of(fingers, f"T{bit}", "VBCK_P"), "nmos"),
        ]
        if bit == 0:
            devices.append((switch_x + 6.0, 1.0, 1, 0.13, "VDD", ["VBCK_P", "T5"], "nmos"))
        y, _ = band(block, y, devices, landed())
    switch_top = y

    # tie for the switch column, joined through the inverters' VSS line
    ptap(block, switch_x - 1.7, 0.0, 0.8, switch_top)

    # offset resistors side by side, VBCK heads joined below
    resistor_y = switch_top + 6.0
    heads = {}
    for index, net in enumerate(["VBCK_P", "VBCK_N"]):
        x = switch_x + index * 2.5
        block.pcell("rppd", {"w": "1u", "l": "4.9u", "b": 0}, x, resistor_y)
        heads[net] = (x, resistor_y + 5.03, resistor_y + 5.33)
    block.box("Metal1", switch_x + 0.02, resistor_y - 0.43, switch_x + 3.48, resistor_y - 0.13, "VBCK")
    heads["VBCK"] = (switch_x, resistor_y - 0.43, resistor_y - 0.13)

    # each head rises or drops on Metal3 to a Metal4 run of its own
    runs = {"VBCK": resistor_y - 2.4, "VBCK_P": resistor_y + 6.4, "VBCK_N": resistor_y + 7.4}
    for net, (x, bottom, top) in heads.items():
        # Redraw each head's Metal1 as a wire of its net, because the PCell's own head gets no via.
        block.box("Metal1", x + 0.02, bottom, x + 0.98, top, net)
        block.box("Metal2", x + 0.02, bottom, x + 0.98, top, net)
        run = runs[net]
        block.box("Metal3", x + 0.2, min(bottom, run), x + 0.8, max(top, run + 0.4), net)
        block.box("Metal4", trunk_x[net] - 0.25, run, x + 0.8, run + 0.4, net)
        trunk_span[net] += [run, run + 0.4]

    # offset capacitors stacked, each top plate out through a tab on the trunk side
    cap_x = switch_x
    for index, net in enumerate(["VBCK_P", "VBCK_N"]):
        y = resistor_y + 12.0 + index * 24.0
        block.pcell("cmim", {"w": "20u", "l": "20u"}, cap_x, y)
        block.box("Metal5", cap_x - 0.6, y - 0.6, cap_x + 20.6, y + 20.6, "VSS")
        block.box("TopMetal1", cap_x - 7.5, y + 8.0, cap_x + 1.5, y + 12.0, net)
        block.box("Metal5", cap_x - 7.5, y + 8.0, cap_x - 1.6, y + 12.0, net)
        block.box("Metal4", trunk_x[net] - 0.25, y + 8.0, cap_x - 1.6, y + 12.0, net)
        trunk_span[net] += [y + 8.0, y + 12.0]

        # bottom plate down its left edge
        block.box("Metal4", cap_x - 0.55, y - 0.55, cap_x - 0.05, y + 20.55, "VSS")
        block.box("Metal4", trunk_x["VSS"] - 0.25, y - 0.55, cap_x - 0.05, y - 0.05, "VSS")
        trunk_span["VSS"] += [y - 0.55, y - 0.05]

    # trunks
    for net, spans in trunk_span.items():
        if not spans:
            raise LayoutError(f"trunk {net} joins nothing")
        block.box("Metal3", trunk_x[net] - 0.25, min(spans), trunk_x[net] + 0.25, max(spans), net)

    # ports
    for net in ["VDD", "VSS", "VBN", "VBCK", "VBCK_P", "VBCK_N"] + [f"TRIM{bit}" for bit in range(5)]:
        block.label("Metal3", net, trunk_x[net], max(trunk_span[net]) - 0.2)
    block.finish()


if __name__ == "__main__":
    gate_trim()
