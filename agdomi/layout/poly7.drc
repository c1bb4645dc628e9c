# poly.7: diffusion past a gate, 0.25 um, in the form of sky130A's sky130A.lydrc.
# That deck keeps the rule among its front-end rules, off by default, and sky130A_mr.drc,
# the deck that signoff runs, has no poly.7.
#   klayout -b -r poly7.drc -rd input=X.gds -rd report=X.lyrdb -rd gates=X.txt
source($input)
report("poly.7", $report)

diff = input(65, 20)
poly = input(66, 20)
gate = diff & poly

File.write($gates, "gates #{gate.count}\n")
diff.enclosing(gate, 0.25, projection).polygons.without_area(0).output("poly.7", "poly.7 : min. source/drain length : 0.25um")
