import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import Block, ly, mos, ptap, um, unit_width, UNIT_GAP  # noqa: E402

NWELL = (31, 0)
PSD = (14, 0)

# replicas, one finger each at the multiplexer core's length and orientation
CLOCK_FINGER = 3.08     # 1/8.4 of the core's 26 um clock device, narrower than its 6.5 um finger
INPUT_FINGER = 2.85     # 1/8.4 of the core's 24 um input device, narrower than its 6.0 um finger
CLOCK_Y = 0.0
INPUT_Y = 3.68

# mirror and reference units, two 4 um fingers at l = 0.5
MIRROR_FINGER = 4.0
MIRROR_LENGTH = 0.5
MIRROR_Y = 12.0
MIRROR_PITCH = unit_width(2, MIRROR_LENGTH) + UNIT_GAP
PMOS_LEFT = -21.0
COPY_LEFT = 8.0

CAP_Y = 22.0


def replica(block, x, y, finger, gate, stripes, below):
    """A one-finger l = 0.13 device, with the poly under its strap contact widened to enclose it."""
    strap = mos(block, x, y, finger, 1, 0.13, gate, stripes, below)
    centre = (strap.left + strap.right) / 2000
    if below:
        block.box("GatPoly", centre - 0.15, y - 0.50, centre + 0.15, y - 0.18)
    else:
        block.box("GatPoly", centre - 0.15, y + finger + 0.18, centre + 0.15, y + finger + 0.50)
    return centre


def join_taps(block, x, strip_top):
    # the corner where a tap column meets a strip leaves a Metal1 notch
    block.box("Metal1", x + 0.15, strip_top - 0.3, x + 0.65, strip_top + 0.3, "VSS")


def replicas(block):
    pitch = unit_width(1, 0.13) + UNIT_GAP
    left = -(4 * pitch - UNIT_GAP) / 2
    xs = [left + index * pitch for index in range(4)]

    # clock row, P half mirrored into N, gates strapped below
    clock = [("VSS", ["VSS", "VSS"]), ("G_P", ["VSS", "SP"]), ("G_N", ["SN", "VSS"]), ("VSS", ["VSS", "VSS"])]
    stub = {"G_P": -1.5, "G_N": -2.3, "VSS": -5.7}
    for x, (gate, stripes) in zip(xs, clock):
        centre = replica(block, x, CLOCK_Y, CLOCK_FINGER, gate, stripes, below=True)
        block.box("Metal1", centre - 0.15, stub[gate], centre + 0.15, CLOCK_Y - 0.21, gate)

    # input row above, gates strapped above to VDD
    top = INPUT_Y + INPUT_FINGER
    inputs = [("VSS", ["VSS", "VSS"]), ("VDD", ["VBCK", "SP"]), ("VDD", ["SN", "VBCK"]), ("VSS", ["VSS", "VSS"])]
    for x, (gate, stripes) in zip(xs, inputs):
        centre = replica(block, x, INPUT_Y, INPUT_FINGER, gate, stripes, below=False)
        if gate == "VDD":
            block.box("Metal1", centre - 0.15, top + 0.21, centre + 0.15, 7.7, "VDD")
        else:
            # dummy stripes and strap shorted on Metal1
            block.box("Metal1", x + 0.005, top - 0.4, x + 0.805, top + 0.47, "VSS")
            block.box("Metal2", x, INPUT_Y + 0.12, x + 0.81, INPUT_Y + 0.72, "VSS")

    # sources of the input replicas straight down to the clock drains
    for x in (-0.36, 0.36):
        block.box("Metal1", x - 0.145, CLOCK_Y + CLOCK_FINGER - 0.4, x + 0.145, INPUT_Y + 0.4,
                  "SP" if x < 0 else "SN")

    # ground bar, drain bar and gate buses
    block.box("Metal2", left, CLOCK_Y + 0.3, -left, CLOCK_Y + 1.2, "VSS")
    block.box("Metal2", -7.0, 4.9, 1.1, 5.8, "VBCK")
    block.box("Metal2", -3.5, -1.5, -0.4, -1.0, "G_P")
    block.box("Metal2", -3.5, -2.3, 0.8, -1.8, "G_N")
    block.box("Metal2", -1.3, 7.2, 0.8, 7.7, "VDD")
    for side in (-1, 1):
        block.box("Metal3", side * 1.85 - 0.25, -7.0, side * 1.85 + 0.25, INPUT_Y + 0.72, "VSS")


def loop_filter(block):
    # ripple capacitor left of the replicas, top plate on VBCK
    cap_x, cap_y = -22.0, -4.5
    block.pcell("cmim", {"w": "14u", "l": "14u"}, cap_x, cap_y)
    block.box("TopMetal1", -8.5, 3.9, -5.0, 6.4, "VBCK")
    for metal in ("Metal3", "Metal4", "Metal5"):
        block.box(metal, -6.8, 3.9, -5.0, 6.4, "VBCK")
    block.box("Metal5", -20.0, -7.0, -10.0, cap_y, "VSS")
    for metal in ("Metal3", "Metal4"):
        block.box(metal, -20.0, -7.0, -10.0, -5.7, "VSS")

    # zero resistor right of the replicas, VBCK at its foot and VFILT at its head
    res_x, res_y, length = 5.0, -4.0, 10.8
    block.pcell("rppd", {"w": "1u", "l": f"{length}u", "b": 0}, res_x, res_y)
    block.box("Metal1", res_x + 0.02, res_y - 0.43, res_x + 0.98, res_y - 0.13, "VBCK")
    block.box("Metal2", -0.3, res_y - 0.6, res_x + 1.0, res_y, "VBCK")
    head = res_y + length
    block.box("Metal1", res_x + 0.02, head + 0.13, res_x + 0.98, head + 0.43, "VFILT")
    for metal in ("Metal2", "Metal3"):
        block.box(metal, res_x, head - 0.2, res_x + 1.0, head + 0.6, "VFILT")
    block.box("Metal4", res_x, head - 0.2, res_x + 1.0, CAP_Y - 1.5, "VFILT")

    # VFILT up to the filter capacitors' top plates below their bottom plates
    block.box("Metal5", res_x - 0.5, CAP_Y - 3.5, res_x + 2.0, CAP_Y - 1.5, "VFILT")
    block.box("TopMetal1", res_x - 0.5, CAP_Y - 3.5, res_x + 2.0, CAP_Y + 3.0, "VFILT")

    # the two filter capacitors side by side, plates joined across the gap
    for x in (-21.0, 1.0):
        block.pcell("cmim", {"w": "20u", "l": "30u"}, x, CAP_Y)
    block.box("TopMetal1", -2.0, CAP_Y + 8.0, 2.0, CAP_Y + 18.0, "VFILT")
    block.box("Metal5", -1.0, CAP_Y + 22.0, 1.0, CAP_Y + 27.0, "VSS")

    # bottom plates to ground down the left side
    block.box("Metal5", -23.4, CAP_Y + 4.0, -21.0, CAP_Y + 14.0, "VSS")
    for metal in ("Metal3", "Metal4"):
        block.box(metal, -23.4, CAP_Y + 4.0, -22.2, CAP_Y + 14.0, "VSS")
    block.box("Metal3", -23.4, -7.0, -22.6, CAP_Y + 14.0, "VSS")


def mirror(block):
    y = MIRROR_Y
    top = y + MIRROR_FINGER
    units = ["dummy", "D", "O", "O", "D", "D", "O", "O", "D", "dummy"]
    drain = {"D": "PMIR", "O": "VBCK", "dummy": "VDD"}
    gate = {"D": "PMIR", "O": "PMIR", "dummy": "VDD"}
    bus = {"PMIR": y + 5.5, "VDD": y + 6.3}
    for index, name in enumerate(units):
        x = PMOS_LEFT + index * MIRROR_PITCH
        strap = mos(block, x, y, MIRROR_FINGER, 2, MIRROR_LENGTH, gate[name],
                    ["VDD", drain[name], "VDD"], device="pmos")
        centre = (strap.left + strap.right) / 2000
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, bus[gate[name]], gate[name])
    right = PMOS_LEFT + len(units) * MIRROR_PITCH - UNIT_GAP

    # one implant over the row, because the units' own pSD would leave 0.06 um slots between them
    block.cell.shapes(ly.layer(*PSD)).insert(db.Box(um(PMOS_LEFT - 0.18), um(y - 0.3), um(right + 0.18), um(top + 0.3)))

    # well, ties to VDD on both sides
    well_left, well_right = PMOS_LEFT - 2.4, right + 2.2
    block.cell.shapes(ly.layer(*NWELL)).insert(db.Box(um(well_left), um(y - 1.2), um(well_right), um(y + 7.0)))
    for x in (PMOS_LEFT - 1.9, right + 0.7):
        block.pcell("ntap1", {"w": "1u", "l": f"{MIRROR_FINGER:.3f}u"}, x, y)
        block.box("Metal1", x + 0.08, y + 0.16, x + 0.92, top - 0.16, "VDD")

    # source, drain and gate bars
    block.box("Metal2", PMOS_LEFT - 1.9, y, right + 1.7, y + 0.9, "VDD")
    block.box("Metal2", PMOS_LEFT, y + 1.55, COPY_LEFT + 6 * MIRROR_PITCH - UNIT_GAP, y + 2.45, "PMIR")
    block.box("Metal2", PMOS_LEFT, y + 3.1, right, y + 4.0, "VBCK")
    block.box("Metal2", PMOS_LEFT, bus["PMIR"] - 0.5, right, bus["PMIR"], "PMIR")
    block.box("Metal2", PMOS_LEFT, bus["VDD"] - 0.5, right, bus["VDD"], "VDD")

    # columns: diode, dummy gates, VBCK down to the replicas, VDD down to their gates
    block.box("Metal3", -10.3, y + 1.55, -9.7, bus["PMIR"], "PMIR")
    block.box("Metal3", -20.3, y, -19.7, bus["VDD"], "VDD")
    block.box("Metal3", -0.3, -4.6, 0.3, y + 4.0, "VBCK")
    block.box("Metal3", -1.3, 7.2, -0.8, y + 0.9, "VDD")


def reference(block):
    y = MIRROR_Y
    units = ["dummy", "C", "C", "C", "C", "dummy"]
    gate = {"C": "VBN", "dummy": "VSS"}
    bus = {"VBN": y + 5.5, "VSS": y + 6.3}
    for index, name in enumerate(units):
        x = COPY_LEFT + index * MIRROR_PITCH
        drain = "PMIR" if name == "C" else "VSS"
        strap = mos(block, x, y, MIRROR_FINGER, 2, MIRROR_LENGTH, gate[name], ["VSS", drain, "VSS"])
        centre = (strap.left + strap.right) / 2000
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, bus[gate[name]], gate[name])
    right = COPY_LEFT + len(units) * MIRROR_PITCH - UNIT_GAP

    # substrate ties around the row
    left_tap, right_tap = COPY_LEFT - 1.4, right + 0.6
    ptap(block, left_tap, y - 1.6, right_tap + 0.8 - left_tap, 0.8)
    for x in (left_tap, right_tap):
        ptap(block, x, y - 0.8, 0.8, 7.3)
        join_taps(block, x, y - 0.8)

    block.box("Metal2", left_tap, y, right_tap + 0.8, y + 0.9, "VSS")
    block.box("Metal2", COPY_LEFT, bus["VBN"] - 0.5, right, bus["VBN"], "VBN")
    block.box("Metal2", left_tap, bus["VSS"] - 0.5, right_tap + 0.8, bus["VSS"], "VSS")

    # ground down to the replicas' bus
    block.box("Metal3", 8.2, -7.0, 8.8, y + 0.9, "VSS")


def replica_servo():
    block = Block("replica_servo")

    # ground strip and bus along the bottom, a tie column beside the zero resistor
    ptap(block, -23.4, -7.0, 32.2, 0.8)
    block.box("Metal2", -23.4, -7.0, 8.8, -5.2, "VSS")
    ptap(block, 3.0, -6.2, 0.8, 13.0)
    join_taps(block, 3.0, -6.2)

    replicas(block)
    loop_filter(block)
    mirror(block)
    reference(block)

    # ports
    block.label("Metal2", "G_P", -3.3, -1.25)
    block.label("Metal2", "G_N", -3.3, -2.05)
    block.label("Metal2", "VBN", COPY_LEFT + 0.2, MIRROR_Y + 5.25)
    block.label("Metal3", "VBCK", 0.0, 9.0)
    block.label("Metal2", "VDD", PMOS_LEFT + 0.2, MIRROR_Y + 0.45)
    block.label("Metal2", "VSS", 0.0, -6.1)
    block.finish()


if __name__ == "__main__":
    replica_servo()
