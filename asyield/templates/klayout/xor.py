# KLayout XOR of one cell against every cell of a library (run by asyield/xor.py):
#   klayout -b -r xor.py -rd config=config.json
# config.json: {"ours": gds, "top": cell, "library": gds, "layers": {"diff": [65, 20], ...},
#               "report": json path}
# Every library cell is compared on the given layers (flattened, merged): at the same origin, and
# with both cells moved to their bounding box origin in each orientation of ours (R0, MX, MY, R180).
# A cell counts as equal when every layer XORs to empty. Bounding boxes are compared first; the XOR
# runs only where they agree.
import json
import time

import pya

cfg = json.load(open(config))  # noqa: F821 (set by -rd)
t0 = time.time()
layers = cfg["layers"]


def regions(layout, cell):
    out = {}
    for name, (ly, dt) in layers.items():
        idx = layout.find_layer(ly, dt)
        r = pya.Region() if idx is None else pya.Region(cell.begin_shapes_rec(idx))
        out[name] = r.merged()
    return out


def bbox(regs):
    b = pya.Box()
    for r in regs.values():
        b += r.bbox()
    return b


ours_ly = pya.Layout()
ours_ly.read(cfg["ours"])
ours_cell = ours_ly.cell(cfg["top"])
if ours_cell is None:
    raise SystemExit(f"xor.py: no cell {cfg['top']} in {cfg['ours']}")
lib = pya.Layout()
lib.read(cfg["library"])
if abs(lib.dbu - ours_ly.dbu) > 1e-12:
    raise SystemExit(f"xor.py: database units differ ({ours_ly.dbu} vs {lib.dbu})")

ours = regions(ours_ly, ours_cell)
ob = bbox(ours)
# Our cell in each orientation, moved to its bounding box origin (R0, MX, MY, R180).
variants = {"same origin": ours}
for name, t in (("R0", pya.Trans(0, False, 0, 0)), ("MX", pya.Trans(0, True, 0, 0)),
                ("MY", pya.Trans(2, True, 0, 0)), ("R180", pya.Trans(2, False, 0, 0))):
    moved = {k: r.transformed(t) for k, r in ours.items()}
    b = bbox(moved)
    shift = pya.Trans(-b.left, -b.bottom)
    variants[f"bbox origin {name}"] = {k: r.transformed(shift) for k, r in moved.items()}
vboxes = {k: bbox(v) for k, v in variants.items()}

ours_area = sum(r.area() for r in ours.values()) * ours_ly.dbu ** 2
cells, equal, same_box, xors = [], [], [], 0
closest = None    # [cell, variant, XOR area / our drawn area] of the nearest library cell
for cell in lib.each_cell():
    cells.append(cell.name)
    theirs = regions(lib, cell)
    tb = bbox(theirs)
    if tb.empty():
        continue
    for vname, regs in variants.items():
        if vname == "same origin":
            other, vb = theirs, vboxes[vname]
        else:
            shift = pya.Trans(-tb.left, -tb.bottom)
            other = {k: r.transformed(shift) for k, r in theirs.items()}
            vb = vboxes[vname]
        ob2 = tb if vname == "same origin" else tb.moved(-tb.left, -tb.bottom)
        if ob2 != vb:
            continue
        same_box.append([cell.name, vname])
        xors += 1
        diff = {k: (regs[k] ^ other[k]).area() * lib.dbu * lib.dbu for k in layers}
        if all(a == 0 for a in diff.values()):
            equal.append([cell.name, vname])
        frac = sum(diff.values()) / ours_area if ours_area else 0.0
        if closest is None or frac < closest[2]:
            closest = [cell.name, vname, round(frac, 6)]
        same_box[-1].append({k: round(a, 6) for k, a in diff.items()})

json.dump({"cells": cells, "equal": equal, "same_bbox": same_box, "xor_runs": xors, "closest": closest,
           "ours_bbox_um": [ob.left * ours_ly.dbu, ob.bottom * ours_ly.dbu, ob.right * ours_ly.dbu, ob.top * ours_ly.dbu],
           "seconds": round(time.time() - t0, 3)}, open(cfg["report"], "w"), indent=1)
print(f"xor.py: {len(cells)} cells, {xors} XOR runs, {len(equal)} equal, {time.time() - t0:.2f} s")
