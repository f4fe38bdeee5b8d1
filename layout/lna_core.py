# LNA core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F401,F403

OUTPUT = os.environ.get("LNA_CORE_GDS", "build/gds/lna_core.gds")

top = cell("lna_core")


def feedback(w, l, x, name, upper_metal):
    """A feedback rppd on the bottom edge, its lower head on a pin and its upper head stacked up."""
    transform, bottom, upper = resistor(w, l, x, 8)
    middle = x + w / 2
    vias(*bottom, "Metal1", "Metal2")
    rect("Metal2", bottom[0], 1, bottom[2], bottom[3])
    vias(middle - 2, 1, middle + 2, 5, "Metal2", "TopMetal2")
    pin(name, "TopMetal2", middle - 2, 0, middle + 2, 2)
    rect("Metal1", upper[0], upper[1], upper[2], 11.5)
    vias(middle - 2, 11.5, middle + 2, 15.5, "Metal1", upper_metal)


# Stage one

# input coupling and feedback blocking, their bottom plates are b1
capacitor(51.6, 6, 6)
capacitor(28.2, 59.4, 29.4)
rect("Metal5", 58.2, 28.8, 58.8, 58.2)

# input lead onto Cin's top plate
rect("TopMetal2", 0, 24, 14, 40)
vias(8, 24, 14, 40, "TopMetal1", "TopMetal2")
pin("in", "TopMetal2", 0, 24, 2, 40)

# Q1, six Nx=10 devices turned so that every emitter faces the e1 edge
q1 = [device("npn13G2", {"Nx": 10}, 95 + 7.5 * i, 10, 90) for i in range(6)]
for transform in q1:
    x0, y0, x1, y1 = terminal(transform, NPN10, "C")
    rect("Metal1", x0, y1, x1, 31)
    x0, y0, x1, y1 = terminal(transform, NPN10, "B")
    rect("Metal1", x0, 5, x1, y0)
    x0, y0, x1, y1 = terminal(transform, NPN10, "E")
    rect("Metal2", x0, 2, x1, y0)

# emitter bus on the core's bottom edge, under 5 um from every emitter to the e1 pin
vias(91.5, 0, 134.3, 4.5, "Metal2", "TopMetal2")
pin("e1", "TopMetal2", 91.5, 0, 134.3, 2)

# base bus into the b1 plates
rect("Metal1", 58.6, 5, 134.5, 6)
vias(58.6, 3, 61.6, 6, "Metal1", "Metal5")
rect("Metal5", 57, 3, 61.6, 6)

# collector bus, lead to the c1 pin and strap onto Cc's top plate
vias(91.5, 30.4, 134.3, 34.4, "Metal1", "TopMetal2")
rect("TopMetal2", 134.3, 30.4, 151, 34.4)
rect("TopMetal2", 137, 0, 141, 34.4)
vias(145, 26, 151, 34.4, "TopMetal1", "TopMetal2")
pin("c1", "TopMetal2", 137, 0, 141, 2)

# Rf1, f1 below and x1 up to Cf1's top plate
feedback(2, 1.43, 70, "f1", "TopMetal2")
rect("TopMetal2", 69, 15.5, 73, 36)
vias(69, 31, 73, 36, "TopMetal1", "TopMetal2")

# Rb1, from iref1 down to the base bus
_, bottom, upper = resistor(0.5, 3.62, 89, 10)
rect("Metal1", bottom[0], 5, bottom[2], bottom[3])
vias(*grow(upper, 0.1), "Metal1", "Metal3")
rect("Metal3", 89, upper[1], 89.5, 60.5)
rect("Metal3", 89, 60, 121, 60.5)

# substrate ties round Q1, open where the buses leave
device("ptap1", {"w": "42u", "l": "1u"}, 92, 0.9)
rect("Metal1", 0, 0.8, 134.3, 2.0)
device("ptap1", {"w": "42u", "l": "1u"}, 92, 36)
vias(125, 36.1, 128, 36.9, "Metal1", "Metal2")
rect("Metal2", 125, 36.1, 128, 71)
for x in (90.1, 136.3):
    device("ptap1", {"w": "0.6u", "l": "22u"}, x, 7)
    vias(x, 27.5, x + 0.6, 29, "Metal1", "Metal2")
    rect("Metal2", x, 27.5, x + 0.6, 36.9)
rect("Metal2", 90.1, 36.1, 92.6, 36.9)
vias(92.1, 36.1, 92.7, 36.9, "Metal1", "Metal2")
rect("Metal2", 133.2, 36.1, 136.9, 36.9)
vias(133.2, 36.1, 133.8, 36.9, "Metal1", "Metal2")

# Stage two

# interstage coupling, its bottom plate is b2
capacitor(51.6, 143, 6)
rect("Metal5", 195.2, 5.4, 199.5, 43)
vias(196, 5.5, 199.5, 8.5, "Metal1", "Metal5")

# Q2, three Nx=10 devices, each with a base stopper and an emitter ballast below it
q2 = [device("npn13G2", {"Nx": 10}, 209 + 11 * j, 13, 90) for j in range(3)]
for transform in q2:
    x = transform.disp.x
    _, bottom, upper = resistor(10, 0.5, x - 5, 7.4)
    _, low, high = resistor(10, 0.58, x - 5, 3.2)
    x0, y0, x1, y1 = terminal(transform, NPN10, "B")
    rect("Metal1", x0, upper[1], x1, y0)
    x0, y0, x1, y1 = terminal(transform, NPN10, "E")
    rect("Metal2", x0, high[1], x1, y0)
    vias(x0, high[1], x1, high[3], "Metal1", "Metal2")
    x0, y0, x1, y1 = terminal(transform, NPN10, "C")
    rect("Metal1", x0, y1, x1, 34)
rect("Metal1", 196, 6.97, 236, 7.27)

# ballast ground with its ties, strapped up to the ground bar
device("ptap1", {"w": "30u", "l": "1u"}, 205, 1.2)
rect("Metal1", 204, 1.0, 237, 3.07)
vias(235.2, 1.0, 237, 3.07, "Metal1", "Metal3")
rect("Metal3", 235.2, 1.0, 237, 71)
vias(235.2, 68, 237, 71, "Metal2", "Metal3")

# substrate ties beside Q2, the left one down to the ballast ground, the right one up to its strap
device("ptap1", {"w": "0.6u", "l": "21u"}, 202.4, 9)
vias(202.4, 9, 203, 10.5, "Metal1", "Metal2")
rect("Metal2", 202.4, 1, 203, 10.5)
rect("Metal1", 202.4, 1, 204, 3.07)
vias(202.4, 1, 203, 3.07, "Metal1", "Metal2")
device("ptap1", {"w": "0.6u", "l": "21u"}, 236.6, 9)
vias(236.6, 20, 237, 22, "Metal1", "Metal3")

# collector bus, strap onto Cout's top plate
vias(205.5, 33.4, 234.3, 37.4, "Metal1", "TopMetal2")
rect("TopMetal2", 234.3, 33.4, 257, 37.4)
vias(251, 33.4, 257, 37.4, "TopMetal1", "TopMetal2")

# feedback blocking Cf2 above Q2, its bottom plate joined to b2
capacitor(24.9, 206, 41)
rect("Metal5", 199.5, 40.4, 205.4, 43)

# Rf2, f2 below and x2 up to Cf2's top plate
feedback(4, 1.27, 238.5, "f2", "TopMetal1")
rect("TopMetal1", 238.5, 15.5, 242.5, 45.5)
rect("TopMetal1", 233, 41.5, 242.5, 45.5)
vias(233, 41.5, 237, 45.5, "TopMetal1", "TopMetal2")
rect("TopMetal2", 224, 41.5, 237, 45.5)
vias(224, 41.5, 229, 45.5, "TopMetal1", "TopMetal2")

# output coupling, c2 pin under it and out on the right edge
capacitor(34.1, 249, 6)
rect("TopMetal2", 262, 0, 268, 12)
vias(262, 8, 268, 12, "TopMetal1", "TopMetal2")
pin("c2", "TopMetal2", 262, 0, 268, 2)
rect("Metal5", 283.7, 15, 290.5, 27)
vias(285.5, 15, 290.5, 27, "Metal5", "TopMetal2")
pin("out", "TopMetal2", 288.5, 15, 290.5, 27)

# Rb2, from iref2 down to the b2 line
_, bottom, upper = resistor(0.5, 1.67, 201, 10)
rect("Metal1", bottom[0], 6.97, bottom[2], bottom[3])
vias(*grow(upper, 0.1), "Metal1", "Metal3")
rect("Metal3", 201, upper[1], 201.5, 75)

# Ground

# ground bar between the amplifier and the bias, and its strap down the left edge
vias(0, 68, 287, 71, "Metal1", "Metal2")
vias(0, 0.8, 2.5, 2.0, "Metal1", "Metal2")
rect("Metal2", 0, 0.8, 2.5, 71)
pin("gnd", "Metal2", 0, 68, 2, 71)


# Stage-one trim mirror

# replica array in common centroid, a row a line from the bottom, X for a dummy
# F is the fixed group, D, C, B and A the units of trim3 to trim0
PATTERN = ["XDFCFDX", "XFDBDFX", "XCXAXCX", "XFDBDFX", "XDFCFDX"]
GROUPS = "FDCBA"
group_x = {group: 63.7 - 0.9 * index for index, group in enumerate(GROUPS)}
group_span = {group: [] for group in GROUPS}
for row, line in enumerate(PATTERN):
    y = 84 + 10.2 * row
    present = sorted(set(line) - {"X"}, key=GROUPS.index)
    track = {group: y - 3.93 - 0.9 * index for index, group in enumerate(present)}
    columns = {group: [] for group in present}

    # units, emitters on one ground line a row
    for column, group in enumerate(line):
        x = 70 + 7.1 * column
        device("npn13G2", {"Nx": 1}, x, y)
        if group == "X":
            vias(x - 0.3, y + 0.99, x + 0.3, y + 1.28, "Metal1", "Metal2")
            rect("Metal2", x - 0.3, y + 0.5, x + 0.3, y + 1.28)
            vias(x - 0.3, y - 1.29, x + 0.3, y - 1.0, "Metal1", "Metal2")
            rect("Metal2", x - 0.3, y - 1.29, x + 0.3, y - 0.5)
            continue
        vias(x - 0.3, y + 0.99, x + 0.3, y + 1.28, "Metal1", "Metal3")
        rect("Metal1", x - 0.2, track[group] - 0.2, x + 0.2, y - 1.02)
        vias(x - 0.2, track[group] - 0.2, x + 0.2, track[group] + 0.2, "Metal1", "Metal4")
        columns[group].append(x)
    rect("Metal2", 70 - 0.925, y - 0.785, 119.5, y + 0.77)

    # collectors to the iref1 trunk, bases to their group's track
    rect("Metal3", 70 + 7.1 - 0.3, y + 0.99, 117.6, y + 1.28)
    for group in present:
        rect("Metal4", group_x[group] - 0.2, track[group] - 0.2, max(columns[group]) + 0.2, track[group] + 0.2)
        vias(group_x[group] - 0.2, track[group] - 0.2, group_x[group] + 0.2, track[group] + 0.2, "Metal3", "Metal4")
        group_span[group].append(track[group])

# substrate ring round the array, on the rows' ground lines
for x in (65, 116.4):
    device("ptap1", {"w": "0.6u", "l": "52.8u"}, x, 76.8)
for y in (76.8, 129):
    device("ptap1", {"w": "50u", "l": "0.6u"}, 66, y)
    rect("Metal1", 65.1, y + 0.1, 116.9, y + 0.5)
for row in range(len(PATTERN)):
    y = 84 + 10.2 * row
    vias(116.4, y - 0.785, 117, y + 0.77, "Metal1", "Metal2")

# Tie the array's middle under the centre row's inner dummies, through their grounded bases,
# since the units' own rings carry no contact.
for column in (2, 4):
    x, y = 70 + 7.1 * column, 84 + 10.2 * 2
    device("ptap1", {"w": "3u", "l": "0.6u"}, x - 1.5, y - 5.2)
    rect("Metal1", x - 0.2, y - 5.1, x + 0.2, y - 1.02)

# iref1 trunk and ground trunk beside the array
rect("Metal3", 117, 84 + 0.99, 117.6, 128.3)
vias(117, 127.5, 117.6, 128.3, "Metal3", "Metal4")
rect("Metal2", 118.5, 68, 119.5, 126)

# group lines down to the bank's lines
line_y = {group: 74.4 + 0.9 * index for index, group in enumerate(GROUPS)}
for group in GROUPS:
    x = group_x[group]
    rect("Metal3", x - 0.2, line_y[group] - 0.2, x + 0.2, max(group_span[group]) + 0.2)
    vias(x - 0.2, line_y[group] - 0.2, x + 0.2, line_y[group] + 0.2, "Metal3", "Metal4")

# base resistors in straight segments of one bank, odd counts so that the group end is at the bottom
# bit 0 233.27 um, bit 1 116.5 um, bit 2 58.11 um, bit 3 and the fixed group 28.92 um
BANK = [("A", 9, 25.92), ("B", 5, 23.3), ("C", 3, 19.37), ("D", 1, 28.92), ("F", 1, 28.92)]
switch_end = resistor_bank(BANK, 27, 80, line_y, group_x)

# switches, PMOS pass devices in one well, NMOS clamps below
for bit, group in enumerate("ABCD"):
    trim_switch(5 + 4.5 * bit, 112, bit, "Metal2", switch_end[group], line_y[group], group_x[group])

# well tie to vcc and substrate tie to ground
rect("NWell", 2.6, 110, 24, 118.5)
device("ntap1", {"w": "1u", "l": "1u"}, 3.5, 113)
rect("Metal1", 2.5, 113.1, 3.6, 113.9)
vias(0, 112.5, 2.5, 115.5, "Metal1", "TopMetal2")
device("ptap1", {"w": "20u", "l": "1u"}, 3, 97.5)
vias(3, 97.5, 4, 98.5, "Metal1", "Metal2")
rect("Metal2", 3, 71, 4, 98.5)

# iref1 from the pin, the sources and the fixed group's resistor to the spine
rect("Metal2", 0, 117.2, 25.3, 117.7)
pin("iref1", "Metal2", 0, 117.2, 1, 117.7)
vias(24.5, 117.2, 25.3, 118.0, "Metal2", "Metal4")
rect("Metal4", 24.5, 117.2, 25.3, 128.3)
end = switch_end["F"]
rect("Metal1", end[0], end[1], end[2], 127.5)
vias(end[0] - 0.02, 127.5, end[2] + 0.02, 128.3, "Metal1", "Metal4")
rect("Metal4", 24.5, 127.5, 123.5, 128.3)

# replica decoupling Cr, iref1 on top, and the Rb1 feed
capacitor(36.5, 126.5, 88)
vias(120.5, 120, 123.5, 128.3, "Metal4", "TopMetal2")
rect("TopMetal2", 120.5, 120, 133, 124)
vias(128, 120, 133, 124, "TopMetal1", "TopMetal2")
rect("Metal3", 120.5, 60, 121, 128.3)
vias(120.5, 127.5, 121, 128.3, "Metal3", "Metal4")
rect("Metal5", 126, 83, 135, 88)
vias(126, 83, 135, 86, "Metal2", "Metal5")
rect("Metal2", 126, 71, 129, 86)

# Stage-two mirror

# replica, 3 units between two dummies, turned as Q2 is
for index in range(5):
    x, y = 208 + 7.5 * index, 90
    device("npn13G2", {"Nx": 1}, x, y, 90)
    if index in (0, 4):
        vias(x - 1.45, y - 0.3, x - 1.0, y + 0.3, "Metal1", "Metal2")
        rect("Metal2", x - 1.45, y - 0.3, x - 0.7, y + 0.3)
        vias(x + 1.0, y - 0.3, x + 1.45, y + 0.3, "Metal1", "Metal2")
        rect("Metal2", x + 0.7, y - 0.3, x + 1.45, y + 0.3)
        rect("Metal2", x - 0.77, 76, x + 0.785, y - 0.925)
        vias(x - 0.77, 76, x + 0.785, 77, "Metal1", "Metal2")
        continue
    rect("Metal1", x - 1.25, y + 0.925, x - 1.01, 95.5)
    rect("Metal1", x + 1.02, 84.5, x + 1.26, y - 0.975)
    _, low, high = resistor(1, 0.58, x - 0.5, 80.5)
    rect("Metal2", x - 0.77, high[1], x + 0.785, y - 0.925)
    vias(x - 0.48, high[1], x + 0.48, high[3], "Metal1", "Metal2")

# iref2 and gr lines, emitter resistor ground with its ties
rect("Metal1", 201, 95, 236, 95.5)
vias(201, 95, 201.5, 95.5, "Metal1", "Metal3")
rect("Metal3", 201, 74.5, 201.5, 95.5)
rect("Metal1", 207, 84.5, 244.5, 85)
device("ptap1", {"w": "28u", "l": "1u"}, 207, 76)
rect("Metal1", 206, 75.5, 236, 80.37)
rect("Metal1", 206, 70, 209, 80.37)

# XRr, gr at the bottom and iref2 at the top
resistor(0.5, 19.19, 244, 85)
rect("Metal1", 235.5, 95, 236, 104.62)
rect("Metal1", 235.5, 104.32, 248, 104.62)

# replica decoupling, iref2 on top, and the iref2 pin
capacitor(36.5, 250, 82)
vias(245.5, 100, 248, 104.62, "Metal1", "TopMetal2")
rect("TopMetal2", 245.5, 100, 258, 104)
vias(252, 100, 258, 104, "TopMetal1", "TopMetal2")
rect("Metal3", 201, 74.5, 290.5, 75.5)
pin("iref2", "Metal3", 288.5, 74.5, 290.5, 75.5)
rect("Metal5", 250, 77, 260, 82)
vias(250, 77, 260, 80, "Metal2", "Metal5")
rect("Metal2", 250, 71, 253, 80)

# Supply decoupling

# four plates, vcc on top through the TopMetal2 bar, one Metal5 ground sheet below
for index in range(4):
    x = 4 + 59.5 * index
    capacitor(57.7, x, 132)
    vias(x + 1.5, 180, x + 56.2, 188, "TopMetal1", "TopMetal2")
rect("Metal5", 3.4, 131.4, 240.8, 190.3)
rect("TopMetal2", 0, 180, 241, 192)
rect("TopMetal2", 0, 112.5, 2.5, 192)
pin("vcc", "TopMetal2", 100, 190, 140, 192)
rect("Metal5", 165, 126, 175, 131.4)
vias(165, 126, 175, 130, "Metal2", "Metal5")
rect("Metal2", 166, 71, 169, 130)

write(OUTPUT)

# Abstract
INPUTS = ["in", "iref1", "iref2"] + [f"trim{bit}" for bit in range(4)]
write_lef(os.path.splitext(OUTPUT)[0] + ".lef", top, {**dict.fromkeys(INPUTS, "INPUT"), **{"out": "OUTPUT"}})
