* ----------------------------------------------------------------------------
* dut.inc  the stage, its controls on b_*, without supplies or buffers
* ----------------------------------------------------------------------------

.include ../spice/stim_core.spice

xdut vddh vddl 0 iref ela elb b_d0 b_d1 b_d2 b_d3 b_d4 b_d5 b_dac_en
+    b_top_a b_top_b b_bot_a b_bot_b b_dummy b_dis safe_l stim_core
