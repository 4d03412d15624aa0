* perrail_reset_hv top
.subckt perrail_reset_hv vdd vss vdd2 sel1 sel0 por_in_b por2_out_b

* Leaf blocks
xdet vdd2 vss det_en sel1 sel0 det_out por_detector_hv
xlat vdd2 vss det_out bo cap_vdd latch_out det_en por_latch_hv
xbod vdd2 vss cap_vdd bo por_bod_hv
xshift vdd vss vdd2 latch_out bo por_in_b por2_out_b por_shift_hv

* CV2 rail capacitance, 200 fF
* The MOS models carry no n-well junction, so the vdd2 pin would otherwise see
* 10 ohm into a few fF.
xcv2 vdd2 vss cap_cmim w=11.5u l=11.5u

* Wire loads between the blocks, estimates until the block is drawn
cw_det_out det_out vss 2f     $ detector to latch, 20 um
cw_det_en det_en vss 4f       $ latch to detector, 40 um
cw_latch_out latch_out vss 4f $ latch to level shifter, 40 um
cw_bo bo vss 6f               $ brown-out detector to latch and shifter, 60 um
cw_cap_vdd cap_vdd vss 3f     $ C1 to the latch's M9, 30 um
cw_vdd vdd vss 5f             $ vdd strap to the shifter, 50 um
.ends perrail_reset_hv
