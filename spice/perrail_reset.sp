* perrail_reset: zero-steady-state-current power-on reset and brown-out
* detector, IHP SG13G2, sg13_lv MOS, 1.2 V rail. The hard block's top: it
* instantiates the four leaf blocks, whose subcircuits are spice/por_*.sp.
* por_out_b is low (reset) from power-up until VDD passes the release
* threshold, and again after VDD has fallen well below the level stored on C1.
.subckt perrail_reset vdd vss por_out_b
xdet vdd vss det_en det_out por_detector
xlat vdd vss det_out bo cap_vdd latch_out por_latch
xbod vdd vss cap_vdd bo por_bod
xbuf vdd vss latch_out bo det_en por_out_b por_buffer
.ends perrail_reset
