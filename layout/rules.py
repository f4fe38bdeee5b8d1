# Latch-up and wide-line rules

import math
import re
import sys

import klayout.db as db

# Kit numbers, from sg13g2_tech_default.json (LU_b, M1_e*, M1_f*, Mn_e*, Mn_f*, TM2_bR*).
LU_B_UM = 20.0
# (rule, layers, space, width, run). The kit's sense, which this script follows:
# "wider than W" is what survives sizing by -W/2 and back by +W/2 (default mode 2), so a
# line exactly W wide is not wide; "run above R" is projection_limits(R + 0.001 um, nil),
# so a run of exactly R does not count. A space equal to the rule's passes (KLayout
# reports distances below it). The specification's numbers and senses agree with these;
# where they differed the kit's would be used. The kit's TM2.bR is a recommended rule,
# and it leaves IND (27/0) out of the wide TopMetal2 line, as this script does.
METAL1 = [("Metal1", 8, 0)]
METALN = [("Metal2", 10, 0), ("Metal3", 30, 0), ("Metal4", 50, 0), ("Metal5", 67, 0)]
TOPMETAL2 = [("TopMetal2", 134, 0)]
TIERS = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.6, 10.0, 10.0),
    ("Mn.e", METALN, 0.24, 0.39, 1.0),
    ("Mn.f", METALN, 0.6, 10.0, 10.0),
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]
IND = (27, 0)
SEARCH = 2.0  # a wide-line pair is one whose space is below SEARCH times the rule's space
TOLERANCE_UM = 0.005  # bisection step and disk polygon error for LU.b


def log(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


class CannotJudge(Exception):
    pass


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError for missing and unreadable files
        raise CannotJudge(f"can't read {path}: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(top):
        raise CannotJudge(f"{path} has no cell {top}")
    cell = layout.cell(top)
    if cell.bbox().empty():
        raise CannotJudge(f"{top} in {path} is empty")
    log(f"read {path}, top cell {top}, {cell.dbbox()} um, dbu {layout.dbu} um")
    return layout, cell


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius, error):
    """A polygon inscribed in a circle of radius (dbu), within error (dbu) of it where it can."""
    sides = max(16, min(256, math.ceil(math.pi / math.acos(1 - min(1.0, error / radius)))))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def lu_b(layout, cell):
    """The largest distance from any point of nact_fet to the nearest ptap, in um."""
    get = lambda layer, datatype: region(layout, cell, layer, datatype)
    activ, psd, nsd_block, cont = get(1, 0), get(14, 0), get(7, 21), get(6, 0)
    nwell, pwell_block, digisub = get(31, 0), get(46, 21), get(60, 0)
    # The kit's derivation (ihp-sg13g2.drc): CHIP is the top cell's extent.
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))  # as digisub_drw.sized(-1.nm)
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    # Count only a tie that carries a contact: the kit's LU.b also takes an uncontacted ring
    # of Activ under pSD, such as the npn13G2 cell's, which holds nothing.
    ptap = ((activ & psd) & pwell).interacting(cont)
    nact_fet = nactiv & pwell
    log(f"LU.b: {nact_fet.count()} N+ areas outside a well, {ptap.count()} contacted substrate ties")
    if nact_fet.is_empty():
        raise CannotJudge("no N+ Activ outside a well (Activ 1/0 not pSD 14/0 nor nSD:block 7/21, in PWell)")
    if ptap.is_empty():
        raise CannotJudge("no contacted substrate tie (Activ 1/0 and pSD 14/0 in PWell, under Cont 6/0)")
    # The kit flags an N+ shape only when no part of it touches the ties grown by 20 um
    # in 0.5 um octagon steps. Here every point counts, in the Euclidean distance: the
    # ties are grown by a disk (Minkowski sum with an inscribed polygon, so the grown
    # region never exceeds the true one), and the radius that first covers all of N+
    # is found by bisection to TOLERANCE_UM. The figure is that radius, rounded up.
    step = max(1, round(TOLERANCE_UM / layout.dbu))
    covered = lambda radius: (nact_fet - ptap.minkowski_sum(disk(radius, step))).is_empty()
    box = (nact_fet + ptap).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2 * step + 1
    while high - low > step:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high * layout.dbu


def overlap(part, other):
    """Length of part's projection onto the edge other, within other's extent (dbu)."""
    length = other.length()
    along = lambda point: ((point.x - other.p1.x) * other.dx() + (point.y - other.p1.y) * other.dy()) / length
    ends = sorted([along(part.p1), along(part.p2)])
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def wide_space(layout, cell):
    """[(rule, layer, space_um, required_um, where)] for every wide-line pair and rule."""
    um = lambda value: int(round(value / layout.dbu))
    ind = region(layout, cell, *IND)
    pairs = []
    for rule, layers, space, width, run in TIERS:
        for name, layer, datatype in layers:
            metal = region(layout, cell, layer, datatype)
            source = metal - ind if rule == "TM2.bR" else metal
            wide = source.sized(-um(width / 2)).sized(um(width / 2)).edges()
            if wide.is_empty():
                continue
            # The kit checks metal.sep(wide), shielded and Euclidean. A wide line's own
            # edge then shields it from a facing wide line, so two wide lines go
            # unchecked; and a Euclidean pair reaches round the ends of a line between,
            # which shields it only in part. Here the space (or notch) of the whole layer
            # is checked, shielded, in the projection metric (only the facing run is
            # measured, so a line between shields it whole), and a pair counts when the
            # wide part of one of its edges runs along the other for more than the run.
            found = metal.space_check(um(SEARCH * space), False, db.Region.Projection, None, um(run) + 1, None)
            count = 0
            for pair in found.each():
                ends = [(pair.first, pair.second), (pair.second, pair.first)]
                runs = [overlap(part, other) for edge, other in ends for part in (db.Edges([edge]) & wide).each()]
                if max(runs, default=0) >= um(run) + 1:
                    pairs.append((rule, name, pair.distance() * layout.dbu, space, pair.bbox().center().to_dtype(layout.dbu)))
                    count += 1
            log(f"{rule} on {name}: {count} pairs below {SEARCH * space:g} um")
    return pairs


def same_circuit(netlist, top):
    """The sign-off tool's netlist of the cell (from this GDS once it is drawn) must define it."""
    try:
        text = open(netlist, errors="replace").read()
    except OSError as error:
        raise CannotJudge(f"can't read the netlist {netlist}: {error.strerror}") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(top)}(?=\s|$)", text):
        raise CannotJudge(f"the netlist {netlist} defines no .subckt {top}")
    log(f"the netlist {netlist} defines {top}")


def main(argv):
    if len(argv) not in (3, 5) or len(argv) == 5 and argv[3] != "--netlist":
        print("usage: rules.py GDS TOPCELL [--netlist SPICE]", file=sys.stderr)
        return 2
    try:
        if len(argv) == 5:
            same_circuit(argv[4], argv[2])
        layout, cell = load(argv[1], argv[2])
        lu_b_max = lu_b(layout, cell)
        log(f"LU.b: largest N+ to tie distance {lu_b_max:.3f} um (rule: at most {LU_B_UM:g} um)")
        pairs = wide_space(layout, cell)
    except CannotJudge as reason:
        log(f"cannot judge: {reason}")
        return 1
    violations = [p for p in pairs if p[2] < p[3] - 1e-9]
    for rule, name, space, required, where in violations:
        log(f"violation: {rule} on {name} at ({where.x:.3f}, {where.y:.3f}) um, space {space:.3f} um below {required:g} um")
    print(f"lu_b_max_um = {lu_b_max:.3f}")
    print(f"wide_space_pairs = {len(pairs)}")
    print(f"wide_space_violations = {len(violations)}")
    if pairs:
        print(f"wide_space_margin_um = {min(p[2] - p[3] for p in pairs):.3f}")
    else:
        log("no wide-line pair on any layer, so there is no spacing margin to report")
        print("wide_space_margin_um = none")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
