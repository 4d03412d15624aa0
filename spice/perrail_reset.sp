* perrail_reset: the top
* Power-on reset and brown-out detector with no steady-state current, IHP
* SG13G2 sg13_lv MOS, 1.2 V rail: the four leaves (spice/por_*.sp) and CV.
* por_out_b is low (reset) from power-up until VDD passes the release
* threshold, and again after VDD has fallen well below the level on C1.
.subckt perrail_reset vdd vss por_out_b
xdet vdd vss det_en det_out por_detector
xlat vdd vss det_out bo cap_vdd latch_out det_en por_latch
xbod vdd vss cap_vdd bo por_bod
xbuf vdd vss latch_out bo por_out_b por_buffer
* CV: the rail's own capacitance (design review R21), a real device: the MOS
* models carry no n-well junction and Magic extracts none. 25 x 25 um cmim,
* about 0.95 pF: at 200 fF (10 ohm x 200 fF, a 2 ps pole) four mismatch
* samples and the 25 ms fall at ss_rbcs stopped with "timestep too small ...
* node vdd" at the trip; at 1 pF all four ran (design notes)
xcv vdd vss cap_cmim w=25u l=25u
.ends perrail_reset
