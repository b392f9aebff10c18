# asyield's own sky130A rule checks (KLayout DRC): kit rules that neither Magic's full DRC nor the
# kit deck (libs.tech/klayout/drc/sky130A_mr.drc) checks on drawn shapes. Each category is named
# by its kit rule id (skywater-pdk docs/rules/periphery-rules.rst); the second output of a rule
# (overlap, touch, partial cover: spacing or enclosure below zero) goes to the same category.
#
# No numbers here: asyield/drc.py passes every value from tech/sky130A/rules.toml and every layer
# from tech/sky130A/layers.toml:
#   klayout -b -r asyield_rules.drc -rd input=X.gds -rd report=X.lyrdb -rd top_cell=TOP
#           -rd r_licon_15=0.1 ... (r_<rule id, dots as _>) -rd l_poly_drawing=66/20 ... (l_<layer>)

def rd(name)
  v = eval("$#{name}")
  raise "asyield_rules.drc: missing -rd #{name}=... (asyield/drc.py passes it)" if v.nil? || v.to_s.empty?
  v.to_s
end

def rule(id)
  rd("r_" + id.tr(".", "_")).to_f
end

def layer(name)
  input(rd("l_" + name.tr(".", "_")))
end

source(rd("input"), rd("top_cell"))
report("asyield own rules (tech/sky130A/asyield_rules.drc)", rd("report"))
deep
threads(($thr || "1").to_i)

poly  = layer("poly.drawing")
diff  = layer("diff.drawing")
tap   = layer("tap.drawing")
licon = layer("licon1.drawing")
npc   = layer("npc.drawing")
nwell = layer("nwell.drawing")
nsdm  = layer("nsdm.drawing")
psdm  = layer("psdm.drawing")
lvtn  = layer("lvtn.drawing")
hvtp  = layer("hvtp.drawing")

gate = diff.and(poly)
poly_licon = licon.interacting(poly).not_interacting(diff.or(tap))

# licon.15: npc enclosure of a poly licon (a poly licon not inside npc at all fails it too).
v = rule("licon.15")
npc.enclosing(poly_licon, v, euclidian).output("licon.15", "licon.15 : min. npc enclosure of poly licon : #{v}um")
poly_licon.not_inside(npc).output("licon.15", "licon.15 : min. npc enclosure of poly licon : #{v}um")

# npc.4: npc to gate spacing, no overlap.
v = rule("npc.4")
npc.separation(gate, v, euclidian).output("npc.4", "npc.4 : min. npc spacing to gate : #{v}um")
npc.and(gate).output("npc.4", "npc.4 : min. npc spacing to gate : #{v}um")

# lvtn.4b: lvtn enclosure of an lvt gate (a gate partly under lvtn fails it too).
# lvtn.3a: lvtn to a gate it does not cover.
lvt_gate = gate.overlapping(lvtn)
svt_gate = gate.not_overlapping(lvtn)
v = rule("lvtn.4b")
lvtn.enclosing(lvt_gate, v, euclidian).output("lvtn.4b", "lvtn.4b : min. lvtn enclosure of gate : #{v}um")
lvt_gate.not(lvtn).output("lvtn.4b", "lvtn.4b : min. lvtn enclosure of gate : #{v}um")
v = rule("lvtn.3a")
lvtn.separation(svt_gate, v, euclidian).output("lvtn.3a", "lvtn.3a : min. lvtn spacing to gate : #{v}um")
svt_gate.interacting(lvtn).output("lvtn.3a", "lvtn.3a : min. lvtn spacing to gate : #{v}um")

# lvtn.9: lvtn to hvtp spacing, no overlap (also to a neighbour's hvtp).
v = rule("lvtn.9")
lvtn.separation(hvtp, v, euclidian).output("lvtn.9", "lvtn.9 : min. lvtn spacing to hvtp : #{v}um")
lvtn.interacting(hvtp).output("lvtn.9", "lvtn.9 : min. lvtn spacing to hvtp : #{v}um")

# hvtp.4: hvtp to a pfet gate it does not cover (pfet gate: gate in nwell).
pgate = gate.and(nwell)
v = rule("hvtp.4")
hvtp.separation(pgate.not_overlapping(hvtp), v, euclidian).output("hvtp.4", "hvtp.4 : min. hvtp spacing to pfet : #{v}um")
pgate.not_overlapping(hvtp).interacting(hvtp).output("hvtp.4", "hvtp.4 : min. hvtp spacing to pfet : #{v}um")
pgate.overlapping(hvtp).not(hvtp).output("hvtp.4", "hvtp.4 : min. hvtp spacing to pfet : #{v}um")

# lvtn.13: lvtn area (merged across cells); neither Magic nor the kit deck checks drawn lvtn area.
v = rule("lvtn.13")
lvtn.with_area(nil, v).output("lvtn.13", "lvtn.13 : min. lvtn area : #{v}um2")

# hvtp.5: hvtp area (merged across cells).
v = rule("hvtp.5")
hvtp.with_area(nil, v).output("hvtp.5", "hvtp.5 : min. hvtp area : #{v}um2")

# nsd.5a / psd.5a: implant enclosure of diffusion (markers at a butted tap edge are not errors).
v = rule("nsd.5a")
ndiff = diff.overlapping(nsdm)
nsdm.enclosing(ndiff, v, euclidian).polygons.not_interacting(tap).output("nsd.5a", "nsd.5a : min. nsdm enclosure of diff : #{v}um")
ndiff.not(nsdm).output("nsd.5a", "nsd.5a : min. nsdm enclosure of diff : #{v}um")
v = rule("psd.5a")
pdiff = diff.overlapping(psdm)
psdm.enclosing(pdiff, v, euclidian).polygons.not_interacting(tap).output("psd.5a", "psd.5a : min. psdm enclosure of diff : #{v}um")
pdiff.not(psdm).output("psd.5a", "psd.5a : min. psdm enclosure of diff : #{v}um")
