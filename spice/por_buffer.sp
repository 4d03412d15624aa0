* por_buffer: output buffer
*   latch_out -INV12- b2 -INV13- por_out_b (four sg13g2_inv_4)
*   bo -MB- pulls por_out_b low during a brown-out, when the rail is too low
*   for the inverter chain to switch in time (microseconds at tt, 0.3 V)
* All devices at L = 0.13 um: short NMOS leak least in this kit (tt: 26 pA/um
* at 0.13 um against 280 pA/um at 1 um).
.subckt por_buffer vdd vss latch_out bo por_out_b
* INV12: drives INV13's gates (about 6 fF), taper of about 3
xm12p b2 latch_out vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm12n b2 latch_out vss vss sg13_lv_nmos w=0.5u l=0.13u
* CB: 24 fF from vdd to b2: drags b2 up below 0.4 V (ss, 0 C) so INV13's
* NMOS holds por_out_b low until the latch decides; a 200 mV, 2 ns edge
* kicks b2 by only 0.14 V
xcb vdd b2 cap_cmim w=4u l=4u
* INV13: 45 fF load; 2.5 um PMOS, 1.5 um NMOS edge it in about 1 ns at 1.2 V
xm13p por_out_b b2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xm13n por_out_b b2 vss vss sg13_lv_nmos w=1.5u l=0.13u
* MB: 1 um sinks tens of uA at bo 0.6 V, far above INV13's PMOS at a 0.5 V
* rail; leaks about 26 pA at tt when off
xmb por_out_b bo vss vss sg13_lv_nmos w=1u l=0.13u
.ends por_buffer
