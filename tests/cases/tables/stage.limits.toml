# ----------------------------------------------------------------------------
# stage.limits.toml  locked rows of the results-table cases
# ----------------------------------------------------------------------------

kind = "models"
kit = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "current"
about  = "full-scale current"
figure = "codes.ifs_ma"
min    = 1.1
max    = 1.2
unit   = "mA"

[[spec]]
name   = "impedance"
about  = "output impedance, VDDH 3.0 V"
figure = "rout.rout_mohm"
min    = 10
unit   = "MOhm"
at     = {vdd = 3.0, temp = [-20, 85]}

[[spec]]
name    = "agreement"
about   = "model against transistors"
figure  = "model.charge_error_pct"
max     = 2
unit    = "%"
corners = ["tt"]
reason  = "case"

[[spec]]
name    = "logic"
about   = "failed checks"
figure  = "seq.failures"
max     = 0
corners = ["tt"]
reason  = "case"

[[spec]]
name    = "slack"
about   = "setup slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "case"
