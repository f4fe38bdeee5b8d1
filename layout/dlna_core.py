# Differential LNA core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F401,F403

OUTPUT = os.environ.get("DLNA_CORE_GDS", "build/gds/dlna_core.gds")

# The centre band spans y from -C to +C, and the halves sit above and below it.
CENTRE_HALF_HEIGHT = 45
C = CENTRE_HALF_HEIGHT
WIDTH = 340

# landings on the halves' inner edges
B1_X = 110
B2_X = 215
VCC_X = 160
RISERS = {"lg": (20, 319), "hg": (24, 315)}

# Half

HEIGHT = 136.0

# Q1 in rows of seven, the top row two short; every other row is mirrored, so that two rows
# share each base line and the fourth and fifth rows a collector line. A substrate tie runs
# between the second and third rows, which the lower two rows make room for by moving down
# 1.04 um and the upper four by moving up 0.56 um, so that the current-weighted mean row stays.
Q1_X = [91.85 + 7.1 * i for i in range(7)]
Q1_Y = [83.96, 92.22, 101.78, 110.04, 118.0, 126.26]
Q1_ROWS = [range(7)] * 5 + [range(1, 6)]

# Q2 in rows of four, each unit with its base stopper beyond its base side, mirrored as Q1 but
# with a substrate tie between the second and third rows
Q2_X = [261.85 + 7.1 * i for i in range(4)]
Q2_Y = [84.5, 96.3, 105.86, 117.66, 125.62]


def switch(w, fingers, x, y, side=-1):
    """An sg13_lv nmos as a comb: the even strips to a bar below, the odd strips to a bar above,
    the gates joined by a poly bar below the fingers and contacted at its left end (side -1) or
    its right end (side 1)."""
    device("nmos", {"w": f"{w}u", "l": "0.13u", "ng": f"{fingers}"}, x, y)
    finger = w / fingers
    strips = [x + 0.07 + 0.51 * k for k in range(fingers + 1)]
    end = x if side < 0 else x + 0.51 * fingers + 0.3

    # gate bar, contact and pad
    first, last = x + 0.34, x + 0.51 * fingers - 0.04
    rect("GatPoly", min(first, end - 0.8), y - 0.6, max(last, end + 0.8), y - 0.18)
    rect("Cont", end + side * 0.47, y - 0.47, end + side * 0.63, y - 0.31)
    near, far = end + side * 0.42, end + side * 1.2
    gate = (min(near, far), y - 0.52, max(near, far), y - 0.26)
    rect("Metal1", *gate)

    # even strips down, odd strips up
    for k, strip in enumerate(strips):
        if k % 2:
            rect("Metal1", strip, y + finger, strip + 0.16, y + finger + 0.9)
        else:
            rect("Metal1", strip, y - 1.3, strip + 0.16, y)
    below = (strips[0], y - 1.3, strips[-1] + 0.16, y - 0.9)
    above = (strips[1], y + finger + 0.5, strips[-2] + 0.16, y + finger + 0.9)
    rect("Metal1", *below)
    rect("Metal1", *above)
    return gate, below, above


def tie(x0, y0, x1, y1):
    """A ptap1 strip over the box."""
    device("ptap1", {"w": f"{round(x1 - x0, 3)}u", "l": f"{round(y1 - y0, 3)}u"}, x0, y0)


def emitter(x, y):
    """An npn13G2 unit's emitter stacked up to TopMetal2, with two TopVia1 under one TopVia2."""
    vias(x - 0.925, y - 0.785, x + 0.925, y + 0.77, "Metal2", "Metal5")
    for offset in (-0.42, 0.42):
        rect("TopVia1", x + offset - 0.21, y - 0.21, x + offset + 0.21, y + 0.21)
    vias(x - 1.05, y - 0.95, x + 1.05, y + 0.95, "TopMetal1", "TopMetal2")


def draw_half():
    """Draw the cell dlna_half and return it with its terminals' boxes in its own frame."""
    previous = target["cell"]
    half = cell("dlna_half")
    H = HEIGHT

    # Ground bar on the inner edge
    rect("Metal1", 0, 0, WIDTH, 2)
    rect("Metal2", 0, 0, WIDTH, 2)

    # Input coupling, bypass coupling and feedback blocking

    # Cin below and Ca above, top plates inp, Cf1 beside Cin, bottom plates b1
    capacitor(51.6, 28, 5)
    capacitor(51.6, 28, 80)
    capacitor(28.2, 86, 5)
    rect("Metal5", 80, 10, 86, 30)

    # input lead from the left edge onto both top plates
    rect("TopMetal2", 0, 63, 36, 73)
    rect("TopMetal2", 28.5, 6, 36, 131)
    vias(28.5, 6, 36, 56, "TopMetal1", "TopMetal2")
    vias(28.5, 81, 36, 131, "TopMetal1", "TopMetal2")

    # b1 landing up into Cf1's bottom plate
    rect("Metal3", 110, 0, 111, 3)
    vias(108.5, 2.5, 112.5, 5.5, "Metal3", "Metal5")

    # Stage one

    # Q1, the even rows mirrored with their bases up and collectors down
    for j, y in enumerate(Q1_Y):
        up = 1 if j % 2 else -1
        for i in Q1_ROWS[j]:
            x = Q1_X[i]
            device("npn13G2", {"Nx": 1}, x, y, mirror=up < 0)
            emitter(x, y)
            rect("Metal1", x - 0.3, y - up * 1.02, x + 0.3, y - up * 3.6)
            if 2 < j < 5:
                rect("Metal1", x - 0.2, y + up * 1.01, x + 0.2, y + up * 3.8)

    # base lines between row pairs, fed from a Metal5 bus on the left
    for y in Q1_Y[0:6:2]:
        rect("Metal1", 86, y + 3.48, Q1_X[-1] + 0.3, y + 4.78)
        vias(86, y + 3.48, 88, y + 4.78, "Metal1", "Metal5")

    # collector lines below the first row, on each side of the tie, between the fourth and fifth
    # rows and above the last row
    lines = [(Q1_Y[0] - 1.41, Q1_Y[0] - 1.01), (Q1_Y[1] + 1.01, Q1_Y[1] + 1.41),
             (Q1_Y[2] - 1.41, Q1_Y[2] - 1.01), (Q1_Y[3] + 3.78, Q1_Y[3] + 4.18),
             (Q1_Y[5] + 1.01, Q1_Y[5] + 1.41)]
    for low, high in lines:
        rect("Metal1", Q1_X[0] - 0.925, low, 141.5, high)
        vias(138.5, low, 141.5, high, "Metal1", "Metal5")

    # Split the emitter sheet between the fourth and fifth columns, because the kit asks for a
    # slit in top metal wider than 30 um.
    rect("TopMetal2", 89.5, 83, 115.6, H)
    rect("TopMetal2", 118.0, 83, 136.4, H)
    rect("TopMetal2", 89.5, 131, 136.4, H)

    # base bus on Metal5 down the left side, fed at its middle from Cin's bottom plate
    rect("Metal5", 86, Q1_Y[0] + 3.48, 88, Q1_Y[4] + 4.78)
    rect("Metal5", 79, 50, 85.4, 57)
    rect("Metal5", 82.2, 50, 85.4, 108)
    rect("Metal5", 82.2, 100, 88, 108)

    # collector bus on Metal5 down the right side, c1 terminal above it and the lead to Cc below
    rect("Metal5", 138.5, lines[0][0], 141.5, lines[-1][1])
    vias(138.5, 123.6, 142.5, lines[-1][1], "Metal5", "TopMetal2")
    rect("TopMetal2", 138.5, 123.6, 142.5, H)
    vias(138.5, lines[0][0], 142.5, 87.5, "Metal5", "TopMetal2")
    rect("TopMetal2", 138.5, 65, 142.5, 87.5)

    # substrate ties below, between and above Q1's rows, strapped to the ground bar
    q1_ties = (78.68, Q1_Y[1] + 4.28, 130.54)
    for y in q1_ties:
        tie(88.6, y, 135.6, y + 1)
        rect("Metal1", 135.4, y + 0.03, 136.3, y + 0.97)
        vias(135.7, y + 0.03, 136.3, y + 0.97, "Metal1", "Metal2")
    rect("Metal2", 135.7, q1_ties[0] + 0.03, 136.3, q1_ties[-1] + 0.97)
    vias(118, q1_ties[0] + 0.03, 119, q1_ties[0] + 0.97, "Metal1", "Metal2")
    rect("Metal2", 118, 0, 119, q1_ties[0] + 0.97)

    # Rf1 under the f1 terminal, x1 down the channel to Cf1's top plate
    _, x1_head, f1_head = resistor(2, 1.7, 82.7, 124.5)
    rect("Metal1", x1_head[0], 121, x1_head[2], x1_head[3])
    vias(82, 119, 85.4, 122, "Metal1", "TopMetal2")
    rect("TopMetal2", 82, 20, 84, 122)
    rect("TopMetal2", 82, 20, 92, 30)
    vias(86.5, 20, 92, 30, "TopMetal1", "TopMetal2")
    rect("Metal1", f1_head[0], f1_head[1], f1_head[2], 129)
    vias(82, 128, 85.4, 131, "Metal1", "TopMetal2")
    rect("TopMetal2", 82, 128, 86, H)

    # Supply bank

    # Cdp0 on the inner edge with its ground plate on the bar, Cdp1 above it
    capacitor(57.7, 144, 5)
    capacitor(57.7, 144, 73)
    rect("Metal2", 145, 0, 201, 4.6)
    vias(145, 2.4, 201, 4.6, "Metal2", "Metal5")

    # vcc spine from the inner landing across both top plates to the outer edge, on TopMetal1
    # across the gap, where c1 passes over it
    rect("TopMetal2", 160, 0, 170, 63)
    rect("TopMetal2", 160, 72, 170, H)
    vias(160, 6, 170, 62, "TopMetal1", "TopMetal2")
    vias(160, 74, 170, 130, "TopMetal1", "TopMetal2")
    rect("TopMetal1", 160, 61, 170, 75)

    # damper in the gap, dmp up to Cdp1's plate and ground down to Cdp0's
    _, ground_head, damp_head = resistor(20, 0.5, 177, 66)
    vias(*ground_head, "Metal1", "Metal5")
    rect("Metal5", ground_head[0], 63, ground_head[2], ground_head[3])
    vias(*damp_head, "Metal1", "Metal5")
    rect("Metal5", damp_head[0], damp_head[1], damp_head[2], 72.7)

    # c1 through the gap to Cc
    rect("TopMetal2", 138.5, 65, 212, 70)
    vias(206, 65, 212, 70, "TopMetal1", "TopMetal2")
    rect("TopMetal1", 206, 55, 212, 70)

    # Stage two

    # interstage coupling, its bottom plate on the b2 landing
    capacitor(51.6, 206, 5)
    rect("Metal3", 215, 0, 216, 3)
    vias(213.5, 2.5, 217.5, 5.5, "Metal3", "Metal5")

    # Q2, the even rows mirrored, each base through its own stopper beyond the base side
    for j, y in enumerate(Q2_Y):
        up = 1 if j % 2 else -1
        for x in Q2_X:
            device("npn13G2", {"Nx": 1}, x, y, mirror=up < 0)
            emitter(x, y)
            _, low, high = resistor(1, 0.5, x - 0.5, y - 5.0 if up > 0 else y + 4.5)
            base = high if up > 0 else low
            rect("Metal1", base[0], y - up * 1.02, base[2], y - up * 4.37)
            if j > 2:
                rect("Metal1", x - 0.2, y + up * 1.01, x + 0.2, y + up * 3.8)
    rect("TopMetal2", 259.9, 78, 285.1, H)

    # b2 lines over the stoppers' outer heads, and collector lines as in Q1
    b2_lines = [(Q2_Y[0] + 5.13, Q2_Y[0] + 6.67), (Q2_Y[2] + 5.13, Q2_Y[2] + 6.67),
                (Q2_Y[4] + 5.13, Q2_Y[4] + 5.83)]
    for low, high in b2_lines:
        rect("Metal1", 256, low, Q2_X[-1] + 0.48, high)
        vias(256, low, 258, high, "Metal1", "Metal5")
    lines = [(Q2_Y[0] - 1.41, Q2_Y[0] - 1.01), (Q2_Y[1] + 1.01, Q2_Y[1] + 1.41),
             (Q2_Y[2] - 1.41, Q2_Y[2] - 1.01), (Q2_Y[3] + 3.78, Q2_Y[3] + 4.18)]
    for low, high in lines:
        rect("Metal1", Q2_X[0] - 0.925, low, 291.4, high)
        vias(287.4, low, 291.4, high, "Metal1", "Metal5")

    # b2 bus on Metal5 down the left side onto Cc's and Cf2's bottom plates
    rect("Metal5", 256, b2_lines[0][0], 258, b2_lines[-1][1])
    rect("Metal5", 254, 50, 258, b2_lines[0][0])
    capacitor(24.9, 229, 95)
    rect("Metal5", 254, 96, 256.5, 118)

    # collector bus on Metal5 down the right side onto Cout's top plate, c2 terminal above it
    rect("Metal5", 287.4, lines[0][0], 291.4, 128)
    vias(287.4, 124.5, 291.4, 128, "Metal5", "TopMetal2")
    rect("TopMetal2", 287.4, 124.5, 291.4, H)
    capacitor(34.1, 293, 90)
    vias(289.4, 96, 291.4, 118, "Metal5", "TopMetal1")
    rect("TopMetal1", 289.4, 96, 293.5, 118)

    # substrate ties below, between and above Q2's rows, strapped to the ground bar
    for y in (79.22, Q2_Y[1] + 4.28, 131.82):
        tie(258.8, y, 285.3, y + 1)
        vias(258.96, y + 0.03, 259.6, y + 0.97, "Metal1", "Metal2")
        vias(284.5, y + 0.03, 285.14, y + 0.97, "Metal1", "Metal2")
    rect("Metal2", 258.96, 79.25, 259.6, 132.79)
    rect("Metal2", 284.5, 79.25, 285.14, 132.79)
    vias(262, 79.25, 263, 80.19, "Metal1", "Metal2")
    rect("Metal2", 262, 0, 263, 80.19)

    # Rf2 under the f2 terminal, x2 down onto Cf2's top plate
    _, x2_head, f2_head = resistor(4, 2.0, 238, 126)
    rect("Metal1", x2_head[0], 122, x2_head[2], x2_head[3])
    vias(238, 121.5, 242, 124.5, "Metal1", "TopMetal1")
    rect("TopMetal1", 238, 117, 242, 124.5)
    rect("Metal1", f2_head[0], f2_head[1], f2_head[2], 130.5)
    vias(238, 130, 242, 133, "Metal1", "TopMetal2")
    rect("TopMetal2", 238, 130, 242, H)

    # Output

    # output switch, co from Cout's bottom plate below and outp above
    gate, below, above = switch(64, 8, 329.5, 100, side=1)
    rect("Metal1", 324.5, below[1], below[2], below[3])
    vias(324.5, 98.4, 327.5, 99.1, "Metal1", "Metal5")
    rect("Metal1", above[0], above[1], 339.7, above[3])

    # hg from its landing round Cout to the output switch's gate
    rect("Metal4", 315, 0, 316, 3.6)
    vias(315, 2.6, 316, 3.6, "Metal3", "Metal4")
    rect("Metal3", 315, 2.6, 337, 3.6)
    vias(336, 2.6, 337, 3.6, "Metal3", "Metal4")
    rect("Metal4", 336, 2.6, 337, 99.9)
    rect("Metal1", gate[0], gate[1], 337, gate[3])
    vias(336, 99.2, 337, 99.9, "Metal1", "Metal4")

    # bypass output switch, outp below and mb above
    gate, below, above = switch(64, 8, 329.5, 112)
    rect("Metal1", below[0], below[1], 339.7, below[3])
    rect("Metal1", 334.0, 108.5, 339.7, 111.1)
    vias(336, 107.5, 339.7, 112.5, "Metal1", "TopMetal2")
    rect("TopMetal2", 336, 107.5, WIDTH, 112.5)
    vias(329.5, 120.5, 333.88, 122.5, "Metal1", "TopMetal2")
    rect("TopMetal2", 329.5, 120.5, 333.88, H)

    # Rgb from the lg landing to the bypass switch's gate
    _, low, high = resistor(0.5, 18, 322, 62)
    vias(321.9, 61.4, 322.6, 62.0, "Metal1", "Metal4")
    rect("Metal4", 319, 0, 320, 62.0)
    rect("Metal4", 319, 61.4, 322.6, 62.0)
    vias(321.9, 80.0, 322.6, 80.5, "Metal1", "Metal2")
    rect("Metal2", 321.9, 80.0, 328.8, 80.5)
    rect("Metal2", 328.3, 80.0, 328.8, 111.8)
    rect("Metal1", 327.9, 111.3, gate[2], 111.8)
    vias(327.9, 111.3, 328.8, 111.8, "Metal1", "Metal2")

    # Ro holds co at ground, Rb holds outp at ground
    _, low, high = resistor(0.5, 36, 300, 50)
    vias(299.5, 86.1, 301, 90, "Metal1", "Metal5")
    vias(299.9, 49.4, 300.6, 50.0, "Metal1", "Metal2")
    rect("Metal2", 299.9, 0, 300.6, 50.0)
    _, low, high = resistor(0.5, 36, 338.2, 60)
    rect("Metal1", high[0], high[1], high[2], 107.6)
    rect("Metal1", 334.3, low[1], low[2], low[3])
    vias(334.3, 59.4, 334.9, 60.0, "Metal1", "Metal2")

    # substrate ties above and below the switches, on a ground line down the right edge
    for y in (96.0, 123.5):
        tie(329.5, y, 333.9, y + 1)
        rect("Metal1", 333.7, y + 0.03, 334.9, y + 0.97)
        vias(334.3, y + 0.03, 334.9, y + 0.97, "Metal1", "Metal2")
    rect("Metal2", 334.3, 0, 334.9, 124.5)

    # Bypass input part

    # series and shunt switches, ma on a bar above both
    a_gate, a_below, a_above = switch(40, 4, 20, 112)
    h_gate, h_below, h_above = switch(10, 2, 15, 117)
    rect("Metal1", 11.92, 122.5, a_above[2], 122.9)
    vias(16, 122.5, 21, 124.5, "Metal1", "TopMetal2")
    rect("TopMetal2", 16, 122.5, 21, H)

    # a from the series switch to Ca's bottom plate
    rect("Metal1", a_below[0], a_below[1], 28.6, a_below[3])
    vias(25.8, 110.2, 28.6, 111.4, "Metal1", "Metal5")

    # gate resistors under the gates, lg and hg from the inner landings
    _, low, high = resistor(0.5, 18, 19, 92)
    rect("Metal1", high[0], high[1], high[2], a_gate[3])
    vias(18.9, 91.4, 19.6, 92.0, "Metal1", "Metal4")
    rect("Metal4", 20, 0, 21, 92.0)
    rect("Metal4", 18.9, 91.4, 21, 92.0)
    _, low, high = resistor(0.5, 18, 13.9, 97)
    rect("Metal1", high[0], high[1], high[2], h_gate[3])
    vias(13.8, 96.4, 14.8, 97.0, "Metal1", "Metal3")
    rect("Metal4", 24, 0, 25, 3.6)
    vias(23.8, 2.6, 25.2, 3.6, "Metal3", "Metal4")
    rect("Metal3", 13.8, 2.6, 25.2, 3.6)
    rect("Metal3", 13.8, 2.6, 14.8, 97.0)

    # Ra from a and Rm from ma to ground
    _, low, high = resistor(0.5, 36, 24.5, 74)
    rect("Metal1", high[0], high[1], high[2], a_below[3])
    vias(24.4, 73.4, 25.1, 74.0, "Metal1", "Metal2")
    rect("Metal2", 2, 73.4, 25.1, 74.0)
    _, low, high = resistor(0.5, 36, 11.9, 87)
    rect("Metal1", high[0], 122.5, high[2], high[3])
    vias(11.8, 86.4, 12.5, 87.0, "Metal1", "Metal2")
    rect("Metal2", 2, 86.4, 12.5, 87.0)

    # shunt ground, substrate tie and the ground line down the left edge
    vias(15.07, 115.6, 16.25, 116.1, "Metal1", "Metal2")
    rect("Metal2", 2, 115.6, 16.25, 116.1)
    tie(6, 100, 7, 125)
    vias(6.16, 115.6, 6.84, 116.1, "Metal1", "Metal2")
    rect("Metal2", 2, 0, 3, 116.1)

    terminals = {
        "inp": ("TopMetal2", 0, 63, 4, 73),
        "outp": ("TopMetal2", 336, 107.5, WIDTH, 112.5),
        "e1": ("TopMetal2", 89.5, H - 4, 136.4, H),
        "c1": ("TopMetal2", 138.5, H - 4, 142.5, H),
        "f1": ("TopMetal2", 82, H - 4, 86, H),
        "c2": ("TopMetal2", 287.4, H - 4, 291.4, H),
        "f2": ("TopMetal2", 238, H - 4, 242, H),
        "e2": ("TopMetal2", 259.9, H - 4, 285.1, H),
        "ma": ("TopMetal2", 16, H - 4, 21, H),
        "mb": ("TopMetal2", 329.5, H - 4, 333.88, H),
        "vcc": ("TopMetal2", 160, H - 4, 170, H),
    }
    target["cell"] = previous
    return half, terminals


top = cell("dlna_core")


def base_pair(x, length, near, landing, feed_metal):
    """Rb of each half, mirrored about the centre line: the inner heads on the feed, the outer heads on the landings."""
    for sign in (1, -1):
        _, bottom, upper = resistor(0.5, length, x, near if sign > 0 else -near - length)
        inner, outer = (bottom, upper) if sign > 0 else (upper, bottom)
        vias(*grow(inner, 0.1), "Metal1", feed_metal)
        vias(*grow(outer, 0.1), "Metal1", "Metal3")
        rect("Metal3", landing, (outer[1] + outer[3]) / 2, landing + 1, sign * C)
    return near - 0.03


def decoupling(x, stack_x, bottom_metal, strap_x):
    """A replica's Cr centred on the centre line, top plate out to a stack on it, bottom plate to both ground bars."""
    capacitor(36.5, x, -18.25)
    vias(stack_x, -1, stack_x + 1.8, 1, bottom_metal, "TopMetal1")
    rect("TopMetal1", stack_x, -1, x + 18.25, 1)
    for sign in (1, -1):
        rect("Metal5", strap_x, sign * 18.5, strap_x + 4, sign * 26.5)
        vias(strap_x, sign * 23.5, strap_x + 4, sign * 26.5, "Metal2", "Metal5")
        rect("Metal2", strap_x, sign * 23.5, strap_x + 4, sign * C)


# Frame

# draw the ground bars and spine
for y in (C - 2, -C):
    vias(0, y, WIDTH, y + 2, "Metal1", "Metal2")
rect("Metal1", 0, -C, 1.2, C)
vias(0, -1, 1.2, 1, "Metal1", "Metal2")
pin("gnd", "Metal2", 0, -1, 1.2, 1)

# run vcc to both landings
rect("TopMetal2", 0, -5, VCC_X + 10, 5)
rect("TopMetal2", VCC_X, -C, VCC_X + 10, C)
pin("vcc", "TopMetal2", 0, -5, 2, 5)

# Raise hg and lg on Metal5 and run them on TopMetal1, clear of all the band's lower wiring.
run_y = {"hg": 40.1, "lg": -41.8}
for net, (left, right) in RISERS.items():
    y = run_y[net]
    rect("TopMetal1", left - 0.13, y, right + 1.13, y + 1.7)
    for x in (left, right):
        rect("Metal5", x, -C, x + 1, C)
        vias(x, C - 1.2, x + 1, C, "Metal4", "Metal5")
        vias(x, -C, x + 1, -C + 1.2, "Metal4", "Metal5")
        vias(x - 0.13, y, x + 1.13, y + 1.7, "Metal5", "TopMetal1")


# Stage-one trim mirror

# replica array in common centroid about the centre line, X for a dummy
# F is the fixed group, D, C, B and A the units of trim3 to trim0
ARRAY_X = 63
PATTERN = ["XDFCFDX", "XFDBDFX", "XCXAXCX", "XFDBDFX", "XDFCFDX"]
GROUPS = "FDCBA"
group_x = {group: ARRAY_X - 6.3 - 0.9 * index for index, group in enumerate(GROUPS)}
group_span = {group: [] for group in GROUPS}
for row, line in enumerate(PATTERN):
    y = 10.2 * (row - 2)
    present = sorted(set(line) - {"X"}, key=GROUPS.index)
    track = {group: y - 3.93 - 0.9 * index for index, group in enumerate(present)}
    columns = {group: [] for group in present}

    # place the units
    for column, group in enumerate(line):
        x = ARRAY_X + 7.1 * column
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
    rect("Metal2", ARRAY_X - 0.925, y - 0.785, ARRAY_X + 49.5, y + 0.77)

    # join collectors and bases
    rect("Metal3", ARRAY_X + 7.1 - 0.3, y + 0.99, ARRAY_X + 47.6, y + 1.28)
    for group in present:
        rect("Metal4", group_x[group] - 0.2, track[group] - 0.2, max(columns[group]) + 0.2, track[group] + 0.2)
        vias(group_x[group] - 0.2, track[group] - 0.2, group_x[group] + 0.2, track[group] + 0.2, "Metal3", "Metal4")
        group_span[group].append(track[group])

# tie the array's ring
for x in (ARRAY_X - 5, ARRAY_X + 46.4):
    device("ptap1", {"w": "0.6u", "l": "52.8u"}, x, -27.6)
for y in (-27.6, 24.6):
    device("ptap1", {"w": "50u", "l": "0.6u"}, ARRAY_X - 4, y)
    rect("Metal1", ARRAY_X - 4.9, y + 0.1, ARRAY_X + 46.9, y + 0.5)
for row in range(len(PATTERN)):
    y = 10.2 * (row - 2)
    vias(ARRAY_X + 46.4, y - 0.785, ARRAY_X + 47, y + 0.77, "Metal1", "Metal2")

# Tie the array's middle under the centre row's inner dummies, through their grounded bases,
# since the units' own rings carry no contact.
for column in (2, 4):
    x = ARRAY_X + 7.1 * column
    device("ptap1", {"w": "3u", "l": "0.6u"}, x - 1.5, -5.2)
    rect("Metal1", x - 0.2, -5.1, x + 0.2, -1.02)

# iref1 and ground trunks
TRUNK = ARRAY_X + 47
rect("Metal3", TRUNK, -19.41, TRUNK + 0.6, 21.68)
rect("Metal2", ARRAY_X + 48.5, -C, ARRAY_X + 49.5, C)

# Feed Rb1p and Rb1n on Metal4 over the trunk from its middle, so that no replica current flows in the feed.
reach = base_pair(B1_X + 0.25, 3.62, 36, B1_X, "Metal4")
rect("Metal4", TRUNK, -reach, TRUNK + 0.6, reach)

# drop the group lines
line_y = {group: -30 + 0.9 * index for index, group in enumerate(GROUPS)}
for group in GROUPS:
    x = group_x[group]
    rect("Metal3", x - 0.2, line_y[group] - 0.2, x + 0.2, max(group_span[group]) + 0.2)
    vias(x - 0.2, line_y[group] - 0.2, x + 0.2, line_y[group] + 0.2, "Metal3", "Metal4")

# Draw each base resistor as an odd number of straight segments, so that its group end is at the bottom.
# bit 0 155.56 um, bit 1 77.64 um, bit 2 38.68 um, bit 3 and the fixed group 19.2 um
BANK = [("A", 7, 22.225), ("B", 3, 25.88), ("C", 3, 12.895), ("D", 1, 19.2), ("F", 1, 19.2)]
switch_end = resistor_bank(BANK, 25, -24.4, line_y, group_x)

# place the switches
for bit, group in enumerate("ABCD"):
    trim_switch(7 + 4.5 * bit, 7.6, bit, "Metal3", switch_end[group], line_y[group], group_x[group])

# tie the well and substrate
rect("NWell", 3.4, 4.6, 22.3, 12.3)
device("ntap1", {"w": "1u", "l": "1u"}, 4.7, 5.9)
rect("Metal1", 3.9, 5.95, 4.9, 6.4)
vias(1.8, 3.9, 4.0, 6.4, "Metal1", "TopMetal2")
device("ptap1", {"w": "19u", "l": "1u"}, 4, -6.9)
rect("Metal1", 0, -6.87, 4.2, -5.93)

# bring iref1 to the centre line
rect("Metal3", 0, 12.8, 6.5, 13.3)
pin("iref1", "Metal3", 0, 12.8, 1, 13.3)
vias(6.0, 12.8, 6.5, 13.3, "Metal2", "Metal3")
rect("Metal2", 6.0, 12.8, 23.8, 13.3)
vias(23.0, 12.8, 23.8, 13.3, "Metal2", "Metal4")
rect("Metal4", 23.0, -0.4, 23.8, 13.3)
rect("Metal4", 23.0, -0.4, 114.8, 0.4)
vias(TRUNK, -0.4, TRUNK + 0.6, 0.4, "Metal3", "Metal4")

# join the fixed group
end = switch_end["F"]
rect("Metal1", end[0], end[1], end[2], 0.4)
vias(end[0] - 0.02, -0.4, end[2] + 0.02, 0.4, "Metal1", "Metal4")

# decouple iref1
decoupling(116, 113, "Metal4", 131)


# Stage-two mirror

# hang Rb2p and Rb2n
IREF2_X = 326.4
reach = base_pair(B2_X + 0.25, 1.67, 38, B2_X, "Metal3")
rect("Metal3", B2_X + 0.2, -reach, B2_X + 0.8, reach)
rect("Metal3", B2_X + 0.2, -0.3, IREF2_X + 0.6, 0.3)

# decouple iref2
decoupling(260, 298, "Metal3", 275)

# place the replica column
REPLICA_X = 331
for index, y in enumerate((-11.25, -3.75, 3.75, 11.25)):
    x = REPLICA_X
    device("npn13G2", {"Nx": 1}, x, y)

    # short the dummies to their tie
    if index in (0, 3):
        sign = 1 if y > 0 else -1
        vias(x - 0.3, y + 0.99, x + 0.3, y + 1.28, "Metal1", "Metal2")
        rect("Metal2", x - 0.3, y + 0.5, x + 0.3, y + 1.28)
        vias(x - 0.3, y - 1.29, x + 0.3, y - 1.0, "Metal1", "Metal2")
        rect("Metal2", x - 0.3, y - 1.29, x + 0.3, y - 0.5)
        rect("Metal2", x - 0.3, y + sign * 0.5, x + 0.9, sign * 16.2)
        continue

    # wire the units
    vias(x - 0.3, y + 0.99, x + 0.3, y + 1.28, "Metal1", "Metal3")
    rect("Metal3", IREF2_X, y + 0.99, x + 0.3, y + 1.28)
    rect("Metal1", x - 2.6, y - 1.26, x - 0.975, y - 1.02)
    vias(x - 2.6, y - 1.34, x - 2.2, y - 0.94, "Metal1", "Metal4")
    rect("Metal4", IREF2_X - 1.0, y - 1.34, x - 2.2, y - 0.94)
    rect("Metal2", x + 0.9, y - 0.785, 333, y + 0.77)

# Keep the e2r bus off every ground, since it carries only the replica's emitter current.
vias(333, -14, WIDTH, 14, "Metal2", "TopMetal2")
pin("e2r", "TopMetal2", WIDTH - 2, -14, WIDTH, 14)

# tie the column
for sign in (1, -1):
    y = 15.6 if sign > 0 else -16.2
    device("ptap1", {"w": "8u", "l": "0.6u"}, 327.5, y)
    vias(REPLICA_X - 0.3, y, REPLICA_X + 0.9, y + 0.6, "Metal1", "Metal2")
    vias(334, y, 335, y + 0.6, "Metal1", "Metal2")
    rect("Metal2", 334, y, 335, sign * C)

# draw iref2 and gr
rect("Metal3", IREF2_X, -2.76, IREF2_X + 0.6, 17.5)
rect("Metal3", IREF2_X, 17.0, WIDTH, 17.5)
pin("iref2", "Metal3", WIDTH - 1, 17.0, WIDTH, 17.5)
rect("Metal4", IREF2_X - 1.0, -9.03, IREF2_X - 0.6, 2.81)

# place Rr
_, bottom, upper = resistor(0.5, 19.19, 324.0, -8.5)
vias(*grow(upper, 0.1), "Metal1", "Metal3")
rect("Metal3", upper[0] - 0.1, upper[1] - 0.1, IREF2_X + 0.6, upper[3] + 0.1)
vias(*grow(bottom, 0.1), "Metal1", "Metal4")
rect("Metal4", bottom[0] - 0.1, bottom[1] - 0.1, IREF2_X - 0.6, bottom[3] + 0.1)


# Mode control

# place the inverters
INVERTERS = {"hg": 6.0, "lg": 10.0}
for net, x in INVERTERS.items():
    device("nmos", {"w": "4u", "l": "0.13u"}, x, 20)
    device("pmos", {"w": "8u", "l": "0.13u", "ng": "2"}, x - 0.25, 28)

    # contact the gates
    rect("GatPoly", x + 0.34, 24.18, x + 0.47, 24.39)
    rect("GatPoly", x + 0.255, 24.39, x + 0.565, 24.69)
    rect("Cont", x + 0.33, 24.46, x + 0.49, 24.62)
    rect("GatPoly", x + 0.09, 27.61, x + 0.73, 27.82)
    rect("GatPoly", x + 0.255, 27.1, x + 0.565, 27.61)
    rect("Cont", x + 0.33, 27.27, x + 0.49, 27.43)
    rect("Metal1", x + 0.255, 24.41, x + 0.565, 27.48)

    # tap the input
    rect("Metal1", x - 1.2, 25.8, x + 0.565, 26.2)
    vias(x - 1.2, 25.8, x - 0.7, 26.2, "Metal1", "Metal3" if net == "hg" else "Metal2")

    # join drains and sources
    vias(x + 0.5, 21.7, x + 0.82, 22.3, "Metal1", "Metal2")
    vias(x + 0.25, 29.7, x + 0.57, 30.3, "Metal1", "Metal2")
    rect("Metal2", x + 0.25, 21.7, x + 0.82, 36.7 if net == "hg" else 30.3)
    rect("Metal1", x + 0.07, 18.5, x + 0.23, 20)
    rect("Metal1", x - 0.18, 32, x - 0.02, 32.8)
    rect("Metal1", x + 0.84, 32, x + 1.0, 32.8)

# route lowgain and hg
rect("Metal3", 0, 25.8, INVERTERS["hg"] - 0.7, 26.2)
pin("lowgain", "Metal3", 0, 25.8, 1, 26.2)
rect("Metal2", INVERTERS["hg"] + 0.82, 25.8, INVERTERS["lg"] - 0.7, 26.2)
vias(INVERTERS["hg"] + 0.25, 36.2, INVERTERS["hg"] + 0.82, 36.7, "Metal2", "Metal3")
rect("Metal3", INVERTERS["hg"] + 0.25, 36.2, 25.0, 36.7)
vias(24.0, 35.9, 25.0, 37.0, "Metal3", "Metal5")

# feed the PMOS well
rect("Metal1", 3.38, 32.4, INVERTERS["lg"] + 1.0, 32.8)
rect("NWell", 2.8, 27.3, 11.6, 33.3)
device("ntap1", {"w": "1u", "l": "1u"}, 3.3, 30.0)
rect("Metal1", 3.38, 30.03, 4.22, 32.8)
rect("Metal1", 2.0, 30.2, 3.5, 30.8)
vias(2.0, 30.2, 2.6, 30.8, "Metal1", "Metal2")
rect("Metal2", 2.0, 3.9, 2.6, 30.8)

# tie the NMOS row
device("ptap1", {"w": "13.5u", "l": "0.6u"}, 3.0, 18.2)
rect("Metal1", 0, 18.23, 3.5, 18.77)

# place the iref1 clamp
CLAMP1_X = 13.5
device("nmos", {"w": "20u", "l": "0.13u", "ng": "4"}, CLAMP1_X, 20)

# tie its sources
for finger in range(3):
    x = CLAMP1_X + 1.02 * finger
    rect("Metal1", x + 0.07, 18.5, x + 0.23, 20)

# drop its drains to iref1
for finger in range(2):
    x = CLAMP1_X + 1.02 * finger
    vias(x + 0.5, 22.2, x + 0.82, 22.8, "Metal1", "Metal2")
rect("Metal2", CLAMP1_X + 0.5, 22.2, 17.5, 22.8)
vias(17.0, 22.2, 17.5, 22.8, "Metal2", "Metal3")
rect("Metal3", 17.0, 12.8, 17.5, 22.8)
vias(17.0, 12.8, 17.5, 13.3, "Metal2", "Metal3")

# contact its gate
rect("GatPoly", CLAMP1_X + 0.34, 25.18, CLAMP1_X + 2.0, 25.39)
rect("GatPoly", CLAMP1_X + 1.015, 25.39, CLAMP1_X + 1.325, 25.9)
rect("Cont", CLAMP1_X + 1.09, 25.56, CLAMP1_X + 1.25, 25.72)
rect("Metal1", CLAMP1_X + 1.015, 25.51, CLAMP1_X + 1.325, 27.2)

# route lg
vias(CLAMP1_X + 0.92, 26.8, CLAMP1_X + 1.42, 27.2, "Metal1", "Metal2")
rect("Metal2", INVERTERS["lg"] + 0.25, 26.8, 21.05, 27.2)
vias(19.95, 26.7, 21.05, 27.3, "Metal2", "Metal5")

# place the iref2 clamp
CLAMP2_X = 321.0
device("nmos", {"w": "10u", "l": "0.13u", "ng": "2"}, CLAMP2_X, -24)

# run its drain up to iref2
vias(CLAMP2_X + 0.5, -21.8, CLAMP2_X + 0.82, -21.2, "Metal1", "Metal2")
rect("Metal2", CLAMP2_X + 0.5, -21.8, CLAMP2_X + 0.82, 0.3)
vias(CLAMP2_X + 0.5, -0.3, CLAMP2_X + 0.82, 0.3, "Metal2", "Metal3")

# contact its gate to the lg riser
rect("GatPoly", CLAMP2_X + 0.34, -18.82, CLAMP2_X + 0.98, -18.61)
rect("GatPoly", CLAMP2_X + 0.505, -18.61, CLAMP2_X + 0.815, -18.1)
rect("Cont", CLAMP2_X + 0.58, -18.44, CLAMP2_X + 0.74, -18.28)
rect("Metal1", 319.6, -18.6, CLAMP2_X + 0.815, -18.0)
vias(319.6, -18.6, 320.4, -17.94, "Metal1", "Metal5")

# tie its sources
for finger in range(2):
    x = CLAMP2_X + 1.02 * finger
    rect("Metal1", x + 0.07, -25.3, x + 0.23, -24)
device("ptap1", {"w": "14.2u", "l": "0.6u"}, 320.8, -25.6)
vias(334, -25.6, 334.84, -25.0, "Metal1", "Metal2")


# Halves

# place both halves
half, terminals = draw_half()
draw_into(top)
halves = {"p": place(half, 0, C), "n": place(half, 0, -C, mirror=True)}

# label their terminals
base_names = {"inp": "in", "outp": "out"}
for suffix, transform in halves.items():
    for name, (layer, *box) in terminals.items():
        net = "vcc" if name == "vcc" else base_names.get(name, name) + suffix
        pin(net, layer, *at(transform, *box))

write(OUTPUT)

# Abstract
INPUTS = ["inp", "inn", "iref1", "iref2", "lowgain"] + [f"trim{bit}" for bit in range(4)]
write_lef(os.path.splitext(OUTPUT)[0] + ".lef", top, {**dict.fromkeys(INPUTS, "INPUT"), **{"outp": "OUTPUT", "outn": "OUTPUT"}})
