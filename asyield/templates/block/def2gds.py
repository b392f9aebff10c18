# KLayout (klayout -zz -r def2gds.py -rd config=config.json): the routed DEF to one GDS, with the
# cells' own GDS (our library, the kit's tap and fill cells) in place of their LEF abstracts.
# The top cell's pin shapes (datatype of purpose PIN in the kit's LEF/DEF map) are copied to the
# drawing datatype (purpose NET): the kit KLayout deck ignores pin datatypes.
import json

import pya

cfg = json.load(open(config))  # noqa: F821 - `config` is set by klayout -rd


def map_purposes(path):
    """layer name -> {purpose: {(layer, datatype), ...}} from the kit's LEF/DEF map file."""
    out = {}
    for line in open(path):
        f = line.split()
        if len(f) != 4 or f[0] == "NAME" or not f[2].isdigit():
            continue
        for p in f[1].split(","):
            out.setdefault(f[0], {}).setdefault(p, set()).add((int(f[2]), int(f[3])))
    return out


opts = pya.LoadLayoutOptions()
lefdef = opts.lefdef_config
lefdef.map_file = cfg["map"]
lefdef.lef_files = cfg["lefs"]
lefdef.macro_layout_files = cfg["gds"]
lefdef.macro_resolution_mode = 2          # always take the cell from the GDS files, never the LEF
lefdef.read_lef_with_def = False
layout = pya.Layout()
layout.read(cfg["def"], opts)
top = layout.cell(cfg["top"])
if top is None:
    raise SystemExit(f"asy: no top cell {cfg['top']} in {cfg['def']}")

copied = 0
for name, purposes in map_purposes(cfg["map"]).items():
    nets = purposes.get("NET", set())
    for pin in purposes.get("PIN", set()) - nets:
        src = layout.find_layer(*pin)
        if src is None:
            continue
        for net in nets:
            dst = layout.layer(*net)
            for sh in top.shapes(src).each():
                if sh.is_box() or sh.is_polygon() or sh.is_path():
                    top.shapes(dst).insert(sh)
                    copied += 1

for ci in top.called_cells():
    c = layout.cell(ci)
    if c.is_empty() or c.bbox().empty():
        raise SystemExit(f"asy: cell {c.name} has no layout in {cfg['gds']}")
layout.write(cfg["out"])
print(f"asy: wrote {cfg['out']} top {cfg['top']} cells {len(list(top.called_cells()))} pins copied {copied}")
