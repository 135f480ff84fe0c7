# ----------------------------------------------------------------------------
# stage.toml  configuration of the results-table cases
# ----------------------------------------------------------------------------

include = "tests/cases/tables/stage.limits.toml"

[library]
cells     = ["dac6", "rgc_sink"]
schematic = "spice/{cell}.spice"

[[cell]]
name   = "rgc_sink"
layout = "build/gds/rgc_sink.gds"

[[bench]]
name = "codes"
deck = "benches/codes.sp"

[[bench]]
name = "rout"
deck = "benches/rout.sp"

[[bench]]
name    = "dac_alone"
command = "true"
cell    = "dac6"

[[spec]]
name    = "stretch"
about   = "output impedance at typical"
figure  = "rout.rout_mohm"
min     = 100
unit    = "MOhm"
stretch = true
corners = ["tt"]
reason  = "case"

[[spec]]
name   = "dac_step"
about  = "a step of the DAC alone"
figure = "dac_alone.step_ua"
max    = 3
unit   = "uA"
