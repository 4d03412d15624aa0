* por_shift_hv level shifter and output latch
.subckt por_shift_hv vdd vss vdd2 latch_out bo por_in_b por2_out_b

* MSP, MSN sense of vdd2 on vdd
* The wide PMOS and the narrow long NMOS put the trip at 0.58 to 0.77 V of
* vdd2 over the corners, above 0.5 V and below the lowest set (0.95 V).
xmsp sense vdd2 vdd vdd sg13_hv_pmos w=2u l=0.5u
xmsn sense vdd2 vss vss sg13_hv_nmos w=0.3u l=2u

* MUP, MUN bo pull-up while vdd2 is absent (R29)
* MUN is a follower gated by sense. It lifts bo to about vdd - Vtn and blocks
* bo's 3.6 V brown-out level from bx and vdd. MUP and MUN are both off above
* 1 V of vdd2, where por_bod_hv's pull-down stack takes over.
xmup bx vdd2 vdd vdd sg13_hv_pmos w=1u l=0.5u
xmun bo sense bx vss sg13_hv_nmos w=0.5u l=0.6u
* MUD holds bx at vss while vdd2 is up
* With MUP and MUN both off, bx floated, and a 1 us fall of vdd dragged it
* to -0.06 V through MUP's well, putting 3.69 V across MUP (fs, 70 C).
xmud bx vdd2 vss vss sg13_hv_nmos w=0.3u l=0.6u

* INV3, INV5 sense buffers
* MNRS is driven from sense_d because r's edges through its gate capacitance
* pulled the weakly held sense under vss.
xm3p sense_b sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm3n sense_b sense vss vss sg13_lv_nmos w=0.15u l=0.13u
xm5p sense_d sense_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm5n sense_d sense_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* Set side, rb = not((rf or latch_out) and por_in_b), forced high by sense
* MPR is the one device MS must overcome on a set, hence weak and long. Its
* gate is rf, a driven copy of r, because its channel capacitance coupled
* rb's set edge into r. MNP in series with MS blocks the set while por_in_b
* is low. MPP and MPS are narrow to slow rb's rising edge.
xmpr rb rf vdd vdd sg13_lv_pmos w=0.15u l=1u
xmpp rb por_in_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmps rb sense_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmnp rb por_in_b xs vss sg13_lv_nmos w=0.3u l=0.13u
xmnr xs rf vss vss sg13_lv_nmos w=0.3u l=0.13u

* MS set from latch_out
* MS must beat MPR with latch_out at 0.95 V (ss, 0 C). Its source is on vss,
* below MNP, because with its source on the stack's middle a 1 us fall of
* vdd left that node at -0.11 V under a gate at 3.63 V (fs, 70 C). CXS
* holds the middle node against latch_out's 3.6 V edges.
xms xs latch_out vss vss sg13_hv_nmos w=1u l=0.6u
xcxs xs vss cap_cmim w=2u l=2u

* Reset side, r = not(rb or bo or sense)
* MRB cuts r's pull-up while bo is high, so the brown-out reset dominates the
* set. MNRS overpowers MRR and MRB until the latch flips, and MPS then holds
* rb high. MRB sits next to r so that n1 floats only between vdd and rb.
xmrr n1 rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmrb r bo n1 vdd sg13_hv_pmos w=0.3u l=0.5u
xmnrr r rb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnrs r sense_d vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnrb r bo vss vss sg13_hv_nmos w=0.3u l=0.6u

* INV4 feedback copy of r
xm4p rf ob vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm4n rf ob vss vss sg13_lv_nmos w=0.15u l=0.13u

* CRB, CR latch edge caps, 6 fF each
* They slow the latch's edges so that each node's kick on the other stays
* within a few mV of the rails, and they start the reset at power-up.
xcrb vdd rb cap_cmim w=2u l=2u
xcr r vss cap_cmim w=2u l=2u

* INV1 taper into INV2
xm1p ob r vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm1n ob r vss vss sg13_lv_nmos w=0.5u l=0.13u

* CB power-up kick, 13.5 fF
* CB drags ob up with vdd, so INV2's NMOS holds por2_out_b low until the
* latch has decided.
xcb vdd ob cap_cmim w=3u l=3u

* INV2 output, 0.3 ns edge into 45 fF at 1.2 V (tt)
xm2p por2_out_b ob vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xm2n por2_out_b ob vss vss sg13_lv_nmos w=1.5u l=0.13u

* MF ties por2_out_b to por_in_b while latch_out is high
* When vdd collapses with vdd2 up, INV2 has no supply left to hold por2_out_b
* low, but perrail_reset still pulls por_in_b to vss from its own stored
* charge. MF then follows it down. While both are released they sit at vdd,
* so MF carries nothing. MF is weak, because on a brown-out of vdd2 INV2
* pulls por2_out_b low a few ns before latch_out falls, and a 1/0.6 um MF
* then dragged por_in_b down to 0.90 of vdd. It is short as well, because at
* 4 um its gate coupled por_in_b's release edge 78 mV above vdd2 into
* latch_out (fs, 70 C).
xmf por2_out_b latch_out por_in_b vss sg13_hv_nmos w=0.3u l=1.5u

* Wire loads
cw_sense sense vss 1f       $ M1, MSP, MSN, MUN, INV3: 10 um
cw_sense_b sense_b vss 0.5f $ M1, INV3 to MPS, INV5: 5 um
cw_sense_d sense_d vss 0.5f $ M1, INV5 to MNRS: 5 um
cw_bx bx vss 0.2f           $ M1, MUP to MUN and MUD: 2 um
cw_bo bo vss 1f             $ M2, pin to MUN, MRB, MNRB: 10 um
cw_latch latch_out vss 0.5f $ M2, pin to MS: 5 um
cw_rb rb vss 0.8f           $ M1, MPR, MPP, MPS, MNP, MRR, MNRR: 8 um
cw_xs xs vss 0.3f           $ M1, MNP, MNR, MS, CXS: 3 um
cw_n1 n1 vss 0.2f           $ M1, MRR to MRB: 2 um
cw_r r vss 0.6f             $ M1, MRB, MNRR, MNRS, MNRB to INV1: 6 um
cw_rf rf vss 0.6f           $ M1, INV4 to MPR, MNR: 6 um
cw_ob ob vss 0.8f           $ M1, INV1 to INV2, INV4: 8 um
cw_out por2_out_b vss 1f    $ M2, INV2 and MF to pin: 10 um
cw_pin por_in_b vss 1f     $ M2, pin to MPP, MNP and MF: 10 um
cw_hvwell vdd vss 3f        $ hv n-well of MSP, MUP, MRB: 30 um2
cw_lvwell vdd vss 2f        $ lv n-well of the PMOS: 20 um2
.ends por_shift_hv
