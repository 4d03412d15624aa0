* por_latch_hv pulse latch on vdd2
.subckt por_latch_hv vdd2 vss det_out bo cap_vdd latch_out det_en

* M2 pass gate
* 2 um wide so that pl4 follows det_out within a few ns at a 0.95 V rail.
xm2 pl4 pl3 det_out vdd2 sg13_hv_pmos w=2u l=0.5u ng=1

* C2 holds pl4 low at power-up, 24 fF
xc2 pl4 vss cap_cmim w=4u l=4u

* M3 NMOS keeper, M3P PMOS keeper to the full rail
* M3P is long so that M7 clears pl4 against it with bo at 0.45 V and vdd2 at
* 0.4 V, where the fast PMOS corners otherwise win.
xm3 vdd2 latch_out pl4 vss sg13_hv_nmos w=0.3u l=2u ng=1
xm3p pl4 pl5 vdd2 vdd2 sg13_hv_pmos w=0.3u l=8u ng=1

* INV3 set inverter
* The 2 um NMOS brings the trip to about Vtn (0.52 to 0.65 V at a 0.95 V
* rail) and overpowers INV5's PMOS on set.
xm3ip pl5 pl4 vdd2 vdd2 sg13_hv_pmos w=0.6u l=0.5u ng=1
xm3in pl5 pl4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* INV4 skewed low
* The 1 um PMOS keeps latch_out low at power-up, and M8 beats it at 0.4 V.
xm4ip latch_out pl5 vdd2 vdd2 sg13_hv_pmos w=0.3u l=1u ng=1
xm4in latch_out pl5 vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1

* INV5 feedback, weak PMOS
xm5ip pl5 latch_out vdd2 vdd2 sg13_hv_pmos w=0.3u l=2u ng=1
xm5in pl5 latch_out vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1

* C0 drags pl5 up with the ramp, 6 fF
xc0 vdd2 pl5 cap_cmim w=2u l=2u

* INV6, INV7 slow in set only
* The 5 um PMOS of INV6 and NMOS of INV7 with C6 and C7 keep M2 open 28 ns
* or more after INV3 trips at 3.63 V. Longer devices at the same delay couple
* a full-rail reset edge through their gates into pl6 and pl7, past the rails.
xm6ip pl6 pl5 vdd2 vdd2 sg13_hv_pmos w=0.3u l=5u ng=1
xm6in pl6 pl5 vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1
* C6 holds pl6 low at power-up, 54 fF
xc6 pl6 vss cap_cmim w=6u l=6u
xm7ip pl7 pl6 vdd2 vdd2 sg13_hv_pmos w=0.6u l=0.5u ng=1
xm7in pl7 pl6 vss vss sg13_hv_nmos w=0.3u l=5u ng=1
* C7 holds pl7 high at power-up, 54 fF
xc7 vdd2 pl7 cap_cmim w=6u l=6u

* INV8 into M2's gate and INV9
xm8ip pl3 pl7 vdd2 vdd2 sg13_hv_pmos w=0.6u l=0.5u ng=1
xm8in pl3 pl7 vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1

* INV9, INV10 det_en after pl3
* The 4 um NMOS and C9 delay det_en until pl3 is near the rail and M2 is
* off. C9 goes to vdd2 so that en_b rises with the ramp and det_en starts
* low.
xm9ip en_b pl3 vdd2 vdd2 sg13_hv_pmos w=0.6u l=0.5u ng=1
xm9in en_b pl3 vss vss sg13_hv_nmos w=0.3u l=4u ng=1
xc9 vdd2 en_b cap_cmim w=3u l=3u
xm10ip det_en en_b vdd2 vdd2 sg13_hv_pmos w=1u l=0.5u ng=1
xm10in det_en en_b vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1

* M7 pl4 reset, M8 latch_out reset
* Both are sized for bo at 0.45 V with vdd2 at 0.4 V, in subthreshold
* against M3P and INV4's PMOS.
xm7 pl4 bo vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xm8 latch_out bo vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* M9 pl5 pull-up from cap_vdd
* M9 is weak because its current drains C1 into the fallen rail.
xm9 pl5 vdd2 cap_vdd cap_vdd sg13_hv_pmos w=0.3u l=10u ng=1

* wire and well loads
cw_pl4 pl4 vss 1.5f            $ M2, C2, M3, M3P, INV3, M7: 15 um
cw_pl5 pl5 vss 2.5f            $ INV3 to INV6, C0, M3P, M9: 25 um
cw_pl6 pl6 vss 0.8f            $ INV6, C6, INV7: 8 um
cw_pl7 pl7 vss 0.8f            $ INV7, C7, INV8: 8 um
cw_pl3 pl3 vss 1.5f            $ INV8, M2, INV9: 15 um
cw_en_b en_b vss 0.6f          $ INV9, C9, INV10: 6 um
cw_latch_out latch_out vss 1.5f  $ INV4, INV5, M3, M8, pin: 15 um
cw_det_en det_en vss 0.5f      $ INV10, pin: 5 um
cw_bo bo vss 1f                $ M7, M8, pin: 10 um
cw_det_out det_out vss 0.5f    $ M2, pin: 5 um
cw_cap_vdd cap_vdd vss 2.5f    $ M9 and its n-well (20 um2), pin: 5 um
cw_vdd2 vdd2 vss 30f           $ n-well of ten PMOS (250 um2), rail: 60 um
.ends por_latch_hv
