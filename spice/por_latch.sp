* por_latch pulse latch
.subckt por_latch vdd vss det_out bo cap_vdd latch_out det_en

* M2 pass gate, 0.3 um to charge C2 in a few ns
xm2 pl4 pl3 det_out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* C2 holds pl4 low at power-up, 24 fF
xc2 pl4 vss cap_cmim w=4u l=4u

* M3 NMOS keeper, long for its low Vt (0.17 V, tt)
xm3 vdd latch_out pl4 vss sg13_lv_nmos w=0.15u l=2u ng=1

* M3P PMOS keeper to the full rail (R2)
* M3P is long so that M7 still wins and its leakage cannot lift pl4 at
* power-up.
xm3p pl4 pl5 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1

* INV3 set inverter
* The 0.8 um PMOS lifts pl5 against C0 on a 1 us fall, where 0.3 um left it at
* -0.2 V (ss). The 0.5 um NMOS overpowers INV5's PMOS on set.
xm3ip pl5 pl4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xm3in pl5 pl4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* INV4 skewed low, trip near VDD/3
* The 0.5 um PMOS length makes latch_out start low.
xm4ip latch_out pl5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xm4in latch_out pl5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* INV5 feedback, weak long PMOS
* The PMOS is weak so that INV3 can set. The short NMOS holds pl5 against C0
* and M9.
xm5ip pl5 latch_out vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xm5in pl5 latch_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* C0 drags pl5 up with the ramp, 6 fF
* A larger C0 drags pl5 below vss on a fall.
xc0 vdd pl5 cap_cmim w=2u l=2u

* INV6, INV7 slow in set only (R23)
* The long PMOS of INV6 and the long NMOS of INV7, with C6 and C7, slow the
* set edge alone. M2 then stays open 11 ns or more after INV3 trips.
xm6ip pl6 pl5 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xm6in pl6 pl5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* C6 holds pl6 low at power-up, 13.5 fF
xc6 pl6 vss cap_cmim w=3u l=3u
xm7ip pl7 pl6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm7in pl7 pl6 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
* C7 holds pl7 high at power-up, 13.5 fF
xc7 vdd pl7 cap_cmim w=3u l=3u

* INV8 minimum, into M2's gate and INV9
xm8ip pl3 pl7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm8in pl3 pl7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* INV9, INV10 det_en after pl3
* det_en follows pl3 so that M1 turns off only once M2 has closed. INV10
* drives M1's gate and the det_en wire (about 13 fF).
xm9ip en_b pl3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9in en_b pl3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xm10ip det_en en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10in det_en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* M7 pl4 reset, filters short bo pulses
* M7 is narrow and 1 um long (Vtn 0.19 V, tt).
xm7 pl4 bo vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* M8 latch_out reset, 0.6/0.5 um
* M8 must beat INV4's PMOS with bo at Vtn + 0.15 V and VDD near 0.6 V (ss).
xm8 latch_out bo vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1

* M9 pl5 pull-up from cap_vdd
* M9 pulls pl5 to cap_vdd once VDD falls |Vtp| below it, with its n-well on
* cap_vdd. At 0.15/10 um it is the weakest single device in the model's range,
* because its current drains C1 into the fallen rail.
xm9 pl5 vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=10u ng=1
.ends por_latch
