* por_buffer: output buffer of perrail_reset.
*   latch_out -INV12- b2 -INV13- por_out_b    (the output, four sg13g2_inv_4)
*   bo -MB- pulls por_out_b to vss during a brown-out
* MB asserts reset as soon as bo rises: bo sits near cap_vdd (0.6 to 0.9 V)
* while VDD is already down at 0.1 to 0.4 V, where an inverter chain takes
* microseconds (tt) to milliseconds (ss, 0 C) to switch. det_en comes from
* the latch's delay chain (after M2 closes), no longer from here.
* All devices at L = 0.13 um: short NMOS leak least in this kit (tt: 26 pA/um
* at 0.13 um against 280 pA/um at 1 um).
.subckt por_buffer vdd vss latch_out bo por_out_b
* INV12: drives INV13's gates (about 6 fF); taper of about 3
xm12p b2 latch_out vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm12n b2 latch_out vss vss sg13_lv_nmos w=0.5u l=0.13u
* CB: vdd to b2, 4 x 4 um, 24 fF. Below about 0.4 V (ss, 0 C) the latch has
* not yet decided and the load's gate capacitance holds por_out_b near VDD/2
* on a fast ramp; CB drags b2 up with VDD, so INV13's NMOS holds por_out_b
* low until the latch decides. A 200 mV, 2 ns edge kicks b2 by about 0.14 V,
* far below INV13's trip, and INV12 restores it within a nanosecond.
xcb vdd b2 cap_cmim w=4u l=4u
* INV13: 45 fF load (four sg13g2_inv_4); 2.5 um PMOS and 1.5 um NMOS edge it
* in about 1 ns at 1.2 V
xm13p por_out_b b2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xm13n por_out_b b2 vss vss sg13_lv_nmos w=1.5u l=0.13u
* MB: bo's pull-down on por_out_b. 1 um wide: with bo at 0.6 V it sinks tens
* of uA, far above what INV13's PMOS gives at a 0.5 V rail, so reset asserts
* within nanoseconds of bo; off (bo at 0) it leaks about 26 pA at tt
xmb por_out_b bo vss vss sg13_lv_nmos w=1u l=0.13u
.ends por_buffer
