"""rules: the project's own measure of two kinds of kit rule on a GDS, apart from the kit's deck.

    $PYTHON_EXE layout/rules.py build/gds/col.gds [TOPCELL]

Rules (SG13G2 layout rules, as the kit's KLayout rule deck states and values them; the values are read
from the deck's rule table at run time):
  LU.b  (7.2, latch-up): every point of N+ Activ outside NWell lies within LU_b (20 um) of a substrate
        tie (P+ Activ outside NWell, not under GatPoly, with a Cont on it). Measured as the N+ area
        left over when the ties are grown by a 64-sided polygon inscribed in a circle of radius LU_b,
        so a point at most 0.12% short of the limit may be flagged, never one beyond it passed.
  wide-metal spacing: the space between a line and a shape wider than W, where their parallel run is
        longer than R, is at least S:
        M1.e, M1.f (5.16: Metal1), Mn.e, Mn.f (5.17: Metal2..Metal5), TM2.bR (5.25: TopMetal2; the
        deck leaves inductor regions out, and so does this script: nothing here is an inductor).
Exit status 0 when every rule holds; 1 with one line a violation (rule, layer, place in um) when one
fails; 2 when the GDS, the kit's table or the klayout module can't be read.
"""
import json
import math
import os
import sys



def error(msg):
    print(f"rules.py: error: {msg}", file=sys.stderr)
    sys.exit(2)


try:
    import klayout.db as kdb
except ImportError:
    error("the klayout Python module is missing (run this with $PYTHON_EXE)")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
RULES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                     "sg13g2_tech_default.json")


def kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        error(f"PDK_ROOT is not set, so the kit's rule table can't be read")
    path = os.path.join(root, RULES)
    try:
        with open(path) as fh:
            table = json.load(fh)
    except (OSError, ValueError) as err:
        error(f"can't read the kit's rule table {path}: {err}")
    # the table nests its rules one level down (a section of values)
    flat = {}
    stack = [table]
    while stack:
        node = stack.pop()
        for key, val in node.items():
            if isinstance(val, dict):
                stack.append(val)
            else:
                flat[key] = val
    need = ["LU_b", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr", "Mn_e", "Mn_e_w",
            "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"]
    missing = [k for k in need if k not in flat]
    if missing:
        error(f"the kit's rule table lacks {', '.join(missing)}")
    return {k: float(flat[k]) for k in need}


def wide_rules(v):
    """(rule, layer, space S, width W, run R) for every wide-metal spacing rule."""
    out = [("M1.e", "Metal1", v["M1_e"], v["M1_e_w"], v["M1_e_cr"]),
           ("M1.f", "Metal1", v["M1_f"], v["M1_f_w"], v["M1_f_cr"])]
    for n in range(2, 6):
        out.append((f"M{n}.e", f"Metal{n}", v["Mn_e"], v["Mn_e_w"], v["Mn_e_cr"]))
        out.append((f"M{n}.f", f"Metal{n}", v["Mn_f"], v["Mn_f_w"], v["Mn_f_cr"]))
    out.append(("TM2.bR", "TopMetal2", v["TM2_bR"], v["TM2_bR_w"], v["TM2_bR_cr"]))
    return out


def where(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check(gds, topname=None):
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except RuntimeError as err:
        error(f"can't read {gds}: {err}")
    tops = [c for c in ly.top_cells()]
    if topname:
        top = ly.cell(topname)
        if top is None:
            error(f"{gds} has no cell {topname}")
    elif len(tops) == 1:
        top = tops[0]
    else:
        error(f"{gds} has {len(tops)} top cells; name one")
    dbu = ly.dbu

    def region(name):
        idx = ly.find_layer(*LAYERS[name])
        if idx is None:
            return kdb.Region()
        reg = kdb.Region(top.begin_shapes_rec(idx))
        reg.merge()
        return reg

    v = kit_rules()
    bad = []

    # LU.b: N+ Activ outside NWell against substrate ties grown by the limit
    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell - region("GatPoly")).interacting(region("Cont"))
    r = v["LU_b"] / dbu
    circle = kdb.Polygon([kdb.Point(round(r * math.cos(2 * math.pi * i / 64)),
                                    round(r * math.sin(2 * math.pi * i / 64))) for i in range(64)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else kdb.Region()
    reach.merge()
    far = nplus - reach
    for poly in far.each():
        bad.append(f"LU.b: N+ Activ farther than {v['LU_b']:g} um from a substrate tie at "
                   f"{where(poly.bbox(), dbu)}")

    # wide-metal spacing
    for rule, layer, space, width, run in wide_rules(v):
        metal = region(layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)      # what remains of shapes wider than W
        wide = metal & wide
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), False, kdb.Metrics.Euclidian,
                                       None, round(run / dbu) + 1, None)
        for ep in pairs.each():
            bad.append(f"{rule}: {layer} space under {space:g} um beside a line wider than "
                       f"{width:g} um (parallel run over {run:g} um) at {where(ep.bbox(), dbu)}")
    return bad


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: rules.py GDS [TOPCELL]")
    gds = argv[1]
    if not os.path.isfile(gds):
        error(f"{gds} does not exist (make layout)")
    bad = check(gds, argv[2] if len(argv) == 3 else None)
    for line in bad:
        print(line)
    if bad:
        print(f"rules.py: {gds}: {len(bad)} violations")
        return 1
    print(f"rules.py: {gds}: LU.b and the wide-metal spacing rules (M1.e, M1.f, M2-M5 .e/.f, "
          f"TM2.bR) hold")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
