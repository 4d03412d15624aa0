* por_buffer: output buffer chain of perrail_reset.
* latch_out -> INV10 -> b1 -> INV11 -> det_en -> INV12 -> b2 -> INV13 -> por_out_b
* det_en and por_out_b both follow latch_out. Devices at L = 0.13 um: short
* NMOS leak least in this kit (tt: 26 pA/um at 0.13 um against 280 pA/um at
* 1 um), and short PMOS leak 46 pA/um, so widths stay near the minimum except
* in the last stage, which drives four sg13g2_inv_4 inputs (45 fF).
.subckt por_buffer vdd vss latch_out det_en por_out_b
* INV10: minimum size, it loads latch_out (a latch node) as little as possible
xm10p b1 latch_out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm10n b1 latch_out vss vss sg13_lv_nmos w=0.15u l=0.13u
* INV11: drives det_en (M1's gate and INV12), a few fF
xm11p det_en b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm11n det_en b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
* INV12: taper of about 2.5 toward the output stage
xm12p b2 det_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm12n b2 det_en vss vss sg13_lv_nmos w=0.6u l=0.13u
* INV13: 45 fF load; 2.5 um PMOS and 1.5 um NMOS edge it in about 1 ns at 1.2 V
* and still pull por_out_b within a few mV of the rail at 0.3 V
xm13p por_out_b b2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xm13n por_out_b b2 vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends por_buffer
