* por_latch: pulse latch of perrail_reset.
* Catches det_out's rising edge, holds it with no static current, returns to
* reset when bo rises or VDD falls about |Vtp| below cap_vdd.
*   det_out -M2(pass, gate pl3)- pl4 -INV3- pl5 -INV4- latch_out
*                                       pl5 -INV5- latch_out (cross-coupled)
*   pl5 -INV6- pl6 -INV7- pl7 -INV8- pl3 (closes M2) -INV9- en_b -INV10- det_en
* Reset state: pl4 low, pl5 high, latch_out low, pl3 low (M2 open), det_en low.
* Set state:   pl4 high, pl5 low, latch_out high, pl3 high (M2 closed), det_en high.
* The set is ordered, not raced (design review R12, R23): INV6 and INV7 are
* slow in the set direction only, so M2 stays open while det_out drives pl4
* to the rail and the keepers take over; det_en, which turns M1 off and ends
* det_out, comes from pl3, so it can rise only after M2 has closed.
* Power-up: INV3's PMOS (gate pl4, held near 0 by C2 and M7's leakage) and
* C0 pull pl5 up with VDD; INV4 is skewed low (weak PMOS), so latch_out
* starts low on every ramp; C6 and C7 hold pl6 low and pl7 high, so pl3 and
* det_en start low (M2 open, M1 on).
.subckt por_latch vdd vss det_out bo cap_vdd latch_out det_en
* M2: pass PMOS; 0.3 um charges C2 in a few ns once det_out is high
xm2 pl4 pl3 det_out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* C2: 4 x 4 um, 24 fF on pl4; holds pl4 against coupling at power-up. It
* does not give a 100 ns bo filter: a 50 ns bo pulse at full VDD still
* resets the latch (latch alone, tt, ss, ff)
xc2 pl4 vss cap_cmim w=4u l=4u
* M3: NMOS keeper from vdd, gate latch_out; long for its low Vt (0.17 V tt)
xm3 vdd latch_out pl4 vss sg13_lv_nmos w=0.15u l=2u ng=1
* M3P: PMOS keeper beside M3, gate pl5; pulls pl4 fully to VDD after set so
* INV3's PMOS sees Vsg = 0; long (2 um) so M7 can still discharge pl4 and its
* off leakage (2 pA/um) does not lift pl4 at power-up
xm3p pl4 pl5 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* INV3: pl4 -> pl5. PMOS short (|Vtp| 0.38 V), 0.8 um wide: once M7 has
* pulled pl4 low it must lift pl5 while a 1 us fall drags pl5 down through
* C0 and the PMOS well junctions (0.3 um left pl5 at -0.2 V at ss); its off
* current in idle is 37 pA at tt. NMOS 0.5 um overpowers INV5's weak PMOS
xm3ip pl5 pl4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xm3in pl5 pl4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* INV4: pl5 -> latch_out. Skewed low for power-up (PMOS L = 0.5 um, trip
* about VDD/3), NMOS short (least leakage)
xm4ip latch_out pl5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xm4in latch_out pl5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* INV5: latch_out -> pl5. Weak long PMOS (INV3 must overpower it on set);
* short NMOS holds pl5 low against C0 coupling and M9
xm5ip pl5 latch_out vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xm5in pl5 latch_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* C0: vdd to pl5, 2 x 2 um, 6 fF; drags pl5 up with fast ramps. Not
* larger: on a fall it drags pl5 below vss, toward the set state
xc0 vdd pl5 cap_cmim w=2u l=2u
* INV6, INV7: the set delay, slow in the set direction only (pl6 rising,
* pl7 falling) so M2 stays open at least 11 ns after INV3 trips at ff (R23).
* INV6's PMOS and INV7's NMOS are long and load C6, C7; the other two are
* short so the reset direction stays fast at a low rail. Long PMOS and short
* NMOS leak least (design notes, device facts): INV6's NMOS and INV7's PMOS
* are the devices off in the set state.
xm6ip pl6 pl5 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xm6in pl6 pl5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* C6: 3 x 3 um, 13.5 fF to vss; holds pl6 low at power-up
xc6 pl6 vss cap_cmim w=3u l=3u
xm7ip pl7 pl6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm7in pl7 pl6 vss vss sg13_lv_nmos w=0.15u l=2u ng=1
* C7: 3 x 3 um, 13.5 fF to vdd; holds pl7 high at power-up
xc7 vdd pl7 cap_cmim w=3u l=3u
* INV8: minimum, drives M2's gate (pl3) and INV9
xm8ip pl3 pl7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm8in pl3 pl7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* INV9, INV10: det_en after pl3, so M1 turns off only once M2 has closed.
* INV10 drives M1's gate (about 3 fF) and det_en's wire (about 10 fF)
xm9ip en_b pl3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9in en_b pl3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xm10ip det_en en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10in det_en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* M7: bo pulls pl4 low; narrow and 1 um long (Vtn 0.19 V tt) so a short bo
* pulse cannot discharge C2 before it ends
xm7 pl4 bo vss vss sg13_lv_nmos w=0.15u l=1u ng=1
* M8: bo pulls latch_out low against INV4's PMOS; 0.6/0.5 um beats it with
* bo at Vtn + 0.15 V while VDD is still near 0.6 V (ss), so the reset is
* done before the rail is too low for INV3's PMOS to lift pl5
xm8 latch_out bo vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1
* M9: pulls pl5 up to cap_vdd once VDD falls |Vtp9| below cap_vdd; gate
* vdd, n-well on cap_vdd. Its current flows on into the fallen rail through
* INV3's and INV5's PMOS (pl5 above vdd), so it drains C1: 0.15 um wide and
* 10 um long, the weakest one device in the kit's model range (a 100 um
* device or stack stopped transients, design notes); M8 and the buffer's MB
* carry the reset, M9 only keeps INV4's PMOS off while bo is high.
xm9 pl5 vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=10u ng=1
.ends por_latch
