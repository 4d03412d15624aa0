* por_detector: threshold detector of perrail_reset.
*   vdd -M1(gate det_en)- r0 -R1 (8 units)- d1 -R2 (14 units)- vss
*   d1 -INV1 (skewed low)- o1 -INV2 (skewed low)- det_out
*   MH across R1's last unit, gate det_out; CF from det_out to d1
* det_out rises once d1 passes INV1's trip. Release is the root of
* d1(VDD) = Vtrip1(VDD). M1 (long, weak) carries most of the string's drop
* near release, so d1 rises 0.74 to 0.97 V/V there against INV1's 0.23 to
* 0.38 V/V: a slope difference of 0.44 or more at every corner, not the 0.05
* of a fixed ratio into a subthreshold inverter.
* Corner compensation: at ss R (wcs, 0 C) is high, so a slow M1 still lifts d1;
* at sf/fs the resistor TC (-2300 ppm/K) moves M1's share against INV1's
* Vtn shift. It holds only while rhigh follows the MOS corner: release
* 0.833 to 0.861 V over the five corners on the 10 us ramp, but 1.010 V at
* ss_rbcs and 0.655 V at ff_rwcs (25 ms ramp) (sign-off run, extracted;
* design review R17, on the pending list). MH makes the trip regenerative.
* While det_en is high M1 is off, d1 sits at 0 and only leakage flows
* (0.3 nA at tt 1.2 V 27 C, 7 nA at ff 1.32 V 70 C, mostly INV1's NMOS).
.subckt por_detector vdd vss det_en det_out
* M1: 0.3/8.2 um, W/L 0.037. Sets the release level (W/L up -> release down).
* Long: |Vtp| of long PMOS spreads less over corners than at 0.13 um, and
* 2.5 um2 of gate keeps mismatch small. Not longer: its channel RC (gate
* area times Rds near release) lags d1 on fast ramps; 0.5/13 um lagged 15 mV
* at ss on the 10 us ramp.
xm1 r0 det_en vdd vdd sg13_lv_pmos w=0.3u l=8.2u ng=1
* R1, R2: 22 equal rhigh units, 0.5 x 20 um (59 kohm tt, 44 kohm bcs);
* R1 = 8 units, R2 = 14 units, interleaved in layout. 1.3 Mohm string:
* under 1.5 uA at 1.32 V, bcs. Separate instances for independent mismatch.
xr1a r0  r1a vss rhigh w=0.5u l=20u b=0
xr1b r1a r1b vss rhigh w=0.5u l=20u b=0
xr1c r1b r1c vss rhigh w=0.5u l=20u b=0
xr1d r1c r1d vss rhigh w=0.5u l=20u b=0
xr1e r1d r1e vss rhigh w=0.5u l=20u b=0
xr1f r1e r1f vss rhigh w=0.5u l=20u b=0
xr1g r1f r1g vss rhigh w=0.5u l=20u b=0
xr1h r1g d1  vss rhigh w=0.5u l=20u b=0
xr2a d1  r2a vss rhigh w=0.5u l=20u b=0
xr2b r2a r2b vss rhigh w=0.5u l=20u b=0
xr2c r2b r2c vss rhigh w=0.5u l=20u b=0
xr2d r2c r2d vss rhigh w=0.5u l=20u b=0
xr2e r2d r2e vss rhigh w=0.5u l=20u b=0
xr2f r2e r2f vss rhigh w=0.5u l=20u b=0
xr2g r2f r2g vss rhigh w=0.5u l=20u b=0
xr2h r2g r2h vss rhigh w=0.5u l=20u b=0
xr2i r2h r2i vss rhigh w=0.5u l=20u b=0
xr2j r2i r2j vss rhigh w=0.5u l=20u b=0
xr2k r2j r2k vss rhigh w=0.5u l=20u b=0
xr2l r2k r2l vss rhigh w=0.5u l=20u b=0
xr2m r2l r2m vss rhigh w=0.5u l=20u b=0
xr2n r2m vss vss rhigh w=0.5u l=20u b=0
* INV1: skewed low, trip 0.37 V at VDD 0.82 (tt). NMOS 4/0.13 um: short for
* the least off current (26 pA/um) in idle, wide for area (mismatch) and drive.
* PMOS 1.2/1 um: weak in strong inversion (skew), yet with d1 = 0 it holds o1
* above VDD/2 against the NMOS's off current down to 0.07 V (tt), 0.15 V (fs).
xi1n o1 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xi1p o1 d1 vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
* CD: vdd to o1, 2.6 x 2.6 um cmim, 10 fF. On fast ramps at ss, 0 C, INV1's
* PMOS is too weak below 0.35 V to lift o1 with VDD; CD drags o1 up so
* det_out stays low. Costs about 1 nA on a 10 us ramp, small against INV1.
xcd vdd o1 cap_cmim w=2.6u l=2.6u
* INV2: drives det_out (M2's source in the latch plus CO, about 16 fF) in
* about 15 ns at 0.84 V, ss. Skewed low: NMOS 1/0.13 um, PMOS 0.3/1 um. With
* o1 near VDD below 0.12 V, a short PMOS's off current (42 pA/um at sf, 0 C)
* beat the NMOS and det_out sat at 0.8 VDD; the long PMOS leaks 2 pA/um, so
* det_out stays below VDD/2 from 0.035 V (sf) and from 0 V at the other corners.
xi2n det_out o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p det_out o1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
* CO: det_out to vss, 3 x 3 um cmim, 13.5 fF. Below 0.35 V at ss, 0 C, INV2's
* NMOS is off and det_out is held only by junction and overlap capacitance,
* mostly to the n-wells on vdd (INV2's PMOS, the latch's M2): it rode at
* 0.52 VDD on a 10 us ramp. CO holds it near 0.1 VDD.
xco det_out vss cap_cmim w=3u l=3u
* CF: det_out to d1, 3 x 3 um cmim, 13.5 fF. As INV1 trips, o1's fall kicks
* d1 down through INV1's gate-drain capacitance (about 1.6 fF, some 40 mV),
* back below the trip: det_out gave a runt pulse and the latch went
* metastable (ramp_1ms, tt, mismatch sample 27). CF kicks d1 up by about
* 0.3 V as det_out rises, so the trip regenerates into one clean edge; the
* kick decays in about 10 ns (d1's Thevenin 300 kohm), after the latch has
* set (3 to 5 ns). No DC effect on the release threshold.
xcf det_out d1 cap_cmim w=3u l=3u
* MH: NMOS across R1h (r1g to d1), gate det_out. Once det_out rises it
* shorts one of R1's eight units and lifts d1 by about 10 mV more: positive
* feedback that makes the trip one decisive edge (design review R13). Without
* it, ff mismatch sample 45 (ramp_1ms, extracted) released, fell back and
* released again. Before the trip det_out is low and MH is off, so the
* release threshold does not move; 1/0.13 um, strong against one 59 kohm unit.
xmh r1g det_out d1 vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends por_detector
