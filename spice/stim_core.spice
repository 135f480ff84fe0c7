* ----------------------------------------------------------------------------
* stim_core.spice  Torvel output stage, blocks and level shifters
* ----------------------------------------------------------------------------

.subckt stim_core VDDH VDDL VSS IREF ELA ELB D0 D1 D2 D3 D4 D5 DAC_EN
+ TOP_A TOP_B BOT_A BOT_B DUMMY DIS SAFE_L

* ----------------------------------------------------------------------------
* Analog path
* ----------------------------------------------------------------------------

xdac   VDDH VDDL VSS IREF h_dac_en hb_dac_en h_d0 h_d1 h_d2 h_d3 h_d4 h_d5
+      hb_d0 hb_d1 hb_d2 hb_d3 hb_d4 hb_d5 iout vbp vbn safe SAFE_L dac6
xsink  VDDH VSS iout snk vbp rgc_sink
xbridge VDDH VSS ELA ELB snk h_top_a h_top_b h_bot_a h_bot_b h_dummy hbridge
xdis   VDDH VSS ELA ELB h_dis safe discharge

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------

xls_d0    VDDH VDDL VSS vbn safe D0     h_d0      hb_d0      lvlshift
xls_d1    VDDH VDDL VSS vbn safe D1     h_d1      hb_d1      lvlshift
xls_d2    VDDH VDDL VSS vbn safe D2     h_d2      hb_d2      lvlshift
xls_d3    VDDH VDDL VSS vbn safe D3     h_d3      hb_d3      lvlshift
xls_d4    VDDH VDDL VSS vbn safe D4     h_d4      hb_d4      lvlshift
xls_d5    VDDH VDDL VSS vbn safe D5     h_d5      hb_d5      lvlshift
xls_dac_en VDDH VDDL VSS vbn safe DAC_EN h_dac_en hb_dac_en lvlshift
xls_top_a VDDH VDDL VSS vbn safe TOP_A  h_top_a   hb_top_a   lvlshift
xls_top_b VDDH VDDL VSS vbn safe TOP_B  h_top_b   hb_top_b   lvlshift
xls_bot_a VDDH VDDL VSS vbn safe BOT_A  h_bot_a   hb_bot_a   lvlshift
xls_bot_b VDDH VDDL VSS vbn safe BOT_B  h_bot_b   hb_bot_b   lvlshift
xls_dummy VDDH VDDL VSS vbn safe DUMMY  h_dummy   hb_dummy   lvlshift
xls_dis   VDDH VDDL VSS vbn safe DIS    h_dis     hb_dis     lvlshift

.ends stim_core
