# ----------------------------------------------------------------------------
# lef.tcl  LEF abstract of the stim_core macro, written by Magic
# ----------------------------------------------------------------------------

# Run by make lef from the project's root
crashbackups stop
gds read build/gds/stim_core.gds
load stim_core

# -hide covers all metal that is not under a pin with obstruction
lef write build/lef/stim_core.lef -hide
quit -noprompt
