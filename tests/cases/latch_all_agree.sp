* Latch check: every shifter agrees with its input

.include latch_stub.inc
xdut b_d0 b_d1 b_d2 b_d3 b_d4 b_d5 b_dac_en b_top_a b_top_b b_bot_a b_bot_b b_dummy b_dis latch_stub

.control
op
.include ../../benches/latch_check.inc
echo latch_faults = $&latch_faults
.endc
.end
