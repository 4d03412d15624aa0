* por_latch: pulse latch
*   det_out -M2 (gate pl3)- pl4 -INV3- pl5 -INV4- latch_out, INV5 back to pl5
*   pl5 -INV6- pl6 -INV7- pl7 -INV8- pl3 -INV9- en_b -INV10- det_en
* Reset: pl5, pl7 high; latch_out, pl3, det_en low. Set: the reverse.
* Set order and power-up: datasheet, "How it works"; design review R12, R23.
.subckt por_latch vdd vss det_out bo cap_vdd latch_out det_en
* M2: pass PMOS; 0.3 um charges C2 in a few ns once det_out is high
xm2 pl4 pl3 det_out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* C2: 24 fF, holds pl4 low against coupling at power-up
xc2 pl4 vss cap_cmim w=4u l=4u
* M3: NMOS keeper, long for its low Vt (0.17 V tt)
xm3 vdd latch_out pl4 vss sg13_lv_nmos w=0.15u l=2u ng=1
* M3P: PMOS keeper, pl4 to the full rail (R2); long so M7 still wins and
* its leakage cannot lift pl4 at power-up
xm3p pl4 pl5 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* INV3: PMOS 0.8 um lifts pl5 against C0 on a 1 us fall (0.3 um left it
* at -0.2 V at ss); NMOS 0.5 um overpowers INV5's PMOS on set
xm3ip pl5 pl4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xm3in pl5 pl4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* INV4: skewed low (PMOS L 0.5 um, trip about VDD/3): latch_out starts low
xm4ip latch_out pl5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xm4in latch_out pl5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* INV5: weak long PMOS so INV3 can set; short NMOS holds pl5 against C0, M9
xm5ip pl5 latch_out vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xm5in pl5 latch_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* C0: 6 fF, drags pl5 up with the ramp; larger drags it below vss on a fall
xc0 vdd pl5 cap_cmim w=2u l=2u
* INV6, INV7: slow in the set direction only (long PMOS, long NMOS with C6,
* C7), so M2 stays open 11 ns or more after INV3 trips (R23)
xm6ip pl6 pl5 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xm6in pl6 pl5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* C6: 13.5 fF to vss, holds pl6 low at power-up
xc6 pl6 vss cap_cmim w=3u l=3u
xm7ip pl7 pl6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm7in pl7 pl6 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
* C7: 13.5 fF to vdd, holds pl7 high at power-up
xc7 vdd pl7 cap_cmim w=3u l=3u
* INV8: minimum, drives M2's gate and INV9
xm8ip pl3 pl7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm8in pl3 pl7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* INV9, INV10: det_en after pl3, so M1 turns off only once M2 has closed;
* INV10 drives M1's gate and the det_en wire (about 13 fF)
xm9ip en_b pl3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9in en_b pl3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xm10ip det_en en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10in det_en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* M7: bo discharges pl4; narrow and 1 um long (Vtn 0.19 V tt) to filter
* short bo pulses
xm7 pl4 bo vss vss sg13_lv_nmos w=0.15u l=1u ng=1
* M8: bo resets latch_out; 0.6/0.5 um beats INV4's PMOS with bo at
* Vtn + 0.15 V and VDD near 0.6 V (ss)
xm8 latch_out bo vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1
* M9: pulls pl5 to cap_vdd once VDD falls |Vtp| below it (n-well on
* cap_vdd); 0.15/10 um, the weakest single device in the model's range,
* since its current drains C1 into the fallen rail
xm9 pl5 vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=10u ng=1
.ends por_latch
