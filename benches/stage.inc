* ----------------------------------------------------------------------------
* stage.inc  supplies, reference, control buffers and the stage
* ----------------------------------------------------------------------------

.include supplies.inc
.include core.inc
