* perrail_reset top
.subckt perrail_reset vdd vss por_out_b

* Leaf blocks
xdet vdd vss det_en det_out por_detector
xlat vdd vss det_out bo cap_vdd latch_out det_en por_latch
xbod vdd vss cap_vdd bo por_bod
xbuf vdd vss latch_out bo por_out_b por_buffer

* CV rail capacitance (R21)
* CV is drawn as a real device because the MOS models carry no n-well junction
* and Magic extracts none. Without it the vdd pin sees 10 ohm into a few fF, a
* picosecond pole that stalls the integrator. The 11.5 um square plate gives
* 200 fF (1.5 fF/um2 over 132 um2 plus the perimeter).
xcv vdd vss cap_cmim w=11.5u l=11.5u
.ends perrail_reset
