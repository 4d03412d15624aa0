* por_detector: threshold detector
*   vdd -M1 (gate det_en)- r0 -R1 (8 units)- d1 -R2 (14 units)- vss
*   d1 -INV1 (skewed low)- o1 -INV2 (skewed low)- det_out; MH, CF on d1
* Release is the root of d1(VDD) = Vtrip1(VDD) (design review R1): M1, long
* and weak, carries most of the string's drop near release, so d1 rises
* faster than INV1's trip. det_en high: M1 off, only leakage flows. Corner
* behaviour and rhigh dependence (R17): datasheet, section 6.
.subckt por_detector vdd vss det_en det_out
* M1: W/L 0.3/8.2 um sets the release level (W/L up, release down); long
* for less |Vtp| spread and mismatch; 0.5/13 um lagged 15 mV on 10 us ramps
xm1 r0 det_en vdd vdd sg13_lv_pmos w=0.3u l=8.2u ng=1
* R1 8 and R2 14 equal rhigh units of 0.5 x 20 um, interleaved in layout, each
* its own instance for mismatch: 1.43 Mohm at tt, 0.97 at ff (bcs, 70 C),
* so under 1.4 uA at 1.32 V (model bench, extracted)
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
* INV1: skewed low (trip 0.345 V at 0.816 V, tt). NMOS 4/0.13 um: short for
* the least off current, wide for mismatch; PMOS 1.2/1 um weak (the skew), yet
* holds o1 above VDD/2 with d1 at 0 down to 0.07 V (tt)
xi1n o1 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xi1p o1 d1 vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
* CD: 10 fF, vdd to o1: drags o1 up below 0.35 V on fast ramps at ss, 0 C,
* where INV1's PMOS is too weak, so det_out stays low
xcd vdd o1 cap_cmim w=2.6u l=2.6u
* INV2: drives det_out (about 16 fF) in about 15 ns at 0.84 V, ss; PMOS long
* (2 pA/um off): a short one out-leaked the NMOS below 0.12 V (sf, 0 C)
xi2n det_out o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p det_out o1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
* CO: 13.5 fF to vss: holds det_out near 0.1 VDD below 0.35 V (ss, 0 C),
* where it rode at 0.52 VDD on the n-wells' capacitance
xco det_out vss cap_cmim w=3u l=3u
* CF: 13.5 fF, det_out to d1: kicks d1 up about 0.3 V as det_out rises, so
* o1's fall cannot kick it back below the trip (a runt pulse, design notes);
* decays in about 10 ns, no DC effect
xcf det_out d1 cap_cmim w=3u l=3u
* MH: 1/0.13 um across R1h, gate det_out: shorts one of R1's units once
* det_out rises, lifting d1 about 10 mV, so the trip is one decisive edge
* (R13); off before the trip, so the release does not move
xmh r1g det_out d1 vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends por_detector
