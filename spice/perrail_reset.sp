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
* models carry no n-well junction and Magic extracts none, so without it the
* vdd pin is 10 ohm into a few fF, a picosecond pole that stalls the
* integrator. 11.5 x 11.5 um cmim: 1.5 fF/um2 x 132 um2 + perimeter = 200 fF.
xcv vdd vss cap_cmim w=11.5u l=11.5u
.ends perrail_reset
