# kit_xor.py -- is any wuscl cell a kit cell in disguise?  (KLayout, batch)
#
#   klayout -b -r bin/kit_xor.py -rd kit=KIT.gds -rd lyp=KIT.lyp \
#       -rd layers=diff.drawing,poly.drawing,... -rd cells=NAME=FILE.gds,... \
#       -rd control=KITCELL -rd grid=0.005 -rd out=RESULT.tsv
#
# Each wuscl cell is compared with every cell of the kit's library GDS on the
# named layers, both at their own origin: a cell whose bounding box on any
# layer differs is different; otherwise the layers are XORed and the cells are
# equal only if every XOR is empty.  Controls, so the check can fail:
#   control_self  the control kit cell against a fresh copy of itself: equal
#   control_scan  the control kit cell scanned like a wuscl cell: finds itself
#   control_shift the control kit cell with one inner shape moved one grid
#                 step (same bounding boxes, so only the XOR can tell): different
# Layer numbers come from the kit's layer properties file, by layer name.
import re
import sys

import pya


def layer_map(lyp_path, names):
    """name -> (layer, datatype) from the kit's .lyp (<name>diff.drawing - 65/20</name>)."""
    text = open(lyp_path).read()
    found = {}
    for m in re.finditer(r"<name>\s*([^<\s]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found.setdefault(m.group(1), (int(m.group(2)), int(m.group(3))))
    missing = [n for n in names if n not in found]
    if missing:
        raise RuntimeError("layers not in %s: %s" % (lyp_path, ", ".join(missing)))
    return [(n, found[n]) for n in names]


def regions(layout, cell, layers, dbu):
    """{name: merged Region in units of dbu} for one cell, hierarchy flattened."""
    scale = layout.dbu / dbu
    out = {}
    for name, (l, d) in layers:
        idx = layout.find_layer(l, d)
        r = pya.Region() if idx is None else pya.Region(cell.begin_shapes_rec(idx))
        if abs(scale - 1.0) > 1e-12:
            r = r.transformed(pya.ICplxTrans(scale))
        out[name] = r.merged()
    return out


def bboxes(regs):
    return {n: r.bbox() for n, r in regs.items()}


def same(a, b):
    """(bbox_same, equal) for two {layer: Region} sets."""
    if bboxes(a) != bboxes(b):
        return (False, False)
    for n in a:
        if not (a[n] ^ b[n]).is_empty():
            return (True, False)
    return (True, True)


def scan(regs, kit):
    """Compare with every kit cell: (compared, bbox_same, [equal names])."""
    nbox = 0
    equal = []
    for name, kregs in kit:
        b, e = same(regs, kregs)
        nbox += b
        if e:
            equal.append(name)
    return (len(kit), nbox, equal)


def shifted(regs, step):
    """A copy with one shape, strictly inside its layer's bbox, moved by one grid step."""
    for n, r in regs.items():
        box = r.bbox()
        for p in r.each():
            pb = p.bbox()
            if pb.left - step >= box.left and pb.right < box.right and pb.bottom > box.bottom and pb.top < box.top:
                moved = {k: v.dup() for k, v in regs.items()}
                rest = pya.Region()
                for q in r.each():
                    if q != p:
                        rest.insert(q)
                rest.insert(p.moved(-step, 0))
                moved[n] = rest.merged()
                return moved, n
    raise RuntimeError("no inner shape to move in the control cell")


def main():
    names = [n for n in layers_arg.split(",") if n]
    lays = layer_map(lyp, names)
    kit_ly = pya.Layout()
    kit_ly.read(kit)
    dbu = kit_ly.dbu
    kit_cells = [(c.name, regions(kit_ly, c, lays, dbu)) for c in kit_ly.each_cell()]
    kit_by_name = dict(kit_cells)
    if control not in kit_by_name:
        raise RuntimeError("control cell %s not in %s" % (control, kit))
    step = int(round(float(grid) / dbu))

    rows = []
    for spec in [c for c in cells_arg.split(",") if c]:
        cname, path = spec.split("=", 1)
        ly = pya.Layout()
        ly.read(path)
        cell = ly.cell(cname)
        if cell is None:
            raise RuntimeError("cell %s not in %s" % (cname, path))
        regs = regions(ly, cell, lays, dbu)
        empty = [n for n, r in regs.items() if r.is_empty()]
        if empty:
            raise RuntimeError("cell %s has nothing on %s" % (cname, ", ".join(empty)))
        n, nbox, equal = scan(regs, kit_cells)
        rows.append(("cell", cname, n, nbox, len(equal), " ".join(equal)))

    # controls
    fresh = regions(kit_ly, kit_ly.cell(control), lays, dbu)
    b, e = same(fresh, kit_by_name[control])
    rows.append(("control_self", control, 1, int(b), int(e), control if e else ""))
    n, nbox, equal = scan(fresh, kit_cells)
    rows.append(("control_scan", control, n, nbox, len(equal), " ".join(equal)))
    moved, lname = shifted(fresh, step)
    b, e = same(moved, kit_by_name[control])
    rows.append(("control_shift", control + ":" + lname, 1, int(b), int(e), control if e else ""))

    with open(out, "w") as f:
        f.write("kind\tcell\tcompared\tbbox_same\tequal\tequal_to\n")
        for r in rows:
            f.write("\t".join(str(x) for x in r) + "\n")


try:
    layers_arg = layers
    cells_arg = cells
    main()
except Exception as exc:  # a batch run must say why it stopped and exit non-zero
    sys.stderr.write("kit_xor: %s\n" % exc)
    sys.exit(1)
