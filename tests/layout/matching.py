# sense_core matching check

import sys
import pya

TOLERANCE_UM = 0.005


def channel(layout, cell, trans):
    """Gate over active of one unit, in the top cell's um, and its contact counts."""
    def region(name):
        flat = pya.Region()
        index = layout.find_layer(*name)
        if index is None:
            return flat
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_box() or shapes.shape().is_polygon() or shapes.shape().is_path():
                flat.insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
        return flat
    active, poly, cont = region((1, 0)), region((5, 0)), region((6, 0))
    gate = (active & poly).merged()
    if gate.is_empty():
        return None
    box = gate.bbox().to_dtype(layout.dbu).transformed(trans)
    return {
        "centre": box.center(),
        "size": (round(box.width(), 3), round(box.height(), 3)),
        "contacts_in_active": (cont & active).count(),
        "contacts": cont.count(),
        "contact_area": round((cont & active).area() * layout.dbu ** 2, 4),
    }


def units(layout):
    """Every unit_ROLE_I_J instance of the top cell, with its orientation and channel."""
    top = layout.cell("sense_core")
    found = []
    for inst in top.each_inst():
        name = inst.cell.name
        if not name.startswith("unit_"):
            continue
        role = name.split("_")[1]
        trans = inst.dcplx_trans
        inner = [sub.dcplx_trans for sub in inst.cell.each_inst()]
        if len(inner) != 1:
            found.append({"name": name, "role": role, "error": "holds %d devices, not one" % len(inner)})
            continue
        whole = trans * inner[0]
        info = channel(layout, inst.cell, trans)
        if info is None:
            found.append({"name": name, "role": role, "error": "has no gate over active"})
            continue
        info.update(name=name, role=role, orientation=(whole.angle, whole.is_mirror()))
        found.append(info)
    return found


def problems(layout):
    """Everything that breaks the common centroid or makes one unit differ from another."""
    found = units(layout)
    faults = [u["name"] + " " + u["error"] for u in found if "error" in u]
    good = [u for u in found if "error" not in u]
    passes = [u for u in good if u["role"] == "pass"]
    replicas = [u for u in good if u["role"] == "replica"]
    dummies = [u for u in good if u["role"] == "dummy"]
    if len(passes) != 8:
        faults.append("%d pass units, not 8" % len(passes))
    if len(replicas) != 1:
        faults.append("%d replicas, not 1" % len(replicas))
    if len(dummies) != 16:
        faults.append("%d dummies, not 16" % len(dummies))
    if passes and len(replicas) == 1:
        cx = sum(u["centre"].x for u in passes) / len(passes)
        cy = sum(u["centre"].y for u in passes) / len(passes)
        r = replicas[0]["centre"]
        if abs(r.x - cx) > TOLERANCE_UM or abs(r.y - cy) > TOLERANCE_UM:
            faults.append("replica centre (%.3f, %.3f) is off the pass centroid (%.3f, %.3f)" % (r.x, r.y, cx, cy))
    for key in ("orientation", "size", "contacts_in_active", "contacts", "contact_area"):
        values = sorted({str(u[key]) for u in good})
        if len(values) > 1:
            faults.append("units differ in %s: %s" % (key, ", ".join(values)))
    return faults


def report(case, layout):
    faults = problems(layout)
    if faults:
        print("case %s: bad: %s" % (case, "; ".join(faults)))
    else:
        print("case %s: ok" % case)


# the drawn core, then an index slip that puts the replica at (0, 0) and a lost pass unit
def main(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print("case drawn: bad: cannot read %r (%s)" % (path, error))
        return
    top = layout.cell("sense_core")
    if top is None:
        print("case drawn: bad: %s has no cell sense_core" % path)
        return
    report("drawn", layout)

    by_name = {inst.cell.name: inst for inst in top.each_inst()}
    replica = next((i for n, i in by_name.items() if n.startswith("unit_replica")), None)
    corner = by_name.get("unit_dummy_0_0")
    if replica is None or corner is None:
        print("case off_centre: bad: the drawn core has no replica or no corner dummy to swap")
        return
    moved = replica.dcplx_trans
    replica.dcplx_trans = corner.dcplx_trans
    corner.dcplx_trans = moved
    report("off_centre", layout)
    corner.dcplx_trans, replica.dcplx_trans = replica.dcplx_trans, moved

    lost = next((i for n, i in by_name.items() if n.startswith("unit_pass")), None)
    if lost is None:
        print("case missing_unit: bad: the drawn core has no pass unit to remove")
        return
    lost.delete()
    report("missing_unit", layout)


main(globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else ""))
