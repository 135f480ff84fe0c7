# ----------------------------------------------------------------------------
# single.toml  one device of each kind through DRC and LVS
# ----------------------------------------------------------------------------

kind = "analog"
kit = "sky130"

[library]
cells = ["single_nfet", "single_pfet", "single_res_high_po", "single_res_m1", "single_mim"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/single/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
