# perrail_reset design notes

These notes keep each design failure met while the block was built, with
its cause and its fix. Every figure names its run (bench or deck, corner,
netlist), and the netlist is the schematic unless stated. A scratch deck ran
in a scratch folder while the block was sized and is not kept. The decks
that are kept are in `benches/`, and you can rerun any of them with
`make sim`.

## Device facts measured first

A scratch sweep of one device at every corner gives the off current at
W = 1 um, |Vds| = 1.2 V and Vgs = 0, and Vt at 100 nA x W/L (tt, 27 C
shown). At ff, 70 C the NMOS leaks 1.0 nA/um at 0.13 um and 7.3 nA/um at
0.5 um. Short NMOS and long PMOS leak least, and every length was chosen on
this table and on simulated trips, not on the short-channel threshold.

| L (um) | NMOS off (pA/um) | NMOS Vt (V) | PMOS off (pA/um) | PMOS Vt (V) |
|---|---|---|---|---|
| 0.13 | 26 | 0.38 | 46 | -0.38 |
| 0.5 | 243 | 0.22 | 5.1 | -0.36 |
| 1 | 276 | 0.19 | 3.3 | -0.35 |
| 10 | 109 | 0.14 | 1.3 | -0.34 |

## INV1's trip and the slope difference (design review R1)

INV1 (NMOS 4/0.13 um, PMOS 1.2/1 um) was swept against its own supply from
0.6 to 1.1 V before the divider was sized (scratch deck `dcchar`, DC, each
corner), with the trip read at VDD = 0.8 V. The slope difference is at
least 0.44 at every corner (budget 0.3). M1, long and weak (0.3/8.2 um),
carries most of the string's drop near release, so d1 rises 0.74 to 0.97 V
per volt of VDD while INV1's trip rises 0.24 to 0.41.

| corner | Vtrip1 at 0.8 V | dVtrip1/dVDD | dd1/dVDD at release | slope difference | quasi-static release |
|---|---|---|---|---|---|
| tt | 0.340 V | 0.31 | 0.87 | 0.57 | 0.816 V |
| ss | 0.374 V | 0.41 | 0.93 | 0.55 | 0.836 V |
| ff | 0.293 V | 0.24 | 0.74 | 0.51 | 0.819 V |
| sf | 0.382 V | 0.33 | 0.75 | 0.44 | 0.832 V |
| fs | 0.291 V | 0.28 | 0.97 | 0.71 | 0.829 V |

## First cut on the schematic

| what failed | cause | fix |
|---|---|---|
| A first INV1 (NMOS 0.5/10 um, PMOS 0.15/20 um, trip 0.21 V) held det_out at VDD for VDD below 0.22 V (DC sweep, tt). | With d1 = 0 the long NMOS's off current beat the very weak PMOS in subthreshold. | A short NMOS (least leakage) and a less weak PMOS (1.2/1 um). |
| A plain divider gave a slope difference under 0.1, a gain of more than 10 on any trip offset (scratch deck `dcchar`, tt). | Any INV1's trip line extrapolates to under 0.08 V at VDD = 0. | M1 long and weak, so that its falling on-resistance lifts d1's slope near release (R1). |
| On the 10 us ramp at ss, det_out sat at 0.52 VDD between 0.25 and 0.33 V (scratch deck `tran`, ss). | INV1's PMOS was too weak at 0 C to lift o1, and det_out's capacitance was mostly to n-wells on vdd while INV2's NMOS was off. | CD (10 fF, vdd to o1) and CO (13.5 fF, det_out to vss). |
| At 0.5/13 um, M1 delayed d1 by about 15 mV of VDD on the 10 us ramp at ss. | M1's gate area and on-resistance. | 0.3/8.2 um, the same W/L with less gate. The ramp shift at ss was then 21.7 mV (detector alone). |
| At sf, det_out rose above half VDD below 0.12 V on a 25 ms ramp. | INV2's short PMOS out-leaked its NMOS. | INV2 skewed low (PMOS 0.3/1 um). |
| With one pull-down M6, the 1 ms fall at ff asserted at 0.12 to 0.16 V (block alone). C1 followed VDD down. | Between cap_vdd - \|Vtp5\| and Vtn6, M5 conducts while M6 still sinks its current. | M6 as four short NMOS in series (the high threshold kept, the subthreshold current cut) and M5 at L = 5 um, which gave 0.23 V at ff. |
| With M9 at 0.15/2 um, C1 fell from 0.90 to 0.60 V in the 10 us hold at 0.10 V and to 0.46 V on a 1 ms fall (latch alone with a 9.6 pF C1, tt, scratch decks). | M9 lifts pl5 above the fallen rail, and the PMOS of INV3 and INV5 (n-well on vdd) pass it on into vdd, so M9 runs at full current from cap_vdd. | A weaker M9, now 0.15/10 um, the weakest single device within the model's range. M8 and MB carry the reset. |
| In the 10 us hold at 0.10 V, latch_out rose to 0.14 V once bo fell (latch alone, ss, scratch decks). | The falling rail drags pl5 (low in the set state) below vss through C0 and the PMOS well junctions, and at ss nothing lifts it below 0.45 V. | C0 from 13.5 to 6 fF, INV3's PMOS from 0.3 to 0.8 um, M8 from 0.15/1 to 0.6/0.5 um. latch_out then peaks at 44 mV. The smaller C0 left power-up at ss near its limit (next row). |
| In the first full sign-off run, release_10us at ss read 0.40 V, "never asserted". | Below about 0.4 V at ss, 0 C nothing in the latch conducts, latch_out sat at half VDD, and the load's gate capacitance held por_out_b at 0.55 VDD (bench ramps, ss, traced by hand). | CB, 24 fF from vdd to b2 in the buffer. b2 rides up with VDD, and INV13's NMOS holds por_out_b low until the latch decides near 0.43 V. release_10us at ss was then 0.864 V. |
| ramp_1ms, tt, mismatch sample 27 rose through VDD/2 at 0.816 V, fell back and rose again, so it had no value. | As INV1 trips, o1's fall kicks d1 down by some 40 mV through INV1's gate-drain capacitance, back below the trip. det_out gave a 20 ns runt pulse and the latch half set. | CF, 13.5 fF from det_out to d1, kicks d1 up by about 0.3 V as det_out rises, so the trip regenerates into one edge. |
| A window starting at 0 s was not covered, and the measurement rightly stopped. | ngspice drops the first point of a uic transient, so the first runs wrote time from 2 ns. | Every schedule opens with 1 us at 0 V before its ramp. |

### C1 rose to the rail at ff

With M4 alone (0.15 um wide, 0.13 to 10 um long), cap_vdd reached 1.25 to
1.32 V after 10 ms at 1.32 V, ff, 70 C (scratch deck `chg`), because the
diode goes on charging C1 in subthreshold. A droop to 0.88 V could then fire
the detector (R4), and a weaker M4 alone loses the floor at ss. The fix is
M10, an off NMOS from cap_vdd to bo that leaks 38 times more at ff, 70 C
than at tt and 2,500 times more than at ss, 0 C, with M4 at 0.15/100 um.
cap_vdd after 10 ms at 1.32 V is then 1.04 V (ff) and 0.99 V (fs), and the
floor at ss 0.82 V (block alone). M10's source is bo, so it stops draining
C1 once bo is asserted. M4 is now 0.15/10 um ("Timestep too small at release
and at assertion").

### The 1 us fall did not assert

In the first integration (bench brownout, tt), bo rose at VDD = 0.37 V on
the 1 us fall and latch_out fell at once, but por_out_b stayed at VDD
through the fall and the 10 us hold at 0.10 V, so assert_1us had no value.
The output chain was too slow at a low rail. The buffer's one chain ran through det_en, which carries M1's long gate, and
at a 0.1 V rail its stages carry picoamperes and need hundreds of
microseconds (far more at ss, 0 C). det_en and por_out_b now take two
branches from latch_out, and MB, an NMOS on por_out_b gated by bo, was
added. bo sits near cap_vdd (0.6 to 0.9 V) during a brown-out, so reset
asserts within nanoseconds whatever the rail. This adds bo to por_buffer's
ports (after latch_out), a change to the plan's port list. assert_1us was
then 0.347 V and assert_1ms 0.327 V (bench brownout, tt).

### Timestep too small at release and at assertion

In ramp_1ms (tt, 100 mismatch samples) and later whole sign-off runs, one to
five runs in about 150 stopped with "timestep too small ... node vdd",
always where a trip or the latch switches (the release on a ramp, the
assertion on a 1 ms fall). Each of these was judged by a whole run:

- M4, one 0.15/100 um device (ten times the longest length the kit's model
  is made for), split into ten 0.15/10 um in series. The failed samples ran
  and others failed.
- gear and the trapezoidal rule, reltol 1e-4 and 1e-3, abstol 10 fA with
  vntol 0.1 uV, trtol 20, maxord 1, KLU, rshunt 1 Tohm. Each ran the failed
  runs and failed others.
- Every cap_cmim (55 mohm in series with its capacitor) made ideal in a
  scratch copy. Runs still failed, so the kit's MIM model is not the cause.
- The traced failures sat on the inner nodes of the 10-device stacks of M4
  and M9 (also 0.15/100 um), nodes of femtofarads and picoamperes.

M4 and M9 are now single 0.15/10 um devices, within the model's range. The
harness uses the tolerances that the kit's maintainers advise for such
trouble (gear, reltol 5e-3, vntol 50 uV, abstol 10 pA, rshunt 100 Gohm,
from the IHP Open PDK thread "SG13G2_IOPad ngspice transient trouble with
diode instance"). rshunt adds about 10 pA a node at 1.2 V, which can only
raise the idle figure. The stronger M4 raises cap_vdd before a fall at tt
from 0.89 to 0.97 V, and the early brown-out then asserts at tt (0.198 V,
bench early_brownout). Two runs of a whole sign-off still stopped where
INV1, INV2 and CF regenerate (mismatch sample 57 of ramp_1ms at tt, and
ripple at ff on its power-up ramp), and trtol 1 stopped both at the same
place. CF at 2 x 2 um instead of 3 x 3 um gave the runt pulse back (sample
62) and more stops, so CF stays at 3 x 3 um. Both rows went on the pending
list with the figures of the runs that finished.

## Second stage: closure on the schematic with wire loads

Every net of each block and of the top now carries an estimated wire load
(design review R14), and the top has CV, a 200 fF cap_cmim on vdd (R21).

### The latch's set was a race (R12, R23)

In ramp_1ms (100 samples, tt), sample 50 released, fell back and released
again. ramp_1ms now prints the set margin, pl4 when pl3 closes M2 less
INV3's trip (read where pl5 falls through VDD/2), which was 31 mV at tt
nominal. pl3 closed M2 three minimum gates (about 3 ns) after INV3 tripped,
while det_out was still rising, and det_en turned M1 off about 35 ns later,
two gates after latch_out. Where det_out was slow, the latch was left near
its metastable point. The delay chain is now slow in the set direction only
(INV6's PMOS and INV7's NMOS 2 um long, loading C6 and C7 of 13.5 fF), so M2
stays open about 15 ns after INV3 trips. det_en comes from pl3 through INV9
and INV10 in the latch, so M1 turns off only after M2 has closed, and det_en
moved from the buffer's ports to the latch's. The set margin was then 191 to
304 mV at tt, ss, sf, fs, ss_rbcs and ff_rwcs nominal (1 ms ramp), and 100
of 100 tt samples released once (least margin 191 mV where the edge was
resolved).

### The integrator stepped over the whole release

In ramp_1ms at tt and ff, one time step of 16 to 27 ns held det_out's whole
pulse, pl4's rise and the latch's set, so neither diagnostic could be read,
and tt sample 87 stopped at release ("timestep too small ... node vdd").
ngspice's default chgtol (1e-14 C) is more charge than a node of a few
femtofarads holds, so those nodes never limited the step. ramp_1ms runs with
reltol 1e-3, trtol 1 and chgtol 1e-17 C. Sample 87 then runs to the end, and
about 90 of 100 samples resolve both diagnostics, at about 5 s a sample. In
about 10 of 100 the step still spans the edge and the diagnostics print "no
value" (the release figure is unaffected).

Bench ripple (ff, 1.08 V, with wire loads and CV) still stopped at its
power-up release (7.26 us, the 10 us ramp) with the harness's reltol 5e-3,
and chgtol 1e-17 C alone stopped at the same point. The harness now runs
every bench with reltol 1e-3, trtol 1 and chgtol 1e-17 C. The ripple run then
ends with min_ratio 0.9978, and brownout at tt takes 94 CPU s against 80.

## Second stage: the drawn block

Each leaf is drawn by its own Magic script in layout/ from the kit's device
generators. layout/magic_common.tcl holds the idioms they share (a device
from the kit's generator procedure, placing, painting, via stacks, labels).
Results are signoff's DRC (the kit's KLayout deck) and LVS on the GDS that
`make gds` writes, unless stated.

| what failed | cause | fix |
|---|---|---|
| Under `magic -dnull`, `magic::gencell` painted the device into whatever cell held the box. | gencell does not work in batch. | Each device is made with the kit's `sg13g2::<device>_check` and `_draw` on a cell of its own, all before the parent is opened, then placed with `getcell`. |
| LVS found no resistor in the detector. Marking only the heads gave DRC Rhi.a and Rhi.f and two short resistors. | Magic writes rhigh without EXTBlock (111/0) and nSD (7/0). | tools/gds_fix.py adds both over heads and body in every rhigh cell, grown 0.18 um as Magic grows pSD, and `make gds` runs it. |
| Units 1.0 um apart then failed EXT.b. | The per-unit EXTBlock shapes were 0.14 um apart. | The row is drawn at 0.8 um pitch, where they overlap. |
| M1.d on 0.063 um2 of Metal1 at the detector's M1 drain and INV2's PMOS drain. M2.d on a rhigh head's 0.133 um2 Metal2 stub and the buffer's small NMOS source stub. The latch's pads were only their via's 0.3 um Metal2. | Small generator stubs. | A patch on each (0.75 x 0.21 um Metal1, stubs grown to 0.36 x 0.445 um, 1 x 1 um pads). |
| A 1.7 um TopMetal1 strip joining two top plates left a 1.35 um notch (TM1.b, detector CO and CF) or a 1.12 um step (TM1.a, latch C2). | Notches beside MIM plates. | One TopMetal1 rectangle over both plates and the gap, and a strip along the plate's full height. |
| Magic's own check flagged Via4 0.1 um from the MIM edge of the latch's C7 and C0 (MIM.i, 0.81 um). | The kit's deck does not check it. | The capacitors moved and are reached by Metal5 tabs, every Via4 at least 0.9 um from a MIM. |
| Magic's own check found M1.c1 on por_bod's ntap. | Its Metal1 was exactly the contact's size. | Metal1 0.05 um longer at each end. |
| Extraction gave 3.5 fF between the latch's pl3 and pl5. | Their Metal2 tracks ran 20 um side by side 0.25 um apart. | The pl3 track moved up 0.45 um, which gives 1.36 fF. |
| The deck reported M1.e for a narrow line beside a wide one, but nothing for two 2 um Metal1 lines 0.21 um apart, two Metal2 lines 0.22 um apart or two 11 um Metal3 plates 0.5 um apart (scratch cells). | The kit's deck misses the spacing between two wide lines. | tools/gds_rules.py measures them. C1's Metal5 plates sit exactly 0.6 um apart (Mn.f, 0.6 um), and it prints 0.600. |
| ramp_1ms on the extracted top at tt stopped in post ("vector v(xdut.xlat.pl3) missing"). | The flat extracted netlist names the net xlat_pl3. | pormeas looks an inner net up under its flat name when the hierarchical one is missing (test cases raw_flat_inner_name, raw_inner_name_missing). |
| ss mismatch sample 36 (ramp_1ms, extracted) printed a set margin of 0.3 mV. | One 24 ns step held the whole set, so both crossings were interpolated inside it. | A diagnostic crossing counts only where its step is at most 2 ns or a quarter of the interval read, and otherwise prints "no value". |

**Wire loads against extraction.** The estimates were low on the latch. The
extracted per-net capacitance against the estimate is pl5 9.2 fF (1), bo
5.9 fF (1), pl3 4.9 fF (1) and pl4 5.3 fF (1), and in the detector d1
4.4 fF (2) and o1 4.6 fF (1). por_bod's cap_vdd gets 42.6 fF from its
TopMetal1 bridges, beside 9.7 pF. On the whole extracted top at tt the
release moved from 0.8165 V (schematic with wire loads) to 0.8158 V
(ramp_1ms), and the set margin from 232 to 221 mV.

### A false partial set at ff

In make mismatch-corners at ff, sample 45 (ramp_1ms, extracted) rose at
0.828 V, fell back and rose again 50 ns later. In one 11 ns step, with
det_out still at 0.04 V and sliding up, pl4 jumped to 0.32 V and pl5 fell to
0.44 V before the latch fell back. The trip's slow slide (R13) had only CF's
decaying kick and no DC hysteresis, and the detector alone let det_out fall
back 80 to 250 ns after rising (first cut, det_en held low). MH, an NMOS
across R1's last unit gated by det_out, lets a rising det_out lift d1
further. Sample 45 then released once at 0.8262 V (the same run by hand with
MH added to the extracted netlist), and the release at tt, ss and ff moved
by less than 1 mV (ramp_1ms, extracted).

## The corner crossings, run once (outside CI)

Each block's shortest bench ran at the crossings that the seven corners
leave out (`signoff sim signoff/perrail_reset.toml BENCH --corner C --at
...`, schematic with wire loads, the first-cut detector without MH, the
latch as in "The latch's set was a race"). ramp_1ms covers the detector and
the latch, early_brownout the brown-out detector and the buffer (assertion
20 us after release, then recovery), and idle the leakage of all four.

| crossing | ramp_1ms vrel (V) | edge (ns) | set margin (mV) | early_brownout assert / rearm (V) | idle (nA) |
|---|---|---|---|---|---|
| ss, 70 C, 1.08 V | 0.8814 | 25.3 | 261 | 0.100 / 0.8957 | 1.19 |
| ff, 0 C, 1.32 V | 0.7858 | 9.8 | 546 | 0.308 / 0.7956 | 6.68 |
| ff, 70 C, 1.08 V | 0.8247 | 15.1 | 288 | 0.170 / 0.8296 | 26.7 |
| ss, 0 C, 1.32 V | 0.8347 | 38.0 | 191 | 0.100 / 0.8620 | 1.09 |
| ss_rbcs, 70 C (1.2 V; idle also 1.32 V) | 1.0720 | 13.2 | 380 | 0.100 / **1.0773** | 1.41; 1.73 |

Every block works at every crossing. At ss_rbcs, 70 C the release is 1.07 V,
over 1.02 V, through the rhigh dependence (R17, R22). stress_recovery
already holds that case, since stress runs at 1.32 V and 70 C at every
corner, and it went on the pending list. A first-cut run at ff_rwcs, 0 C
(ramp_1ms, first latch) gave 0.6348 V, under 0.65 V, also pending. The idle
current at ff, 70 C, 1.08 V (26.7 nA) is no row's case, because
idle_current is at tt, 1.2 V, 27 C only, and the hot stretch row at ff,
1.32 V, 70 C allows 200 nA.

| what failed | cause | fix |
|---|---|---|
| In ramp_1ms at fs and ff, set_margin_mv read 15 mV at fs and edge_ns 6.2e5 ns at ff. | The crossings were taken from the window's start, where at a rail of a few tens of mV pl5 dips below VDD/2 and det_out passes 10 % of VDD. | Both diagnostics start where VDD reaches 0.4 V (the release figure's floor). The edge runs from the last 10 % crossing before the first 90 % one, and the set from the last fall of pl5 before pl3 rises. fs then read 304 mV (test cases edge_after_floor, set_margin_after_floor). |

In make mismatch-corners at ss_rbcs, sample 58 (extracted, before MH)
stopped at release with "timestep too small ... node vdd" at 0.932 ms. With
MH all 100 samples ran, but each sample's draw changed with the added
device, so this is no proof that MH cured it. The one stop left was ff
sample 25 (pending).

## The release against rhigh's absolute value (R17, R22)

### Three attempts, none kept

These runs are on the detector alone with det_en held low, whose release
tracks the block's within 5 mV (1 ms ramp). With rhigh at typical the first
cut spans 0.712 V (ff) to 0.929 V (ss) at 27 C, so the MOS corners alone
take the +-110 mV budget, and rhigh from 920 to 1,800 ohm/sq at tt moves the
release 222 mV.

1. M1 as a 2/0.5 um switch and a diode-connected PMOS (5.3/1 um) in the
   string, R1 6 units and R2 16 (or 3 and 19). The rhigh dependence fell to
   51 to 69 mV, but ss and ff moved +159 to +196 and -189 to -246 mV from
   tt (ss_rbcs +227, ff_rwcs -304 mV). The release becomes about
   Vtn + |Vtp|, which rises at ss and falls at ff, and the diode's drop
   falls about 110 mV over 0 to 70 C. Dropped.
2. A weak M1 (0.8/8.2 um) beside a diode (12.8/1.06 um), R1 5 units, R2 17,
   INV1's PMOS 0.75/1 um, the best of a 60-step search. rhigh moved it
   119 mV, ss +155 mV and ff -152 mV. The slope that M1 adds to d1 is bought
   with rhigh dependence, about 350 mV per unit of ln R for 0.25 of slope.
   Dropped.
3. One to three rhigh units as source resistance under INV1's NMOS, to lift
   the trip with rhigh. At 1,800 ohm/sq the release fell further (0.65 to
   0.66 V against 0.736 V) and ff never tripped. Dropped.

A faster det_out for R13 (INV2 at 2/0.13 and 1/0.5 um, CO and CF at 2.6 um,
a hysteresis NMOS across the lowest R1 unit) edged in 6.6 ns (tt) and
7.4 ns (ss) on the detector alone, but lowered the set margin in the block
(first latch), so it was reverted. The first cut's detector stayed, with the
crossings' figures and missed rows on the pending list.

### Attempt 4 (third stage): the release made a ratio

On the schematic this attempt met every row that was run, and it was not
adopted in the third stage. Its scratch decks run the detector alone (det_en low, VDD swept
0.2 to 1.32 V, DC), with the MOS corner set by the section's parameters and
rhigh by its sheet value, at the corner's temperature. The first cut gives
ss_rbcs 1.003 V, ff_rwcs 0.658 V and 1.078 V at ss_rbcs, 70 C there, within
7 mV of the block's runs. Three topologies were tried, with INV1's sizes
varied inside them.

| candidate | sizes | ss_rbcs | ff_rwcs | ss_rbcs, 70 C | rhigh bcs to wcs, tt | outcome |
|---|---|---|---|---|---|---|
| a. M1 a mirror of a replica branch (PMOS diode MR, RR units to det_en) | M1 = MR = 1/8.2 um, RR 10 units, R2 14, first-cut INV1 | 1.045 V | 0.665 V | 1.037 V | 104 mV (first cut 167 mV) | developed (steps below) |
| b. an NMOS (0.15/10 um, gate vdd) under an 8-unit R2 | as named | 1.060 V | 0.670 V | | 102 mV | dropped |
| c. M1's gate on an rhigh divider from vdd to det_en (alpha VDD, VDD at det_en high) | alpha 0.3, M1 1/8.2 um | 1.033 V | 0.693 V | 1.065 V | 123 mV | dropped |
| c, second sizing | alpha 0.2, M1 0.6/8.2 um, INV1's PMOS 0.15/0.13 um | 0.981 V | 0.681 V | 1.043 V | 145 mV | dropped |

In a, the rhigh dependence left is MR's overdrive at a current that is 1/R,
and INV1 amplifies all of it. b was meant to raise the release with rhigh
and lower it at ss, but at typical rhigh it gave ss 1.007 V and ff 0.711 V
(first cut 0.906 and 0.727 V), because the NMOS's on-resistance rises with
temperature and ss is cold, ff hot. c suffers a PMOS threshold gain of
1/(1 - alpha). INV1 alone resized in the first cut (PMOS 0.15/0.13 um, a
trip that follows Vtn - |Vtp| and moves -1 mV at ss, 0 C and -19 mV at ff,
70 C from tt, against +34 and -47 mV) gave ss_rbcs 0.931 V, ff_rwcs 0.659 V
and 1.042 V at ss_rbcs, 70 C.

The decisive run crossed the divider curves with a fixed trip of 0.25 to
0.30 V instead of INV1 (the same DC data). The first cut's ss_rbcs and
ff_rwcs then lay 155 to 168 mV apart (345 mV with INV1), and candidate a's
162 to 183 mV. INV1's trip rises 0.3 to 0.4 V per volt of its own supply, so
every release shift is fed back through the trip with a gain of
1 / (1 - s / slope of d1), 1.6 to 1.9, and its NMOS-borne corner shift adds
to M1's. Candidate a was developed in these steps:

- a2. INV1's pull-up is a copy of MR (gate on the replica), so the trip no
  longer rides on VDD (ss_rbcs 0.999 V, ff_rwcs 0.611 V). The trip then
  follows MN's threshold alone (d1 at release 0.19 to 0.41 V).
- a3 to a6. MB, an NMOS diode under R2, cancels MN's threshold, so INV1
  trips where I(M1) R2 = n UT ln N. With MN and MB at 1 um and N = 16 the
  seven corners gave 0.681 to 0.814 V and rhigh 22 mV at tt (DC). In the
  block the 25 ms ramp at tt released at 0.40 V (bench ramps), since MN
  (Vt 0.19 V at 1 um) out-leaked MP and the keeper and por_out_b rose with
  VDD from 0.2 V. At ff, 70 C MB's diode voltage fell to a few UT (ff_rwcs
  0.649 V with 32/1 um). MN and MB at 0.13 um gave 0.799 to 0.925 V (DC).
- a7 (RR 19 units of 0.5 x 20 um, MR 4 fingers of 1/1 um) met every row
  that was run (bench ramps, tt to ff_rwcs, 10 us and 25 ms, 0.7743 to 0.8932 V, shift
  at most 15.3 mV, stress_recovery 0.89 V at ss_rbcs and 0.8064 V at
  ff_rwcs at 1.32 V, 70 C, ramp_1ms at tt 0.8285 V, idle 2.942 nA). But d1
  rose only 0.24 V/V against INV1's 0.04 to 0.06 (scratch deck r1), a slope
  difference of 0.18 to 0.21, under R1's 0.3. Not kept.
- a9. MB of 16 fingers (N = 64) and MR of 0.5/4 um fingers, so that MR's
  Vsg carries more of the level and R2 / RR rises, gave a slope difference
  of 0.31 to 0.37. With RR as nine 0.5 x 20 um units and MH shorting one,
  the 25 ms ramp at ss stopped with "timestep too small ... node vdd" at
  18.96 ms (VDD 0.82 V, the release). With RR as 18 units of 0.5 x 10 um
  (MH shorting 1/18) it ended, and that was kept.

The candidate is MR as 4 fingers of 0.5/4 um with M1 one such finger, RR 18
rhigh units of 0.5 x 10 um to det_en, R2 14 units of 0.5 x 20 um, MB 16
fingers of 4/0.13 um, MN 4/0.13 um, MP a copy of MR, a 0.15/10 um keeper,
and MH across RR's last unit, with INV2, CD, CO and CF as before. Bench ramps
gave the release below.

| corner | 10 us ramp | 25 ms ramp | shift |
|---|---|---|---|
| tt | 0.8476 V | 0.8399 V | 7.7 mV |
| ss | 0.8387 V | 0.8197 V | 19.0 mV |
| ff | 0.8623 V | 0.8663 V | 4.0 mV |
| sf | 0.7829 V | 0.7722 V | 10.7 mV |
| fs | 0.9148 V | 0.9132 V | 1.6 mV |
| ss_rbcs | 0.8728 V | 0.8635 V | 9.4 mV |
| ff_rwcs | 0.8110 V | 0.8062 V | 4.7 mV |

Bench stress at 1.32 V, 70 C rearmed at 0.9411 V (ss_rbcs) and 0.8096 V
(ff_rwcs) and asserted at 0.4244 and 0.3858 V. ramp_1ms at tt nominal gave
0.8366 V, an edge of 19.7 ns and a set margin of 247 mV, and idle at tt
2.84 nA (1.2 V, 27 C) and 7.96 nA (1.32 V, 70 C). The slope difference was
0.31 to 0.35 at the seven corners (scratch deck r1). The attempt took 58
ngspice runs. The mismatch samples, brownout, droop, ripple, early_brownout,
brownout_slow and anything extracted were not run with it, and the layout
still drew the first cut (it needed MR, MP, the keeper, MB of 16 fingers of
4/0.13 um, M1 at 0.5/4 um and 18 RR units of 0.5 x 10 um).

It was not adopted in the third stage. It was no longer the specification's
detector ("an rhigh divider gated by PMOS M1 drives a skewed inverter INV1")
nor the model's form ("the divider ratio, M1's on-resistance and INV1's
trip"). Its slope difference (0.31 to 0.35) left less margin on mismatch
than the first cut's 0.44 to 0.71. The block would also have had to be
redrawn, with every extracted row, the mismatch set and the model rerun. The
first cut stayed, and stress_recovery at ss_rbcs stayed pending until the
fourth stage ("Fourth stage").

## Third stage: the model

The model (pormodel) takes every parameter from a leaf simulated alone at
the corner, on the netlist that signoff gives the command bench model
(extracted in the sign-off). The first cut's leaves were the divider with M1
on and det_out held low, the string with M1 off and r0 forced, INV1's trip
with d1 forced at each supply, the detector's lag on a 10 us ramp, por_bod
with cap_vdd forced, the latch's draw on cap_vdd through M9, the buffer's
reset level, C1, and C1's level after the power-up ramp. The figures are in
doc/model_corners.csv and doc/model_points.csv (make model-sweeps, all seven
corners, extracted).

One 0.5 x 20 um rhigh unit into an ideal noiseless 59 kohm at 0.5 V (tt,
27 C, SPARSE, no KLU) shows that rhigh makes noise in .noise. Its white
floor at 1 GHz is 15.33 nV/sqrt(Hz), against 15.62 from 4kTR of its
simulated resistance, and at 1 kHz it adds flicker noise (61 nV/sqrt(Hz),
against 15.6 with ideal resistors only). The model bench repeats the check
at every corner (model.json, rhigh_noise_floor).

| what failed | cause | fix |
|---|---|---|
| With the fault divider_tap_misplaced at ss_rbcs the bench stopped ("delay: det_out never rises through VDD/2"). | The static root is 1.149 V, above the corner's 1.08 V, so the detector-alone lag ramp to 1.08 V never tripped. | The lag is measured on a ramp to 1.32 V, the top of the supply range, and scaled by the ramp rate of the case modelled. |
| A fall started "asserted", and no brown-out level was found at any corner. | With latch_out at VDD, MB alone cannot pull por_out_b to VDD/2 above about 1.1 V (it needs bo above VDD), and the first model read that as "no level" and then as 0 V. | The buffer's reset level is infinite there, because the latch's M8 resets first at a high rail, and 0 only where the buffer cannot hold por_out_b up even with bo at 0. |
| The model bench took 88 CPU-s a corner, over its 60 s budget. | A scipy grid interpolator called at every step of the fall integration, and a 1 mV trip sweep over 0 to 1 V (14 s). | Bilinear interpolation on the sweeps' uniform grids, the trip swept over 0.1 to 0.7 V and a 10 mV cap_vdd grid. 28 CPU-s a corner (7 corners in 198 CPU-s). |

**The brown-out level is static and misses bo's own lag on fast falls.** The
model asserts when bo(VDD, Vc), the DC level that M5 and the M6 stack give,
reaches the buffer's reset level. On 1 ms falls and slower it is within 3 to
19 mV of the transistors. On the 25 ms fall to 0.25 V it finds the assertion
at ss, sf and ss_rbcs (0.8 to 6.3 mV off) and none at the four corners where
the transistors have none. On 1 us falls it is 56 to 254 mV high (0.454 V
against 0.201 V at ss), because M5 (0.15/5 um) charges bo's few fF in
hundreds of ns. These are figures of the first por_bod. With the
twelve-device M6, 1 ms falls are within 0.5 to 9.2 mV and 1 us falls 67 to
276 mV high (make model-sweeps). The brownout deck run by hand with its fall
time changed (tt and ss, extracted) asserts at 0.450 and 0.439 V on 100 us
falls (model 5 and 35 mV high) and at 0.439 and 0.365 V on 10 us falls
(model 32 and 109 mV high). This is not fixed, since the rows are the
transistors'. The datasheet reads the model's curve for falls of about
100 us and slower, and says so.

## The 25 ms fall (stretch row brownout_25ms) and por_bod's budgets

This attempt took on two pending items, the plan's unmeasured brown-out
budgets and the 25 ms stretch fall, which asserted at ss, sf and ss_rbcs
only (bench brownout_slow, extracted). Runs are `signoff sim` on the whole
top, schematic, unless stated. Device figures are from scratch DC sweeps of
single devices and stacks at each MOS corner and its temperature.

| corner | \|Vtp5\| at 100 nA x W/L (3 nA), body at source | Vtn7 at 15 nA, Vds 0.1 V |
|---|---|---|
| tt | 0.344 V | 0.190 V |
| ss | 0.428 V | 0.299 V |
| ff | 0.232 V | 0.065 V |
| fs | 0.349 V | |

### Budgets measured on the first cut (four-device M6)

**C1's droop over 1 ms at ff, 70 C.** Bench droop at ff (10 ms at 1.32 V,
then 1.08 V) gives cap_vdd 1.1387 V at the end of the hold, 1.1375 V after
the step and 1.0155 V 1 ms later, a loss of **122.0 mV** against the plan's
50 mV. The same 1 ms loses 101.1 mV at ff_rwcs, 53.1 mV at fs, 14.9 mV at tt
and 10.6 mV at ss (candidate A's droop runs, whose cap_vdd at ff matches to
0.1 mV). M10 leaks 0.89 nA at ff, 70 C (Vds 1 V, DC sweep), which sets the
ceiling, and the bench's rshunt (100 Gohm on each of C1's ten nodes) adds an
estimated 0.1 nA at 1 V at every corner.

**The ceiling.** cap_vdd - |Vtp5| after that hold is 1.1387 - 0.232 =
0.907 V at ff, over the plan's 0.80 V, and 1.0653 - 0.349 = 0.716 V at fs
(candidate A's run). The droop row holds anyway (min_ratio 0.9968, bo_max
2.8 mV at ff), because the stack, not the ceiling, holds bo at 0.88 V. The
two budgets pull M10 opposite ways.

**bo clearing on the recovery** (bench brownout, vdd 1.2 V), from VDD
passing cap_vdd - |Vtp5| to bo below Vtn7. The 0.2 us budget is missed
after both 1 ms falls and the 1 us fall at ss. The pull-down sets the
clearing, not M5, since at VDD 0.2 to 0.5 V the stack carries nA. bo still
clears at least 0.36 V below the release, so the recovery release stays
within 0.99 V (0.829 to 0.858 V).

| corner, fall | M5 off at VDD | bo below Vtn7 at VDD | time | rearm |
|---|---|---|---|---|
| tt, 1 us | 0.447 V | 0.413 V | 310 ns before | 0.8293 V |
| tt, 1 ms | 0.183 V | 0.358 V | 1.59 us | 0.8293 V |
| ss, 1 us | 0.369 V | 0.493 V | 1.13 us | 0.8581 V |
| ss, 1 ms | 0.185 V | 0.475 V | 2.64 us | 0.8581 V |
| ff, 1 us | 0.519 V | 0.341 V | 1.61 us before | 0.8295 V |
| ff, 1 ms | 0.164 V | 0.237 V | 0.67 us | 0.8295 V |

### Why the 25 ms fall did not assert

On a slow fall C1 can give only what it loses while it follows the rail,
9.7 pF x 38 mV/ms = 0.37 nA. Once M5 passes that, cap_vdd tracks VDD at a
fixed offset (0.25 V at tt, M5 at about 0.19 nA, the rest to M9, M10 and
rshunt), and bo rises only where the stack sinks less. The two currents set
the assertion level, and M5's size and C1's stored level do not. At tt the
four-device stack sank what M5 gave down to the bottom (bo 25 mV at VDD
0.25 V). At 70 C M10 also drains C1 faster than the rail falls, so cap_vdd
stays below VDD for the whole fall and M5 never conducts (ff 0.159 V at VDD
0.25 V in candidate A's run, set by M10 and M4 alone). The table gives the
stack current with bo at 0.3 V (DC sweep).

| corner | VDD 0.25 V: 4 / 8 / 12 in series | VDD 0.30 V: 4 / 8 / 12 in series |
|---|---|---|
| tt | 0.37 / 0.18 / 0.12 nA | 1.51 / 0.74 / 0.49 nA |
| ss | 4.5 / 2.2 / 1.5 pA | 24 / 12 / 7.7 pA |
| sf | 26 / 13 / 8.4 pA | 130 / 63 / 42 pA |
| ff | 12.3 / 6.0 / 4.0 nA | 38 / 19 / 12 nA |
| fs | 4.4 / 2.1 / 1.4 nA | 14.5 / 7.1 / 4.7 nA |

### Candidate A, kept: M6 as twelve minimum NMOS in series

brownout_slow asserts at tt at **0.2671 V** (extracted top 0.2663 V), ss
0.3735 V, sf 0.3444 V and ss_rbcs 0.3569 V, and still at none of ff, fs and
ff_rwcs (cap_vdd ends at 0.159 V at ff and 0.245 V at fs, under the rail).
The binding rows at all seven corners hold: brownout_1us at least 0.2984 V
(ss), brownout_1ms at least 0.2722 V (ff, 0.2335 V with four), recovery
0.6682 to 1.0085 V, droop at least 0.9953 and ripple at least 0.9977 (bo_max
at most 15.8 mV and 8.8 mV), stress_brownout at least 0.3952 V (fs), and
idle_current 2.242 nA (tt). stress_recovery at ss_rbcs is 1.0783 V with and
without the change (rhigh, pending).

On the extracted top, brownout at ss gives 0.1985 V on the 1 us fall (0.2006 V
in the last sign-off) and 0.4553 V on the 1 ms fall, and at ff 0.3756 and
0.2715 V. The plan's 0.20 V target is now missed by 1.5 mV at ss, with the
row's floor at 0.10 V. The cause was not traced. The clearing is slower.
After the 1 ms falls bo clears at VDD 0.402 V (tt, 1.97 us), 0.514 V (ss,
2.99 us) and 0.281 V (ff, 0.97 us), and after the 1 us fall at ss at 0.530 V
(1.46 us), with the releases unchanged. M6e..M6l are drawn in two rows at
y 30 and 31.4 um of the MOS strip with a substrate tie of their own, and M6l
goes to vss through a via stack onto C1's bottom plate. The cell keeps its
outline and area (8,246.8 um2). DRC and LVS of all five cells pass
(`signoff run signoff/perrail_reset_layout.toml --only drc,lvs`), and `make
gds-rules` meets every rule (por_bod LU.b at most 2.45 um).

### Candidate B, not kept: A without M10

C1 alone holds above a 25 ms fall at 70 C, but nothing asserts. At VDD
0.25 V cap_vdd is 0.373 V (ff) and 0.494 V (fs), and bo only 1.7 and 5.4 mV
(brownout_slow, ff and fs). M5 passes what C1 can give, and twelve in series
sink 4.0 nA (ff) and 1.4 nA (fs) at that rail, 4 to 11 times the 0.37 nA.
Without M10 the ceiling also rises, so B was dropped after those two runs.

### What is left for 70 C

On a 25 ms fall a 10 pF C1 gives bo at most 0.37 nA, less the bench's rshunt
(about 0.3 nA). To assert at 0.25 V the pull-down must sink less than that
at VDD 0.25 V and 70 C and still hold bo at 0.88 V. That is 5 (fs) to 13
(ff) times less than twelve short NMOS in series, or at about 1/N some 60 to
160 devices, which no series stack in this strip can give. The 70 C corners
need a pull-down or a detector that does not lean on C1's current during the
fall. This attempt used two of its three candidates and 53 ngspice runs (5 DC
sweeps, the rest bench runs).

### Stops after the twelve-device M6

With twelve in series, the sign-off's brownout_slow at ss_rbcs stopped with
"timestep too small ... node vdd" at 24.29 ms during the fall (extracted, a
stretch row, so no binding row lost a value). make mismatch-corners stopped
ss samples 6, 63 and 79 at release (0.766 to 0.769 ms) and ff sample 7
(0.619 ms), where the four-device M6 had stopped only ff sample 25. These are
the same kind as before (node vdd, at the release edge), and since added
devices change every sample's draw, the stopping sample moves. The schematic
runs of the change had not shown them. Not fixed, and pending
(mismatch_stops, stretch_brownout_25ms).

### A larger CV did not end the stops at the trip (attempt, reverted)

Each stop was rerun by hand with only CV changed in the run's extracted
netlist (same seed, same draws). With CV at 25 um (about 0.95 pF, against
11.5 um and 200 fF), ss samples 6, 63 and 79 and the 25 ms fall at ss_rbcs
ran to the end (vrel 0.8290, 0.8285 and 0.8258 V, the fall asserting at
0.3531 V against the model's 0.354 V), and sample 6 with 200 fF stopped again
at 0.7688 ms. CV was then drawn at 25 um above the detector (DRC and LVS
passed after a move for TM1.b, the TopMetal1 spacing to CD), and make
mismatch-corners stopped ss sample 95 and ff samples 11 and 57 instead, while
ff sample 50 released, fell back and released again. ff sample 50 rerun by
hand with only CV changed in the 200 fF extraction released once (0.8213 V),
with its set margin and det_out's edge unresolved by the simulator's steps,
so these runs do not settle the set in that sample. The stops move with any
change and are not cured. A finer time step across the trip would be the
next attempt. CV went back to 200 fF, and the stops stayed pending
(mismatch_stops, stretch_brownout_25ms).

## Fourth stage: the detector set by ratios

The first cut's release rode on rhigh's absolute value (design review R17,
R22), so the detector is now attempt 4's form, rebuilt and resized. The
datasheet ("How it works") describes it and its release,
VDD_rel = Vsg(MR) + (RR/R2) / (mirror ratio) x dVgs(MN, MD).

Unless a bench is named, the runs below are scratch decks on the detector
alone (DC, det_en at 0 V, VDD swept 0.2 to 1.32 V, release where det_out
passes VDD/2) at every crossing of tt, ss, ff, sf and fs MOS with typ, bcs
and wcs passives at 0, 27 and 70 C. The device rows of spice/por_detector.sp
(RR, R2, MR, M1, MP and MD) were typed out by that scratch sizing script,
which is not kept, and the file has been edited by hand since.

| what failed | cause | fix |
|---|---|---|
| Attempt 4 as recorded did not reproduce. With MP as one MR finger the rebuilt detector released at 0.755 V at tt. | The record implies MP as four fingers (step a9, N = 64). | MP as four fingers. It gave 0.8615 V at tt and 0.879 and 0.953 V at ss with bcs passives at 0 and 70 C, matching the recorded figures. |
| Attempt 4 drifted +0.67 to +1.04 mV/K. Over the 45 crossings it released at 0.7745 to 0.9595 V, rhigh's corner moved it 41 mV at tt, and its DC mismatch sigma was 25 mV. | MR's 0.5/4 um fingers ran near their zero-temperature-coefficient point (inversion coefficient about 11), so Vsg moved only +0.07 mV/K and nothing cancelled the PTAT term. | MR in weak inversion (wide fingers), so that its Vsg falls with temperature against the rising MN-MD term. |
| MR at 2/1 um fingers with MD at 16 fingers gave a slope difference of 0.279. | Weak inversion lowers Vsg, which raises the RR/R2 gain. | A larger current density ratio. MD at 32 fingers gave 0.332, at a drift of +0.59 mV/K (ss, bcs), still too close to 0.6. |
| With MD at 32 to 48 wide fingers the drift at ff went to -0.6 to -0.8 mV/K and the slope difference to 0.23. | MD's current density (about 0.7 nA/um) met the fast, hot off-current. | Twice the current (rhigh units of 0.5 x 5 um instead of 0.5 x 10 um) and 4 um NMOS fingers. |

**The kept sizes.** MR is 8 fingers of 4/0.7 um, with M1 two and MP eight
such fingers, RR 22 and R2 28 units of 0.5 x 5 um, and MD 64 and MN 2
fingers of 4/0.13 um. The DC release is 0.7615 V (ff and sf, wcs, 0 C) to
0.8805 V (fs, bcs, 70 C), with a drift of +0.23 to +0.54 mV/K, a slope
difference of 0.314 to 0.328, and rhigh bcs to wcs at tt -17 mV. With
det_en high the worst det_out/VDD over VDD 0.1 to 1.32 V is 0.026 (sf, wcs,
70 C, VDD 0.1 V).

**The hold (R24).** A hold gated by det_en makes INV2 a NOR of o1 and
det_en. xholdn pulls det_out low and xholdp opens INV2's pull-up, so no
static state has a DC path. Holding o1 high instead would need a local
inverse of det_en and two subthreshold ratios at 0.1 V.

### Mismatch is over its budget

ramp_1ms at tt over 100 samples (schematic) gave a sigma of 21.8 mV, or
3 sigma of 65 mV against the plan's 40 mV, while the row itself is met
(0.7643 to 0.8948 V). By hand the two contributors are about equal. M1
against MR is a weak-inversion mirror, which turns a Vt offset into a
current error of dVt/(n UT), times VDD - Vsg. MN against MD adds the offset
times a gain of about 3. Two trials traded it against other budgets. PMOS
fingers of 4/4 um gave a sigma of 14 to 17 mV, but a drift of +0.69 to
+0.77 mV/K and a slope difference of 0.29. PMOS fingers of 0.5 um gave a
drift of +0.47 mV/K, but a sigma of 46 to 52 mV.

### Attempt 3 on mismatch

Source degeneration of the mirror met the budget at tt on the schematic and
was not adopted in this stage. Ten variants each had the DC release over 13
to 45 crossings and a DC sigma from 30 seeds at tt (scratch decks). The kept
detector's DC sigma of 21.6 mV splits into MR against M1 16.9 mV, MN against
MD 13.3 mV and RR against R2 5.3 mV.

The best variant (V10) puts rhigh strings of the same unit in the sources of
MR (6 units), M1 (24) and MP (3), each PMOS set in an n-well tied to its
source, with PMOS fingers of 4/0.5 um, RR 13 and R2 29 units, MD 128 and MN
4 fingers, and MP 16 fingers. Its DC release is 0.7365 to 0.8594 V over 45
crossings, with a drift of +0.11 to +0.57 mV/K, a slope difference of 0.344
to 0.378, and rhigh bcs to wcs -21 mV at tt. ramp_1ms at tt over 100 samples
(schematic) gave 3 sigma of 32.7 mV from 99 samples. Sample 9 released, fell
back and released again inside one 6 ns step of the latch, and with a 10 ns
cap it released once. ramps at tt, ss and ff met every row (least 0.7936 V,
shift at most 22.7 mV).

The rhigh units' own mismatch (about 4 % for a 0.5 um wide unit) now limits
it. The degeneration cut the mirror's share from 16.9 to 3.6 mV, but the
unit ratios of RA and RB added 6.9 mV. MN with 8 fingers and MD with 256
dropped MD's current density so far that d1 fell to 0.18 V at ff, 70 C. The
variant doubles the MD row and adds 33 resistor units and three n-wells, so
it needs the detector redrawn and every row, crossing and mismatch set run
again. It was not run at the other corners, extracted, or on the brown-out
and stress benches. It is the next step for the mismatch budget.

### The detector's layout

| what failed | cause | fix |
|---|---|---|
| The row did not fit at 0.8 um pitch. | RR's 22 and R2's 28 units with a dummy at each end are 52 units, 41.6 um at the first cut's pitch, wider than the top's left column. | 0.7 um pitch. Poly spacing is then 0.2 um against the 0.18 um rule, and the EXTBlock, SalBlock and pSD shapes of neighbouring units still overlap (DRC clean). |
| The keeper's gate contact failed M1.b. | The generator's gate contact of the 0.15/10 um keeper runs the whole gate length and came within 0.15 um of the widened source and drain contacts. | `polycov 50` |
| LVS split o1 and left the keeper's drain open. | A 0.2 x 0.15 um Via1 gave no cut. | A 0.2 x 0.2 um cut. |
| NW.d and NW.e failed. | The n-well tie crossed a gap between two n-wells. | One merged n-well under the PMOS row and INV2. |

### The model on the new detector (R27)

| what failed | cause | fix |
|---|---|---|
| The model bench stopped on the new detector ("divider: no writable vector"). | The old leaves were gone, since xdet.r0 no longer exists. | New leaves simulated alone at the corner: the replica's current and MR's Vsg, M1's current with d1 forced, MD's gate voltage and R2 with a current forced into d1, and INV1's trip as the zero of MN's current against MP's with o1 at VDD/2. |
| With only those leaves the model read 7.6 mV low at tt and 22 mV low at ff (bench model, schematic). | det_en is not at 0 V while the detector is live. The replica's 0.9 to 2.3 uA flows into det_en, and the latch's INV10 NMOS (0.3/0.13 um) holds det_en 5.5 to 10.9 mV above ground, which adds one for one to the release. | A leaf of the latch alone that sinks that current into det_en, and the replica read at VDD - det_en. |
| INV1's trip read at o1 = VDD/2 with det_out low is 3 to 13 mV of VDD below where det_out rises. | The 0.15/10 um keeper is on until det_out rises, so it delays the trip. | A "fold" leaf, the detector with det_out free at five supplies near the root, gives the further rise of d1 (-0.65 to +6.2 mV). |
| The trip sweep took 50 CPU-s on the new detector alone. | The first cut's 1 mV nested sweep of d1. | The zero of MN's current against MP's on a 5 mV by 40 mV grid, within 1.5 mV of the old sweep, in 3.5 s. |

A small residual is not explained. The model reads 2 to 6 mV above the
transistors at every corner. The detector alone trips a little below its DC
root on slow ramps, which the lag on a 10 us ramp (-8 to +116 ns) does not
capture. At ff, with det_en at 10.9 mV, it trips at 0.8152 V at DC, and at
0.8148 V, 0.8127 V and 0.8122 V on ramps of 10 ms, 1 ms and 100 us.

### Timestep too small at the trip's onset

The mismatch runs' stops ("timestep too small ... node vdd") sit where the
detector starts to trip. On ss sample 6 of the first cut (ramp_1ms,
extracted, rerun by hand with every node saved), the integrator took full
200 ns steps along o1's slow slide (4 mV a step at 0.45 V), and the step that
reached the start of the regeneration (det_out at 8 mV and rising) failed to
converge. Every cut step after it failed too, down to 2.5e-19 s, and ngspice
named vdd, whose 10 ohm source and CV make it the stiffest node. itl4 30 to
100 stopped at the same point, while a 50 ns or 20 ns step cap or the
trapezoidal rule ran it. ramp_1ms therefore caps its step at 50 ns. The first
cut's ss set then ran 100 of 100 samples (it had stopped samples 6, 63 and
79) and printed both release diagnostics in all 100, at about 16 CPU-s a
sample instead of 5.

On the ratio-set detector (make mismatch-corners, extracted) ss,
fs_rbcs_hot_1v32 and ff_rwcs_cold_1v08 ran 100 of 100, but ff sample 71
still stopped at 0.640 ms, where the circuit is still smooth. With
first-order gear the same sample shows det_out moving 0.6 mV in 50 ns at
that time and the fast edge only later. The stop came after gear-2 steps of
50, 6.25 and 12.5 ns, and every cut step failed again. First-order gear, the
trapezoidal rule, a 10 ns cap and abstol 10 pA each ran the sample by hand.
The cause is the second-order integrator's step sequence at the trip's
onset, not a device or loop that switches. No option was adopted on one
sample's evidence.

The first whole sign-off run on the ratio-set detector, with the 50 ns cap,
then stopped tt samples 33 and 72 of release_mismatch the same way (0.664
and 0.668 ms), so the row had no value. The four stopped samples (tt 33 and
72, ff 71, ff_rwcs_cold_1v08 12) each ran by hand with first-order gear
(maxord 1) and with the trapezoidal rule, so ramp_1ms now runs first-order
gear. tt and ff then each ran 100 of 100 samples with every release
diagnostic printed (signoff sim, extracted), with a mean of 0.8252 V and
3 sigma of 68.2 mV at tt and 3 sigma of 66.7 mV at ff, both as the row's
statistic (sample standard deviation). As three population standard
deviations the ff figure is 66.3 mV (the same 100 samples rerun by
signoff sim at ff, extracted, and read by tools/mismatch_corners.py). make
mismatch-corners
then ran ss, fs_rbcs_hot_1v32 and ff_rwcs_cold_1v08 100 of 100 with every
diagnostic printed, so no sample of the five corners stops. First order
costs more steps, 35 to 43 CPU-s a sample with four at once against 24 s.

### The hold fault is tolerated

The planted slip detector_hold_removed tied the gates of both hold devices
to vss in the schematic and the layout script alike, so INV2 became a plain
inverter of o1. No row catches it. With the slip, recovery_slow and
early_brownout at the 15 crossings at 70 C and 1.32 V (the leakiest,
extracted block) released cleanly at 0.7821 to 0.8882 V on the slow
recoveries and 0.7894 to 0.8922 V after the early fall, with no
re-assertion. One run stopped with "timestep too small" (recovery_slow at ss
with wcs passives). brownout and stress at four fast, hot crossings on the
schematic also released at the normal threshold, and two of those runs
stopped the same way. The latch resets on bo during the fall, and det_en
falls a few gates after pl3 while bo still holds pl4 low. By the time bo
clears, the detector has been live for the whole hold, so det_out's state
while det_en was high never reaches the latch. The hold stays, since it
defines det_out while the detector is off (R24). The fault is dropped, as
R15 dropped the first plan's two tolerated faults, because a stopped run is
not a caught fault. Cold crossings leak two to three orders less and were
not run with the slip.

## Stops under the integrators of a chip-level bench

A designer who drops the block into a testbench of their own runs either
ngspice's defaults (the trapezoidal rule, chgtol 1e-14 C, trtol 7) or the
integrator of the rest of their benches. `make integrator`
(`tools/integrator.py`) runs ramp_1ms at tt from 0 to 70 C in 5 C steps and
the 10 us and 25 ms ramps (bench ramps) at the five sign-off corners, under
second-order gear with the harness's other options (no maxord, no step cap)
and under ngspice's defaults with no options, on the extracted top. 39 of
its 40 runs end (doc/integrator_runs.csv). ramps under the defaults stopped
at tt on its 10 us ramp at 7.986 us with "timestep too small ... node vdd".
ramp_1ms's 100 fixed-seed samples (signoff sim, extracted) then gave:

| integrator | corner | samples that ran | what went wrong |
|---|---|---|---|
| ngspice's defaults | tt | 95 of 100 | samples 2, 8, 51, 71 and 84 stopped at the trip (0.659 to 0.718 ms) |
| second-order gear, harness tolerances, no cap | tt | 100 of 100 | none (mean 0.8253 V, 3 sigma 68.4 mV); no set margin or edge resolved |
| same | ss, ff, ff_rwcs_cold_1v08 | 99 of 100 each | ss 48, ff 54 and ff_rwcs_cold_1v08 8 stopped at the trip |
| same | fs_rbcs_hot_1v32 | 100 of 100 | sample 94 released, fell back after 3 ns and released again 56 ns later |
| first-order gear, 50 ns cap (the bench) | five corners | 500 of 500 | none (README, "Mismatch at the corners") |

### The trace

The stop of ramps at tt under the defaults and the eight ramp_1ms stops were
rerun by hand from their run folders, and each stops at the same time.

- The circuit is smooth where it stops. At 7.986 us det_out is at 0.59 V and
  rising, and M2 is charging C2 (pl4 at 0.15 V). The steps before the stop
  are 10, 10, 1.25 and 2.5 ns, and the current through the 10 ohm source is
  6.2 to 7.0 uA. The same interval run with a 0.1 ns cap moves no node
  faster than 5.2 V/ns (the load's outputs).
- The candidates do not hold. vdd holds 0.30 to 0.32 pF at 0.84 V (AC from
  100 kHz to 10 MHz at the operating point, tt): CV, 65 fF of wiring and the
  devices, 3 ps with the 10 ohm source. Every node of the extracted top has
  a capacitance. The 52 floating nets beside the resistor units carry only
  wiring capacitance and signoff's 1e15 ohm. The two dummies that Magic
  gives as = 0 get areas from the kit's subcircuit, which computes them
  whenever as is 0. The two dummies that Magic gives a source area of 239
  and 348 um2 have all four terminals on one net.
- vdd is not the node that fails. With `set ngdebug` the retries of every
  stop print "non-convergence, node vdd is nan", so the solution vector is
  NaN. In ngspice's source the convergence test returns on a NaN without
  naming a node, so the message keeps the node of an earlier failed test.
  vdd is the second node that the test checks, after src, which its source
  holds. A copy of the kit's r3_cmc Verilog-A with a print of its terminal
  voltages, compiled here with OpenVAF for this trace (it stops at the same
  time as the kit's model, and it is not kept), shows every retry after the
  first failed attempt already NaN at its first iteration. ngspice starts a
  retry from the failed iterate, not from the last accepted point, so no cut
  step can recover.
- The NaN comes from Newton's iterates. Copies of the kit's PSP103 and
  r3_cmc with prints of terminal voltages above 5 V and of NaN results were
  compiled the same way (the PSP copy changes the last digits, so its runs
  stop at other points). On the 10 us ramp at the five MOS corners from 0 to
  70 C in 1 C steps under the defaults, 209 of 355 runs had iterates above 5
  V. They start at the latch's nodes at an edge: of the 162 runs where a MOS
  saw the first such iterate, the node furthest out was latch_out in 65,
  en_b in 31, pl3 in 29, pl4 in 10, pl5 in 8, por_out_b in 5 and det_out in
  4. 3 runs stopped (tt at 13 C, ff at 17 C, sf at 48 C). In the one traced
  (tt, 13 C) the iterates grew within six iterations from -905 V on
  latch_out to 5e8 V, and PSP's drain junction current was NaN. On ramp_1ms
  at ss (sample 48, second-order gear) the step into the regeneration was
  the full 200 ns, its iterates ran away on the detector's resistor nodes,
  and the first retry (25 ns) started from NaN.
- The iterates depend on the integrator. On the 10 us ramp at tt and ss (142
  runs), none had an iterate above 5 V under first-order gear, under second-
  order gear with the harness's tolerances, or under the trapezoidal rule
  with them. Under gear with ngspice's default tolerances 137 had one. At tt
  (71 runs) the defaults with chgtol 1e-17 alone left 54, with trtol 1 alone
  25, and with rshunt 100 Gohm alone 33. Under the defaults the steps stay
  at 10 ns across det_out's edge (0.08 to 0.53 V in two steps), because the
  block's nodes hold less charge than chgtol ("The integrator stepped over
  the whole release"), and the trapezoidal rule then rings on the stiff
  nodes. After the set at tt, 27 C (instrumented copies), the current
  through the 10 ohm source alternates in sign from step to step, from +33
  and -18 uA down to +-3 uA over the 40 steps to the end of the saved 0.3
  us. At the next edge Newton starts from that state. The kit's PSP103 has
  no $limit on the voltage step between iterates, and ngspice allows at
  least 100 iterations at a point, so an iterate that leaves by tens of
  volts can run on to a NaN.

The cause is the simulator's Newton iteration on the kit's MOS model at an
edge that one step holds. It is not a node without capacitance, a device
without junction areas or the supply's impedance.

### Attempts, none kept

Each attempt was judged by the count of runs with an iterate above 5 V on
the 10 us ramp at tt from 0 to 70 C in 1 C steps under the defaults
(instrumented copies as above, extracted netlist edited in a scratch
folder), against 21 of 71 with the block as drawn.

1. The harness: 1 nF from vdd to ground, the decoupling of a real supply (10
   ns with the 10 ohm source). 36 of 71, so the supply's impedance is not
   the cause.
2. The circuit: 50 fF from each of pl4, pl5, latch_out, pl3, en_b and
   det_out to ground, to give the step control charge to see. 25 of 71. It
   would also slow the set that R12 and R23 hold.
3. Before (third stage): CV of about 0.95 pF moved the stops without ending
   them ("A larger CV did not end the stops at the trip").

No change of the circuit or the harness ended the stops, so ramp_1ms keeps
first-order gear and its 50 ns step cap, which also resolve the set margin
and det_out's edge in every sample. The other benches keep the harness's
second-order gear, under which the sign-off's runs end. The datasheet states
the options that the figures need (section 3, "Using the block"), and the
stops stand on signoff/pending (default_integrator).

## Fifth stage: the second rail, perrail_reset_hv

Each leaf was first cut on its own bench (scratch decks, schematic with
wire loads), then put together in the top and run on the project's
benches.

### por_shift_hv

| what failed | cause | fix |
|---|---|---|
| Without MNRS a 1 us fall of vdd2 at ss never asserted. | MPS alone could not pull rb high against the latch's own MNR and MNP. | MNRS pulls r low from the sense. |
| r fell 21 mV below vss on a set at ff. | The long MPR, gated by r, coupled rb's set edge back into r. | MPR is gated by rf, a driven copy of r. |
| 3.65 V across MSP at ff. | MNRS on the sense node itself kicked sense below vss when r moved. | MNRS is driven from sense_d, two inverters after the sense. |
| A node of the first NOR stack floated to 1.27 V above r (tt, 1 us fall). | The series stack's middle node had no path while the sense held its top device off. | The stack was reordered and the sense moved to rb (MPS). |

### por_latch_hv

| what failed | cause | fix |
|---|---|---|
| en_b fell to -0.72 V when the latch reset at 3.63 V, 4.35 V across INV9's PMOS. | A 0.3/10 um NMOS's overlap capacitance drove the 3 fF node. | INV9's NMOS at 0.3/4 um, with C9 from vdd2 to en_b. |
| pl6 overshot to 3.76 V. | The same overlap coupling in INV6's 0.3/10 um PMOS and INV7's NMOS. | 5 um lengths with 54 fF on pl6 and pl7. |
| The set margin, read as in the 1.2 V block, was 78 mV (sf, 25 ms ramp, trip at 0.95 V). | INV3's trip lagged behind pl4 at a 0.95 V rail with thick-oxide devices. | INV3's NMOS at 2/0.6 um, its PMOS at 0.6 um, and M2 at 2/0.5 um: 124 mV read that way, at least 0.30 V against INV3's DC trip. |
| det_en rose to 0.63 of vdd2 at a 0.53 V rail on power-up (sf, 10 us ramp). | en_b started low with C9 to vss. | C9 from vdd2 to en_b. |
| pl4 took 911 us to clear in the slow fall at ss with bo at 0.4 V and vdd2 at 0.3 V. | M7 at 0.5/0.6 um in deep subthreshold against M3P. | M7 at 1/0.6 um and M3P at 0.3/8 um: 374 us. |

### por_detector_hv

| what failed | cause | fix |
|---|---|---|
| The 10 us ramp released 100 to 120 mV late (detector alone, tt). | INV2 was skewed low, so o1 had to fall about 1.5 V on INV1's microamp currents. | INV2 skewed high (it trips near vdd2 - \|Vtp\|) and CD removed: 20 to 35 mV at code 1 1. M1 at 1:2 instead of 1:4 did not help. |
| det_out reached 0.22 of vdd2 at a 0.1 V rail with det_en high (sf, 70 C). | A large PMOS drain on det_out leaked into it from its n-well. | A small HOLDP on det_out and a 20 um HOLDN. |
| Code 1 1 drifted +1.7 mV/K. | The replica's 1 um PMOS diodes. | 2 um fingers, and codes 1 0 and 1 1 aimed lower in their windows. |
| In the top, code 0 0 released 139 mV later on the 10 us ramp than on the 25 ms ramp, and code 0 1 104 mV (ramps_hv, tt, schematic). | MD's 64 fingers of 10/1 um put about 1.5 pF on md. Below about 0.9 V the replica carries almost nothing, so md starts far below its operating point and M1's microamp needs about a microsecond to charge it, while the low codes' rails ramp slowest. | MD 32 and MN 2 fingers (the ratio kept). Detector alone, 10 us against 1 ms: 10, 22, 27 and 5 mV for codes 0 0 to 1 1, where MD 16 and MN 1 gave 39 mV for code 0 0. |
| The RZ switch of code 0 1 was 1.9 % of one rhigh unit (0.4 % of the ten units it shorts). | Four 10/0.6 um fingers with about 1.1 V of drive. | Twelve fingers for each RZ switch, ten for R2B's and eight for R2A's. |

The drift of code 0 0 stays above its target (about 1.0 mV/K against 0.9).
Here one diode's zero-drift point sits near 0.94 V rather than 1.0 V,
because the replica's current rises with temperature (rhigh's temperature
coefficient is -2300 ppm/K) and flattens Vsg. The drift is then roughly
(release - 0.94 V)/263 K. The fast cold crossing sits about 90 mV below
typical, so a release low enough for 0.9 mV/K at typical leaves the plan's
lower bound of 1.095 V at that crossing. A wider replica diode lowers its
density and moves the drift by only -0.08 mV/K per doubling.

### The top put together

| what failed | cause | fix |
|---|---|---|
| idle_hv read 22.4 nA from vdd2 at tt against a limit of 20. | The harness's rshunt of 100 Gohm on each of about 600 nodes at 3.3 V draws 20 nA, while the block leaks 5 pA (detector alone, no shunts). | The second rail's harness uses 10 Tohm: 0.29 nA at tt. |
| With vdd falling to 0.1 V and vdd2 up, por2_out_b stayed at 0.13 to 0.23 V while por_in_b was at 0 V, and it followed vdd up to 0.3 V on the recovery (order_hv, tt). | Below about 0.3 V of vdd, INV2 has no supply to hold its output low. perrail_reset still pulls its output low from its own C1. | MF, an sg13_hv NMOS gated by latch_out, ties por2_out_b to por_in_b: 0.7 us at tt. |
| With MF at 1/0.6 um, a brown-out of vdd2 dragged por_in_b to 0.90 of vdd (order_hv, tt). | INV2 pulls por2_out_b low a few ns before latch_out falls, so MF briefly joins the two outputs. | MF at 0.3/4 um: 0.994. |
| With MF at 0.3/4 um, latch_out rose 78 mV above vdd2 when por_in_b released (fs, 70 C). | MF's gate capacitance couples por_in_b's edge into latch_out. | MF at 0.3/1.5 um: 36 mV above vdd2 and 0.975 of vdd at worst on the vdd2 brown-out. |
| A 1 us fall of vdd with the latch set put 3.74 V across MS (fs, 70 C). | MS's source sat on the middle of the set stack, which CRB dragged to -0.11 V once MNP was off. Moving CRB to vss instead left por2_out_b at 0.18 V near a 0.4 V rail at ss. | CRB kept on vdd, MS moved below MNP with its source on vss, and CXS on the middle node. |
| The same fall put 3.69 V across MUP (fs, 70 C). | bx floated between MUP and MUN, and MUP's well dragged it to -0.06 V. | MUD, an sg13_hv NMOS gated by vdd2, holds bx at vss while vdd2 is up. |
| order_hv stopped at ss with "timestep too small" at 103.8 us, on vdd's 10 us ramp. | The stop that perrail_reset's own benches meet under second-order gear (the section on integrators above). | order_hv runs at first order. The 25 ms runs of ramps_hv and absent_hv do too, with a 5 us cap, because second order with a 2 us cap took twice the time and rang 70 mV above vdd in the level shifter at the set (fs, 70 C). |
| absent_hv read 0.31 of vdd at ss against 0.1, on the highest por2_out_b over vdd from a 0.4 V rail. | Below the thin-oxide threshold (about 0.45 V at ss, 0 C) nothing drives por2_out_b hard, as in perrail_reset, whose own output is valid from 0.44 V at ss. | The figure is now the lowest vdd from which por2_out_b stays under 0.1 of vdd (held_from_v), held to at most 0.5 V: 0.42 V at ss. |

### The ramp shift of code 0 0

Code 0 0's 10 us ramp releases 40 mV (tt) to 170 mV (ss, sign-off run) above its 25 ms
ramp, against a budget of 2 % of the rail (36 mV). The other codes meet it.
The cause is md. Below about 0.8 V of vdd2 the replica carries almost
nothing, so md starts far below its operating point, and M1's current, a
fraction of a microamp near code 0 0's release, must charge MD's gates
while vdd2 rises at 0.18 V/us. The higher codes release later, with more
time and current to charge md.

Attempts, each on the whole top (scratch decks, schematic, codes 0 0 to
1 1, 10 us against 25 ms, ss unless stated):

1. MD 32 and MN 2 fingers of 10/1 um in place of 64 and 4: tt 139 to
   40 mV, ss 171 mV. Kept.
2. A capacitor from vdd2 to md (0.3, 0.45 and 0.6 pF), to give md its
   charge while vdd2 rises: code 0 0 met at every corner tried, but codes
   1 0 and 1 1 released as low as 1.04 V on their 10 us ramps (ff, 0 C).
   Not kept.
3. 100 and 300 fF on det_en, which sits at 0.3 V below 0.7 V of vdd2: no
   change (1.383 V against 1.384 V). Not kept.
4. Narrower or shorter MD and MN (10/0.6, 5/1, 5/0.6 and 2.5/1 um): 2.5/1 um
   gave 17 mV at ss and 33 mV at tt, but the detector's drift rose to 1.8
   mV/K (code 1 0) and 2.6 mV/K (code 1 1) against 1.5 and 1.65. Not kept.

The shift stays on signoff/pending. The release of every code meets its
limit on both ramps at every corner.
