# Layout drawing helpers

import pya

NUMBERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via above each metal: size, space, enclosure below, enclosure above
VIAS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}

# terminals of the kit's devices in their own coordinates
NPN10 = {"C": ("Metal1", -0.925, 1.02, 17.575, 1.46), "B": ("Metal1", -0.975, -1.26, 17.625, -1.02),
         "E": ("Metal2", -0.925, -0.785, 17.575, 0.77)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYER = {name: layout.layer(*pair) for name, pair in NUMBERS.items()}

# cell that the helpers draw into, the kit's cells made so far, and each cell's labelled ports
target = {"cell": None}
variants = {}
ports = {}


def cell(name):
    """Make a cell and draw into it from here on."""
    made = layout.create_cell(name)
    target["cell"] = made
    return made


def draw_into(made):
    target["cell"] = made


def rect(layer, x0, y0, x1, y1):
    target["cell"].shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def device(name, params, x, y, rotation=0, mirror=False):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    transform = pya.DCplxTrans(1, rotation, mirror, x, y)
    target["cell"].insert(pya.DCellInstArray(variants[key].cell_index(), transform))
    return transform


def place(made, x, y, rotation=0, mirror=False):
    """Place a cell of this layout, mirrored about the x axis before the rotation when asked."""
    transform = pya.DCplxTrans(1, rotation, mirror, x, y)
    target["cell"].insert(pya.DCellInstArray(made.cell_index(), transform))
    return transform


def at(transform, x0, y0, x1, y1):
    box = pya.DBox(x0, y0, x1, y1).transformed(transform)
    return box.left, box.bottom, box.right, box.top


def terminal(transform, table, name):
    layer, *box = table[name]
    return at(transform, *box)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def vias(x0, y0, x1, y1, bottom, upper):
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    levels = METALS[METALS.index(bottom):METALS.index(upper) + 1]
    for metal in levels:
        rect(metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        via, size, space, below, above = VIAS[metal]
        margin = max(below, above)
        count_x = max(1, int((x1 - x0 - 2 * margin + space + 1e-6) // (size + space)))
        count_y = max(1, int((y1 - y0 - 2 * margin + space + 1e-6) // (size + space)))
        start_x = snap(((x0 + x1) - count_x * size - (count_x - 1) * space) / 2)
        start_y = snap(((y0 + y1) - count_y * size - (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                vx = start_x + i * (size + space)
                vy = start_y + j * (size + space)
                rect(via, vx, vy, vx + size, vy + size)


def pin(name, layer, x0, y0, x1, y1):
    rect(layer, x0, y0, x1, y1)
    box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    index = layout.layer(NUMBERS[layer][0], 2)
    target["cell"].shapes(index).insert(box)
    target["cell"].shapes(index).insert(pya.DText(name, (x0 + x1) / 2, (y0 + y1) / 2))
    ports.setdefault(target["cell"].name, []).append((name, layer, box))


def resistor(w, l, x, y, rotation=0):
    """An rppd with its two contact strips, bottom and top in its own frame."""
    transform = device("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y, rotation)
    return transform, at(transform, 0.02, -0.43, w - 0.02, -0.13), at(transform, 0.02, l + 0.13, w - 0.02, l + 0.43)


def capacitor(side, x, y):
    """A cap_cmim whose MIM sits at x, y.

    The PCell insets its top plate by an amount that depends on the side (0.03 um at 51.6 um,
    0.5 um at 57.7 um), so reach the top plate inside its drawn edge."""
    device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


def resistor_bank(bank, x, y, line_y, group_x):
    """A replica array's base resistors as straight rppd segments in series, 1.6 um apart from x.

    Each group's count is odd, so that its end joins its group line below on Metal4. Returns the
    top end of each group's first segment, where its switch or feed joins."""
    ends_top = {}
    segment = 0
    for group, count, length in bank:
        ends = []
        for _ in range(count):
            _, bottom, upper = resistor(0.5, length, x + 1.6 * segment, y)
            ends.append((bottom, upper))
            segment += 1
        for index in range(count - 1):
            joint = 1 if index % 2 else 0
            left, right = ends[index][joint], ends[index + 1][joint]
            rect("Metal1", left[0], left[1], right[2], left[3])
        bottom = ends[-1][0]
        rect("Metal1", bottom[0] + 0.05, line_y[group] - 0.2, bottom[2] - 0.05, bottom[3])
        vias(bottom[0] - 0.02, line_y[group] - 0.2, bottom[2] + 0.02, line_y[group] + 0.2, "Metal1", "Metal4")
        rect("Metal4", bottom[0] - 0.02, line_y[group] - 0.2, group_x[group], line_y[group] + 0.2)
        ends_top[group] = ends[0][1]
    return ends_top


def trim_switch(x, y, bit, trim_metal, end, line, group_x):
    """One trim bit's PMOS pass device at y and NMOS clamp 12 um below, as the replica arrays use.

    The gates join in one Metal1 column and take the trim line from the left edge on trim_metal,
    the PMOS drain runs to end, the top of its resistor, and the NMOS drain down to its group's
    line at height line, which runs on Metal4 to group_x."""
    low = y - 12
    device("pmos", {"w": "4u", "l": "0.13u"}, x, y)
    device("nmos", {"w": "1u", "l": "0.13u"}, x, low)

    # contact the gates
    rect("GatPoly", x + 0.34, y - 0.39, x + 0.47, y - 0.18)
    rect("GatPoly", x + 0.255, y - 0.9, x + 0.555, y - 0.39)
    rect("Cont", x + 0.325, y - 0.73, x + 0.485, y - 0.57)
    rect("GatPoly", x + 0.34, low + 1.18, x + 0.47, low + 1.39)
    rect("GatPoly", x + 0.255, low + 1.39, x + 0.555, low + 1.69)
    rect("Cont", x + 0.325, low + 1.46, x + 0.485, low + 1.62)
    rect("Metal1", x + 0.255, low + 1.41, x + 0.555, y - 0.41)
    trim = low + 3 + 1.5 * bit
    vias(x + 0.155, trim - 0.2, x + 0.655, trim + 0.2, "Metal1", trim_metal)
    rect(trim_metal, 0, trim - 0.2, x + 0.655, trim + 0.2)
    pin(f"trim{bit}", trim_metal, 0, trim - 0.2, 1, trim + 0.2)

    # wire the PMOS, source to the iref1 line and drain to its resistor
    rect("Metal1", x + 0.07, y + 4, x + 0.23, y + 5.7)
    vias(x - 0.1, y + 5.2, x + 0.4, y + 5.7, "Metal1", "Metal2")
    drain = y + 6.5 + 0.8 * bit
    rect("Metal1", x + 0.58, y + 4, x + 0.74, drain + 0.2)
    vias(x + 0.41, drain - 0.2, x + 0.91, drain + 0.2, "Metal1", "Metal2")
    rect("Metal1", end[0], end[1], end[2], drain + 0.2)
    vias(end[0] - 0.02, drain - 0.2, end[2] + 0.02, drain + 0.2, "Metal1", "Metal2")
    rect("Metal2", x + 0.41, drain - 0.2, end[2] + 0.02, drain + 0.2)

    # wire the NMOS, source to the tie and drain down to its group's line
    rect("Metal1", x + 0.07, low - 2, x + 0.23, low)
    vias(x + 0.5, low + 0.3, x + 0.82, low + 0.9, "Metal1", "Metal2")
    rect("Metal2", x + 0.5, line - 0.2, x + 0.82, low + 0.9)
    vias(x + 0.46, line - 0.2, x + 0.86, line + 0.2, "Metal2", "Metal4")
    rect("Metal4", x + 0.46, line - 0.2, group_x, line + 0.2)


def grow(box, margin):
    x0, y0, x1, y1 = box
    return x0 - margin, y0 - margin, x1 + margin, y1 + margin


def write(path):
    import os
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def write_lef(path, made, directions):
    """Write the LEF abstract of made: its size, each labelled port as a pin on its own metal, and
    every metal layer obstructed over the rest of the block.

    The obstructions cover the whole block outside the pins, so that no route crosses the RF core.
    directions gives INPUT or OUTPUT by pin name; the rest are INOUT."""
    import os
    box = made.dbbox()
    names = []
    for name, _, _ in ports[made.name]:
        if name not in names:
            names.append(name)
    uses = {"vcc": "POWER", "gnd": "GROUND"}
    rect_line = lambda b: f"        RECT {number(b.left)} {number(b.bottom)} {number(b.right)} {number(b.top)} ;"
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {made.name}", "  CLASS BLOCK ;", f"  FOREIGN {made.name} ;",
             f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;", "  SYMMETRY X Y ;"]

    # pins, each on its labelled shapes
    for name in names:
        lines += [f"  PIN {name}", f"    DIRECTION {directions.get(name, 'INOUT')} ;",
                  f"    USE {uses.get(name, 'SIGNAL')} ;", "    PORT"]
        for metal in METALS:
            shapes = [b for n, layer, b in ports[made.name] if n == name and layer == metal]
            if shapes:
                lines.append(f"      LAYER {metal} ;")
                lines += [rect_line(b) for b in shapes]
        lines += ["    END", f"  END {name}"]

    # obstructions over the block outside the pins, on every metal
    lines.append("  OBS")
    dbu = layout.dbu
    for metal in METALS:
        free = pya.Region(box.to_itype(dbu))
        for _, layer, b in ports[made.name]:
            if layer == metal:
                free -= pya.Region(b.to_itype(dbu))
        lines.append(f"    LAYER {metal} ;")
        for polygon in free.merged().each():
            for part in polygon.decompose_trapezoids():
                lines.append(rect_line(part.bbox().to_dtype(dbu)))
    lines += ["  END", f"END {made.name}", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as lef:
        lef.write("\n".join(lines))
