* por_buffer output buffer
.subckt por_buffer vdd vss latch_out bo por_out_b

* Every device is 0.13 um long because short NMOS leak least in this kit
* (26 pA/um at 0.13 um against 280 pA/um at 1 um, tt).

* INV12, taper of about 3 into INV13 (6 fF)
xm12p b2 latch_out vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm12n b2 latch_out vss vss sg13_lv_nmos w=0.5u l=0.13u

* CB power-up kick, 24 fF
* CB drags b2 up below 0.4 V (ss, 0 C), so INV13's NMOS holds por_out_b low
* until the latch decides. A 200 mV, 2 ns rail edge kicks b2 by only 0.14 V.
xcb vdd b2 cap_cmim w=4u l=4u

* INV13, 1 ns edge into 45 fF at 1.2 V
xm13p por_out_b b2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xm13n por_out_b b2 vss vss sg13_lv_nmos w=1.5u l=0.13u

* MB brown-out pull-down
* MB pulls por_out_b low as soon as bo rises, because the inverter chain takes
* microseconds to switch at a 0.3 V rail (tt). At 1 um it sinks tens of uA at
* bo 0.6 V, far above INV13's PMOS at a 0.5 V rail, and leaks about 26 pA when
* off (tt).
xmb por_out_b bo vss vss sg13_lv_nmos w=1u l=0.13u
.ends por_buffer
