import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import Block, LayoutError, ly, mos, ptap, um, unit_width, UNIT_GAP  # noqa: E402

NWELL = (31, 0)

# current source array
FINGER = 4.25
LENGTH = 0.5
PITCH = unit_width(2, LENGTH) + UNIT_GAP
COLUMNS = 37
ROWS = 6
LINE = 0.8              # gate line pitch, lines 0.4 high
TAPS_AFTER = (12, 25)   # substrate tie columns, mirrored, so no source is 20 um from a tie (LU.b)
TAP_GAP = 1.6

# Each binary weight sits in one pair of rows that are mirrored through the array centre, so
# every weight and the fixed group share the centre as centroid. The schematic's m=49 fixed
# devices and every m=N binary device are drawn as single half units.
ROW_PAIRS = [
    {"M4": 8, "MB4": 8, "P4": 8, "PB4": 8, "FIXA": 3, "FIXB": 2},
    {"M3": 4, "MB3": 4, "P3": 4, "PB3": 4, "FIXA": 10, "FIXB": 11},
    {"M2": 2, "MB2": 2, "P2": 2, "PB2": 2, "M1": 1, "MB1": 1, "P1": 1, "PB1": 1, "M0": 1, "P0": 1,
     "FIXA": 11, "FIXB": 11, "FIX": 1},
]

# gate line and drain of each unit kind
def unit_nets(kind):
    if kind in ("FIXA", "FIXB"):
        return ("VBT" if kind == "FIXA" else "GATE_FIXB"), "TAIL_MAIN"
    tail = "TAIL_MAIN" if kind[0] == "M" else "TAIL_POST"
    half = "B" if kind[1] == "B" else ""
    return f"GATE_{'MAIN' if tail == 'TAIL_MAIN' else 'POST'}{half}{kind[-1]}", tail


def slot_pairs(groups):
    """Slots of one row pair, each (kind in the lower row, kind in the upper row), groups spread evenly."""
    slots = []
    for name, count in groups.items():
        if name == "FIX":
            # the odd fixed halves, one of each gate line, pair with each other
            kinds = [("FIXA", "FIXB")]
        elif name[-1] == "0":
            # the single half units pair with their other halves, main with main and post with post
            kinds = [(name, name[0] + "B0")]
        else:
            kinds = [(name, name)] * count
        for index, pair in enumerate(kinds):
            slots.append(((index + 0.5) / len(kinds), name, pair))
    slots.sort(key=lambda slot: (slot[0], slot[1]))
    if len(slots) != COLUMNS:
        raise LayoutError(f"row pair holds {len(slots)} slots, not {COLUMNS}")
    return [pair for _, _, pair in slots]


def placement():
    grid = [[None] * COLUMNS for _ in range(ROWS)]
    fixed = {"FIXA": 0, "FIXB": 0}
    for lower, groups in enumerate(ROW_PAIRS):
        upper = ROWS - 1 - lower
        for column, (low, high) in enumerate(slot_pairs(groups)):
            grid[lower][column] = low
            grid[upper][COLUMNS - 1 - column] = high
    for row in grid:
        for kind in row:
            if kind in fixed:
                fixed[kind] += 1
    if fixed != {"FIXA": 49, "FIXB": 49}:
        raise LayoutError(f"fixed halves placed {fixed}, not 49 and 49")
    return grid


# switch bands: (input, output, n gate, p gate and pull-down gate, width)
def bit_band(bit):
    width = {0: 1.0, 1: 1.0, 2: 1.0, 3: 2.0, 4: 4.0}[bit]
    half = 2.0 if bit == 4 else 1.0
    return [("VBT", f"GATE_MAIN{bit}", f"POST{bit}_B", f"POST{bit}", width),
            ("VBT", f"GATE_POST{bit}", f"POST{bit}", f"POST{bit}_B", width),
            (f"GATE_MAIN{bit}", f"GATE_MAINB{bit}", "SWING_B", "SWING", half),
            (f"GATE_POST{bit}", f"GATE_POSTB{bit}", "SWING_B", "SWING", half)]


CONTROL = ["VSS", "VDD"] + [f"POST{bit}" for bit in range(5)] + ["SWING"] + \
          [f"POST{bit}_B" for bit in range(5)] + ["SWING_B"]


def small_mos(block, x, y, width, gate, stripes, device):
    """A one-finger minimum-length switch, with the poly under its strap contact widened to enclose it."""
    strap = mos(block, x, y, width, 1, 0.13, gate, stripes, device=device)
    centre = (strap.left + strap.right) / 2000
    block.box("GatPoly", centre - 0.15, y + width + 0.18, centre + 0.15, y + width + 0.50)
    return strap


def band(block, y, devices, landing_x, trunks):
    """One band of switches: stripe nets on Metal2 lines below, gate nets on lines above.

    devices are (x, width, gate, stripes, device). A line whose net has a control trunk runs
    left to it; any other line climbs to Metal4 at landing_x and runs right to its gate trunk.
    Returns the band's top and the Metal4 runs as (net, y1, y2).
    """
    lower = []
    upper = []
    for _, _, gate, stripes, _ in devices:
        for net in stripes:
            if net not in lower:
                lower.append(net)
        if gate not in upper:
            upper.append(gate)
    lines = {}
    for index, net in enumerate(lower):
        lines[("lower", net)] = y + index * LINE
    active = y + len(lower) * LINE + 0.6
    tallest = max(width for _, width, _, _, _ in devices)
    top = active + tallest + 0.9
    for index, net in enumerate(upper):
        lines[("upper", net)] = top + index * LINE

    reach = {key: [] for key in lines}
    for x, width, gate, stripes, device in devices:
        strap = small_mos(block, x, active, width, gate, stripes, device)
        centre = (strap.left + strap.right) / 2000
        line = lines[("upper", gate)]
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, line + 0.4, gate)
        reach[("upper", gate)].append(centre)
        for index, net in enumerate(stripes):
            stripe = x + 0.15 + index * 0.51
            line = lines[("lower", net)]
            block.box("Metal1", stripe - 0.15, line, stripe + 0.15, active + 0.3, net)
            reach[("lower", net)].append(stripe)

    runs = []
    for (side, net), line in lines.items():
        xs = reach[(side, net)]
        if net in trunks:
            block.box("Metal2", trunks[net] - 0.25, line, max(xs) + 0.15, line + 0.4, net)
        else:
            block.box("Metal2", min(xs) - 0.15, line, landing_x, line + 0.4, net)
            block.box("Metal3", landing_x - 0.6, line, landing_x, line + 0.4, net)
            runs.append((net, line, line + 0.4))
    return top + len(upper) * LINE + 0.6, runs


def tail_dac():
    block = Block("tail_dac")
    grid = placement()

    # array columns, a dummy at each end of every row
    total = COLUMNS + 2
    array_left = -(total * PITCH - UNIT_GAP + len(TAPS_AFTER) * TAP_GAP) / 2
    array_right = -array_left

    def column_x(column):
        return array_left + column * PITCH + TAP_GAP * sum(1 for after in TAPS_AFTER if column > after)

    # rows from the bottom: a dummy row, the six source rows, a dummy row
    layout_rows = [None] + list(range(ROWS)) + [None]
    bottom = 0.0
    y = bottom
    gate_lines = {}
    bars = []
    for source_row in layout_rows:
        kinds = ["dummy"] * total if source_row is None else ["dummy"] + grid[source_row] + ["dummy"]
        nets = ["VSS"]
        for kind in kinds:
            if kind != "dummy":
                gate = unit_nets(kind)[0]
                if gate not in nets:
                    nets.append(gate)
        line_y = {net: y + FINGER + 0.8 + index * LINE for index, net in enumerate(nets)}
        reach = {net: [] for net in nets}
        for column, kind in enumerate(kinds):
            x = column_x(column)
            if kind == "dummy":
                gate, drain = "VSS", "VSS"
            else:
                gate, drain = unit_nets(kind)
            strap = mos(block, x, y, FINGER, 2, LENGTH, gate, ["VSS", drain, "VSS"])
            centre = (strap.left + strap.right) / 2000
            block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, line_y[gate] + 0.4, gate)
            reach[gate].append(centre)

        # ground, main and post bars over the row
        block.box("Metal2", array_left, y + 0.15, array_right, y + 1.05, "VSS")
        if source_row is not None:
            block.box("Metal2", array_left, y + 1.65, array_right, y + 2.6, "TAIL_MAIN")
            block.box("Metal2", array_left, y + 3.2, array_right, y + 4.1, "TAIL_POST")
            bars.append(y)

        # gate lines above the row, each from its trunk on the left to its last unit
        for net, line in line_y.items():
            if net == "VSS":
                block.box("Metal2", array_left, line, array_right, line + 0.4, net)
            else:
                gate_lines.setdefault(net, []).append((line, max(reach[net]) + 0.15))
        y = line_y[nets[-1]] + 0.4 + 1.0
    top = y - 1.0

    # tail and ground columns over the array
    # Per half unit 0.1 mA, so TAIL_MAIN carries 16 mA and TAIL_POST up to 6.2 mA. Metal2 to Metal5
    # carry 2 mA/um and each via 0.4 mA (SG13G2 Process Specification, section 2.15, Maximum Current
    # Densities, at 105 C), so eight columns of each share the current: 1.2 um and at least 5 vias for 2 mA.
    groups = 8
    span = array_right - array_left
    main_bus = (top + 5.0, top + 15.0)
    post_bus = (top + 0.5, top + 4.0)
    ground_bus = (bottom - 10.8, bottom - 0.8)
    for index in range(groups):
        centre = round(array_left + (index + 0.5) * span / groups, 2)
        block.box("Metal3", centre - 2.1, ground_bus[0], centre - 0.9, top, "VSS")
        block.box("Metal3", centre - 0.6, bars[0] + 1.65, centre + 0.6, main_bus[1], "TAIL_MAIN")
        block.box("Metal3", centre + 0.9, bars[0] + 3.2, centre + 1.7, post_bus[1], "TAIL_POST")

    # TAIL_MAIN leaves on 10 um of Metal4 (20 mA, above the 17.9 mA of code 0 at ff_cold), TAIL_POST on
    # 3.5 um (7 mA), and the ground bus below is 10 um of Metal3
    block.box("Metal4", array_left, main_bus[0], array_right, main_bus[1], "TAIL_MAIN")
    block.box("Metal4", array_left, post_bus[0], array_right, post_bus[1], "TAIL_POST")

    # substrate ties around the array, joined to the ground bus through Metal2 at the bottom
    tap_bottom = bottom - 1.8
    ptap(block, array_left - 1.4, tap_bottom, span + 2.8, 0.8)
    ptap(block, array_left - 1.4, tap_bottom + 0.8, 0.8, top - tap_bottom - 0.8)
    ptap(block, array_right + 0.6, tap_bottom + 0.8, 0.8, top - tap_bottom - 0.8)
    for after in TAPS_AFTER:
        x = column_x(after) + unit_width(2, LENGTH) + 0.6
        ptap(block, x, tap_bottom + 0.8, 0.8, top - tap_bottom - 0.8)
    block.box("Metal2", array_left - 1.25, tap_bottom + 0.16, array_right + 1.25, tap_bottom + 0.64, "VSS")

    # gate trunks left of the array
    gate_nets = ["VBT", "GATE_FIXB"] + [f"GATE_{side}{half}{bit}" for bit in range(5)
                                        for side in ("MAIN", "POST") for half in ("", "B")]
    trunk_x = {net: array_left - 2.4 - index * 0.9 for index, net in enumerate(gate_nets)}
    trunk_span = {net: [] for net in gate_nets}
    for net, lines in gate_lines.items():
        for line, end in lines:
            block.box("Metal2", trunk_x[net] - 0.25, line, end, line + 0.4, net)
            trunk_span[net] += [line, line + 0.4]

    # switch block: control trunks, ntap, pmos column, nmos column, landings
    landing_x = trunk_x[gate_nets[-1]] - 1.3
    nmos_x = landing_x - 3.0 - 7 * 1.6 - 0.81
    well_right = nmos_x - 1.4
    pmos_x = well_right - 0.6 - 5 * 1.6 - 0.81
    tap_x = pmos_x - 2.0
    well_left = tap_x - 0.5
    control_x = {net: tap_x - 1.5 - (len(CONTROL) - 1 - index) * 0.9 for index, net in enumerate(CONTROL)}

    bands = [bit_band(bit) for bit in range(5)] + [[("VBT", "GATE_FIXB", "SWING_B", "SWING", 6.0)]]
    y = bottom + 2.0
    runs = []
    for switches in bands:
        devices = []
        for index, (source, target, gate_n, gate_p, width) in enumerate(switches):
            devices.append((pmos_x + index * 1.6, width, gate_p, [source, target], "pmos"))
            devices.append((nmos_x + 2 * index * 1.6, width, gate_n, [source, target], "nmos"))
            devices.append((nmos_x + (2 * index + 1) * 1.6, width, gate_p, [target, "VSS"], "nmos"))
        y, band_runs = band(block, y, devices, landing_x, control_x)
        runs += band_runs

    # code inverters
    devices = []
    for index, code in enumerate([f"POST{bit}" for bit in range(5)] + ["SWING"]):
        devices.append((pmos_x + index * 1.6, 1.0, code, [code + "_B", "VDD"], "pmos"))
        devices.append((nmos_x + index * 1.6, 0.5, code, [code + "_B", "VSS"], "nmos"))
    y, band_runs = band(block, y, devices, landing_x, control_x)
    runs += band_runs
    switch_top = y

    for net, y1, y2 in runs:
        block.box("Metal4", landing_x - 0.6, y1, trunk_x[net] + 0.25, y2, net)
        trunk_span[net] += [y1, y2]
    for net, spans in trunk_span.items():
        if not spans:
            raise LayoutError(f"gate trunk {net} joins nothing")
        block.box("Metal3", trunk_x[net] - 0.25, min(spans), trunk_x[net] + 0.25, max(spans), net)

    # control trunks span the switch block, ground down into the bus
    for net in CONTROL:
        y1 = ground_bus[0] if net == "VSS" else bottom - 0.2
        block.box("Metal3", control_x[net] - 0.25, y1, control_x[net] + 0.25, switch_top, net)

    # well, its tie to VDD, and the ground bus under the whole cell
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(well_left), um(bottom), um(well_right), um(switch_top)))
    block.pcell("ntap1", {"w": "1u", "l": f"{switch_top - bottom - 1.0:.3f}u"}, tap_x, bottom + 0.5)
    block.box("Metal1", tap_x + 0.08, bottom + 0.5 + 0.16, tap_x + 0.92, switch_top - 0.5 - 0.16, "VDD")
    block.box("Metal2", control_x["VDD"] - 0.25, bottom + 0.7, tap_x + 0.92, bottom + 1.3, "VDD")
    ptap(block, landing_x - 2.2, tap_bottom, 0.8, switch_top - tap_bottom)
    block.box("Metal2", landing_x - 2.05, tap_bottom + 0.16, landing_x - 1.55, tap_bottom + 0.64, "VSS")
    left = control_x[CONTROL[0]] - 1.0
    block.box("Metal3", left, ground_bus[0], array_right + 1.4, ground_bus[1], "VSS")

    # ports
    block.label("Metal4", "TAIL_MAIN", 0.0, (main_bus[0] + main_bus[1]) / 2)
    block.label("Metal4", "TAIL_POST", 0.0, (post_bus[0] + post_bus[1]) / 2)
    block.label("Metal3", "VSS", 0.0, (ground_bus[0] + ground_bus[1]) / 2)
    block.label("Metal3", "VBT", trunk_x["VBT"], max(trunk_span["VBT"]) - 0.2)
    for net in ["VDD"] + [f"POST{bit}" for bit in range(5)] + ["SWING"]:
        block.label("Metal3", net, control_x[net], switch_top - 0.5)
    block.finish()


if __name__ == "__main__":
    tail_dac()
