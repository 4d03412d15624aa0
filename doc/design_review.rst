perrail_reset design review table
=================================

The table has one row for each finding of the "perrail_reset design
review" (R1 to R33), one for the case of the second review of the plan, and
one for each of the two repairs asked by the review of the fourth stage.
R29 to R33 concern the second rail's block, perrail_reset_hv.
Each row gives the failing case in short, its severity, the fix or the
reason for none, the test or run that covers it, and its result now.

The severities are:

- **high**, a row could pass on a broken block, or a block that works could
  fail a row
- **medium**, a budget or a margin of the plan
- **low**, a flaw of the checks or the records

"Sign-off run" is the whole run of the configurations that the README
records ("Results"), on the extracted netlist of the drawn block for
perrail_reset and on the schematic with estimated wire loads for
perrail_reset_hv, which is not drawn yet. Every
other run is named with its bench, corner and netlist. You can repeat a
bench's run with ``make sim`` or ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 23 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result now
   * - R1
     - The release sensitivity is 1/(dd1/dVDD - dVtrip1/dVDD). A fixed
       divider into a subthreshold INV1 gains about 20 on any trip offset.
     - high
     - In the first cut, M1 was long and weak and carried most of the
       string's drop. In the ratio-set detector, d1 = Vgs(MD) + I1 R2 rises
       with the replica's current, while INV1's trip (MN's gate voltage at
       MP's current) rises more slowly.
     - The detector alone, DC, at every crossing (design notes, "Fourth
       stage"). The model bench's slope_diff at the five corners.
     - The slope difference is 0.314 to 0.328 over 45 crossings (detector
       alone, DC, schematic) and 0.315 to 0.320 at the five corners (bench
       model, extracted, make model-sweeps). The model solves the same
       root within 1.72 to 5.31 mV of the whole block's 1 ms ramp
       (sign-off run).
   * - R2
     - The NMOS keeper M3 holds pl4 at VDD - Vgs3, so INV3 conducts tens of
       nA after release.
     - high
     - A PMOS keeper M3P (gate pl5) beside M3 pulls pl4 to VDD.
     - Bench idle at tt (idle_current) and ff (idle_current_hot).
     - Idle is 3.49 nA at tt, 27 C, 1.2 V and 43.1 nA at ff, 70 C, 1.32 V
       (sign-off run), against limits of 20 and 200 nA.
   * - R3
     - The brown-out rows passed with bo tied to vss, because the latch
       returned to reset on the recovery by itself.
     - high
     - Assertion and recovery are separate figures. The planted fault
       bo_tied_low covers the case.
     - Test cases assert_*. The fault bo_tied_low (schematic and top layout
       script, build make gds) must fail brownout_1us.
     - With the fault, brownout_1us has no value at tt (bench brownout, tt,
       extracted, patched copy, by hand). signoff's faults check passes, so
       the fault is caught (sign-off run).
   * - R4
     - C1 keeps the highest rail, so a droop after 10 ms at 1.32 V could
       fire the detector at ff and fs, 70 C.
     - high
     - The droop and ripple benches hold 1.32 V for 10 ms first. M10 bleeds
       C1 at hot, fast corners.
     - Benches droop and ripple at every corner. They print bo_max and
       cap_vdd.
     - droop is 0.9959 and ripple 0.9979 at tt. The worst over five corners
       is droop 0.9951 (ss) and ripple 0.9976 (fs_rbcs_hot_1v32) (sign-off
       run). The plan's ceiling, cap_vdd - \|Vtp5\| at most 0.80 V, is not
       met at ff (0.907 V, design notes). The M6 stack, not the ceiling,
       holds bo through the droop (pending, plan_budgets).
   * - R5
     - The cap_vdd floor at ss, 0 C was too low for M5 to fire.
     - high
     - M4 is 0.15/10 um, and the floor is checked at ss.
     - Bench brownout prints cap_vdd before the fall and bo_level.
     - At ss, cap_vdd is 0.893 V and the 1 us fall asserts at 0.224 V
       (bench brownout, ss, schematic with wire loads). Extracted, the worst
       over five corners is 0.1985 V at ss with the twelve-device M6
       (sign-off run). The row's floor is 0.10 V and the plan's target
       0.20 V.
   * - R6
     - The brown-out ceiling was unbudgeted, so bo could hold the
       recovery's release up to 1.02 V at ff, 70 C.
     - medium
     - bo_off is printed, and the recovery rows and stress_recovery check
       the release.
     - Benches brownout and stress (bo_off, rearm).
     - bo_off is at most 0.52 V (bench brownout, seven corners, schematic
       with wire loads). The recovery rows are met at every corner, at
       0.7757 to 0.8914 V (sign-off run).
   * - R7
     - An aborted simulation could still give a passing figure.
     - high
     - One raw file is written an analysis. The plot count, vectors, NaN,
       stop time and windows are checked.
     - Test cases raw_*, post_brownout_* and test_post_real_truncation.
     - All pass (make test).
   * - R8
     - The release figure took its stretch from the waveform and a first
       crossing.
     - high
     - Windows come from the schedule, and a fall after release leaves no
       value.
     - Test cases release_never_asserted_dip, release_then_dip,
       release_then_drop and release_false_then_real.
     - All pass (make test).
   * - R9
     - The detector is blind until C1 has charged.
     - medium
     - A project bench, early_brownout, with stretch rows.
     - early_brownout_assert and early_brownout_rearm at every corner.
     - It asserts at 0.100 V, the fall's bottom, at tt and ss, and at 0.11
       to 0.31 V elsewhere. The recovery is 0.7744 to 0.8922 V (sign-off
       run, stretch rows). The datasheet states how soon it can fire
       (section 7), with C1's charge from the model.
   * - R10
     - The simulation budget did not add up.
     - medium
     - Mismatch samples of about 6 s, and one thread a run.
     - CPU seconds of each bench at tt on the extracted netlist (README).
     - Not met for ramp_1ms, which takes 24 CPU-s a sample with the 50 ns
       cap and more at first-order gear, against 15. The model bench is at
       the edge (51 to 61 s against 60). Both were measured with the
       machine shared (README, "CPU time", pending, cpu_budgets).
   * - R11
     - The release budget's arithmetic left 25 mV.
     - medium
     - The release is centred at 0.82 V at tt.
     - Bench ramp_1ms at tt, nominal and 100 samples.
     - 0.8279 V nominal (ramp_1ms, tt, extracted, the layout
       configuration). Over 100 samples the mean is 0.8252 V and 3 sigma
       68.2 mV (ramp_1ms, first-order gear, extracted).
   * - R12
     - The latch's set was a race. tt sample 4 and ss sample 95 released,
       fell back and released again.
     - high
     - The set path of the delay chain is slow, so M2 stays open about
       15 ns after INV3 trips. det_en comes from pl3, so M1 turns off only
       after M2 has closed.
     - ramp_1ms prints set_margin_mv in every sample. 100 samples run at tt
       in CI, and at ss, ff and the two crossing corners by make
       mismatch-corners.
     - With first-order gear, 100 of 100 samples release once at tt and at
       ff, with a least set margin of 194 and 239 mV, printed in every
       sample. ss, fs_rbcs_hot_1v32 and ff_rwcs_cold_1v08 run 100 of 100
       too, with a least margin of 139 mV (make mismatch-corners, README,
       "Mismatch at the corners").
   * - R13
     - The trip was a slow slide, and the integrator stalled on it
       ("timestep too small ... node vdd").
     - high
     - Wire loads and CV were added. Every bench runs with reltol 1e-3,
       trtol 1 and chgtol 1e-17 C, because chgtol's default hid the small
       nodes from the step control.
     - ramp_1ms prints edge_ns, and every run of the sign-off must end.
     - det_out's slowest edge is 48.9 ns at tt and 32.8 ns at ff over 100
       samples (ramp_1ms, first-order gear, extracted). The stops at the
       trip's onset with second-order gear were traced to the integrator
       and ended by first order. Every sample of the five corners runs to
       the end (make mismatch-corners, sign-off run).
   * - R14
     - The schematic had no wire loads, so the vdd pin was 10 ohm into a
       few fF.
     - high
     - Estimated wire loads sat on every net until each block was drawn,
       and CV was added.
     - The sign-off on the schematic with wire loads, then on the extracted
       layout.
     - Every block is drawn and its estimates are gone. The design notes
       compare the extracted figures with the estimates.
   * - R15
     - Two planted faults of the first plan (BOD well on vdd in the
       schematic, C2 removed) are tolerated by the design.
     - low
     - Both are dropped from the plan and the pending list. The layout
       fault cap_vdd_well_on_vdd replaces the first.
     - Fault cap_vdd_well_on_vdd in perrail_reset_layout.toml. LVS of
       por_bod must fail.
     - Caught (sign-off run of the layout configuration).
   * - R16
     - Once the block is drawn, a fault patched into the schematic alone
       reaches nothing.
     - high
     - bo_tied_low patches spice/perrail_reset.sp and
       layout/perrail_reset.tcl alike, with build = "make gds".
     - signoff's faults check on the main configuration.
     - Caught (sign-off run, faults check).
   * - R17
     - The release rides on rhigh's absolute value. ss MOS with bcs
       passives released at 1.000 V, and ff MOS with wcs at 0.654 V.
     - high
     - The detector is set by ratios (fourth stage). The replica MR and RR
       set the current that M1 mirrors into R2 over MD, and INV1 is MN
       against MP. The release is therefore Vsg(MR) plus a ratio of like
       rhigh units times the difference of two like NMOS gate voltages.
       Three earlier attempts and attempt 4 are in the design notes.
     - make crossings (doc/crossings.csv). The two extreme crossings are
       corners of the sign-off.
     - Fixed. The release is 0.7650 to 0.8929 V over every crossing of
       MOS, passive, temperature and supply corners, on the 10 us and 25 ms
       ramps, the stress recovery and the slow recoveries (make crossings,
       extracted). rhigh's corner alone moves it 17 mV at tt (detector
       alone, DC).
   * - R18
     - A shift of a millivolt or two read as a figure without its unit.
     - low
     - ramps lists shift_mv in as_printed.
     - Bench ramps at every corner.
     - Printed and judged at every corner, 2.03 to 18.69 mV (sign-off run),
       and at most 21.7 mV over every crossing (make crossings).
   * - R19
     - C1 could not be drawn as one 80 um cap_cmim.
     - high
     - C1 is nine 26.7 um units, each its own instance.
     - DRC and LVS of por_bod and of the top.
     - Pass (signoff run --only drc,lvs, layout configuration).
   * - R20
     - The main configuration could not list the drawn top alone.
     - medium
     - Both configurations list all five cells, each with its layout.
     - signoff/perrail_reset.toml, signoff/perrail_reset_layout.toml.
     - The benches run on the whole extracted top. ramp_1ms at tt shows the
       flat names (xdut.xlat_pl3) in its raw file.
   * - R21
     - Extraction gives vdd no well capacitance.
     - high
     - CV, a 200 fF cap_cmim from vdd to vss in the top, is drawn.
     - LVS of the top. The mismatch runs and ripple at ff on the extracted
       block.
     - Drawn and matched. Ripple at ff runs to the end on the extracted
       block (sign-off run), and so do the 100 tt samples with first-order
       gear (R13).
   * - R22
     - stress_recovery at ss_rbcs, 70 C. The lowest rhigh reaches about
       1.05 V.
     - high
     - Fixed with R17, since the release no longer follows rhigh's value.
     - stress at every MOS and passive crossing at 1.32 V and 70 C (make
       crossings).
     - 0.8887 V at ss with bcs passives, and 0.7894 to 0.8922 V over the 15
       crossings (bench stress, extracted, make crossings).
   * - R23
     - A 50 ns det_out edge cannot give 0.15 V of set margin if M2 closes
       3 to 5 ns after INV3 trips.
     - medium
     - M2 is held open about 15 ns after INV3 trips (the slow set path).
     - set_margin_mv in ramp_1ms.
     - The least over 100 samples is 194 mV at tt, 239 mV at ff, 139 mV at
       ss, 286 mV at fs_rbcs_hot_1v32 and 176 mV at ff_rwcs_cold_1v08
       (ramp_1ms, first-order gear, extracted).
   * - Second review, case 1
     - The mismatch bench stopped just after release and could not see a
       later re-assertion.
     - high
     - ramp_1ms runs the whole 1 ms ramp and 20 us after it.
     - Test case release_then_drop.
     - Fixed, and the case passes (make test).
   * - Second review, minor: the swapped divider fault
     - divider_tap_swapped (R1 and R2 exchanged) leaves d1 below INV1's
       trip up to 1.32 V, so the model would have no root and no moved
       figure.
     - low
     - divider_tap_misplaced takes INV1's gates and CF from the node 8 of
       R2's 28 units below d1 (r2_8), in spice/por_detector.sp and
       layout/por_detector.tcl alike, with build = "make gds". M1's drains
       and R2's top stay on d1.
     - signoff's faults check on the main configuration (fails =
       spec:release_10us).
     - With the slip, the release on the 10 us ramp is 1.0324 V at tt,
       1.1113 V at fs_rbcs_hot_1v32 and 1.0044 V at ss. The model's release
       at 1 ms moves from 0.830 to 1.0326 V at tt, and the root stays below
       1.32 V at every corner run (0.9984 V at ss, 1.1178 V at
       fs_rbcs_hot_1v32). Benches ramps and model, patched copy, extracted,
       signoff sim by hand.
   * - R24
     - A disabled ratio-set detector holds o1 only by leakage. det_out can
       then rise while det_en is high, and the latch can set falsely on a
       slow recovery.
     - high
     - The hold pair. While det_en is high, xholdn pulls det_out low and
       xholdp opens INV2's pull-up, so INV2 becomes a NOR of o1 and det_en
       with no static DC path.
     - The detector alone, DC, det_en at vdd, VDD 0.1 to 1.32 V at every
       crossing. Bench recovery_slow (rows recovery_slow_1ms and
       recovery_slow_25ms) in the sign-off and at every crossing (make
       crossings).
     - det_out/VDD is at most 0.026 (sf, wcs, 70 C, VDD 0.1 V, detector
       alone, DC, schematic). recovery_slow is met at every crossing (make
       crossings). The planted fault detector_hold_removed (both hold gates
       on vss) is tolerated. With the slip, recovery_slow and
       early_brownout at the 15 crossings at 70 C released at the normal
       threshold (extracted, signoff sim by hand), and one run stopped in
       the simulator. The fault is dropped, as R15 dropped its faults
       (design notes).
   * - R25
     - The ratio-set release drifts +1 mV/K and has a gain of about 3 on
       its pair's offset. The sign-off's corners miss both extremes.
     - medium
     - MR is in weak inversion (8 fingers of 4/0.7 um), so its Vsg falls
       against the PTAT term. rhigh units of 0.5 x 5 um give twice the
       current. MD has 64 and MN 2 fingers (current density ratio 128).
     - DC sweeps at 0, 27 and 70 C at every crossing, make crossings and
       make mismatch-corners.
     - The drift is +0.23 to +0.54 mV/K and the slope difference 0.314 to
       0.328 (detector alone, DC, schematic). The release is 0.7650 to
       0.8929 V over every crossing (make crossings, extracted). Mismatch 3
       sigma is 66.3 to 71.0 mV at ss, ff and the two crossing corners
       (make mismatch-corners, extracted) and 68.2 mV at tt (ramp_1ms,
       first-order gear), over the plan's 40 mV. Every corner's mean +- 3
       sigma stays within 0.69 to 0.98 V. Pending, with its attempts.
   * - R26
     - Three ratios set the release, and extraction shows none of their
       systematic offsets.
     - medium
     - RR and R2 come from one 0.5 x 5 um unit, interleaved symmetrically
       in one row with a dummy at each end. MN's two fingers sit in the
       middle of one row of 68 identical fingers with MD's 64 and end
       dummies. MR, M1 and MP fingers are interleaved about the row's
       centre with end dummies. MD was renamed from MB.
     - The arrangement in layout/por_detector.tcl's comments,
       doc/detector_layout.png, and DRC and LVS.
     - Drawn. DRC and LVS of all five cells pass (layout configuration).
   * - R27
     - The model's leaves did not exist in the ratio-set detector.
     - high
     - New leaves are simulated alone at the corner. They are the
       replica's current and MR's Vsg, M1's current, MD's gate voltage and
       R2, det_en's level, INV1's trip from MN's and MP's currents, and the
       keeper's fold. The root is still d1(VDD) = Vtrip1(VDD), with M1's
       on-resistance (VDD - d1)/I1.
     - model_agreement at the five corners, and make model-sweeps.
     - Met. error_mv is 1.72 (ss) to 5.31 mV (fs_rbcs_hot_1v32) at the
       five corners (bench model, extracted, sign-off run), inside the
       10 mV moonshot. The model reads 2 to 6 mV high, and its residual is
       not explained (design notes). With divider_tap_misplaced the model's
       root moves to 1.0326 V at tt.
   * - R28
     - Seven corners in the sign-off, and the passive crossings chosen for
       the first cut.
     - medium
     - make crossings runs every crossing. The two with the highest and
       lowest release, fs_rbcs_hot_1v32 and ff_rwcs_cold_1v08, are corners
       of the sign-off, and the locked limits hold them beside tt, ss and
       ff.
     - doc/crossings.csv beside the corners of signoff/perrail_reset.toml
       and its locked limits.
     - The sweep's highest release is at fs_rbcs_hot_1v32 (0.8929 V, 10 us
       ramp). Its lowest is at ff with wcs passives at 0 C (0.7650 V on
       recovery_slow's 1 ms recovery at 1.2 V, and 0.7659 V on the 25 ms
       ramp at 1.08 V). These are the sign-off's two crossing corners, since
       recovery_slow runs at 1.2 V at either supply (make crossings,
       extracted).
   * - Fourth-stage review, case 1: the default integrator
     - ramp_1ms stopped under second-order gear at the trip and runs only
       with first-order gear and a 50 ns cap. A chip-level bench runs
       ngspice's defaults, and a reset that stops the simulator cannot be
       verified.
     - high
     - Traced, not mended. Where it stops the circuit is smooth. Newton's
       iterates run away at the trip or the latch's set, the kit's PSP103
       puts no limit on them, its junction current becomes NaN, and every
       cut step restarts from the NaN. 1 nF on vdd and 50 fF on six of the
       latch's and detector's nodes did not lower the count of runaway
       iterates. ramp_1ms keeps first-order gear and its cap, and the
       datasheet states the options (section 3).
     - make integrator (doc/integrator_runs.csv), 100 mismatch samples of
       ramp_1ms under each integrator (signoff sim, extracted), and
       signoff/pending (default_integrator).
     - Open. make integrator: 39 of 40 runs end; ramps under ngspice's
       defaults stops at tt. ramp_1ms: the defaults stop 5 of 100 samples
       at tt; second-order gear without the cap stops 3 of 500 at the five
       corners and gives one a double release; first-order gear with the
       cap runs 500 of 500 (design notes, "Stops under the integrators of
       a chip-level bench").
   * - Fourth-stage review, case 2: a fresh machine
     - make test failed at pip where python3 is the distribution's own
       (externally managed) and HOME is empty.
     - high
     - The Makefile makes build/venv with the first python3 on PATH,
       installs requirements.txt (KLayout's module too) into it, and runs
       every Python step from it, the benches' post scripts too. .ci/run
       installs make and python3-venv by apt where missing and calls the
       README's commands.
     - A clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty
       HOME, then make test, make gds and make gds-rules; CI in the same
       environment.
     - Met. make test passes (73 tests) on Debian 13's Python 3.13, and the
       GDS equals the previous build's (KLayout XOR, 0 shapes left). HOME
       stays empty.
   * - R29
     - A slow fall of vdd2 that the brown-out detector misses leaves
       por_latch_hv set, so the rise releases below 1 V (code 1 1, ff,
       3.63 V, 70 C, 25 ms fall to 0.4 V, 1 ms held, 10 us recovery).
     - high
     - por_shift_hv's sense of vdd2 (an sg13_hv inverter on vdd) resets
       its own latch and, while vdd2 is absent, lifts bo through an sg13_hv
       NMOS follower (MUN). bo clears por_latch_hv through its sg13_hv M7
       (pl4) and M8 (latch_out), so the detector re-arms.
     - absent_hv (the 25 ms fall to 0.4 V, 1 ms held, 10 us recovery), row
       rearm_hv_slow, at the five corners.
     - Met. The recovery releases at 1.994 V (ff_rwcs_cold_1v08) to 2.246 V
       (fs_rbcs_hot_1v32), inside 1.788 to 2.805 V. bo sits at 0.77 to
       1.01 V during the hold (sign-off run, schematic).
   * - R30
     - The plan let sg13_hv devices run at their generators' least lengths
       and at 3.63 V, and did not bound the thin-oxide devices on a second
       rail.
     - high
     - Every sg13_hv device at L of at least 0.6 um (NMOS) or 0.5 um
       (PMOS). sg13_lv devices sit only in por_shift_hv, on vdd, and every
       gate or drain that sees a vdd2 net is sg13_hv. The datasheet states
       the rating followed; SWSOA was not used.
     - tests/test_hv_lengths.py (every sg13_hv instance of spice/*_hv.sp),
       and lv_max_v and hv_max_v printed by every bench of the second rail
       (14 rows).
     - Lengths met: 150 sg13_hv devices, none short. Voltages open: at tt,
       ss and ff_rwcs_cold_1v08 every bench stays at or below 1.25 V (lv)
       and 3.31 V (hv), except droop_hv's 10 ms with vdd2 at 3.63 V. Where a
       rail sits at its limit (vdd at 1.32 V, vdd2 at 3.63 V), switching
       edges kick nodes past the rail, up to 1.340 V and 3.666 V
       (signoff/pending).
   * - R31
     - Two codes of 100 samples on a 1 ms ramp would take 117 to 143
       CPU-minutes and push CI past 30 minutes.
     - medium
     - The mismatch bench ramps vdd2 in 100 us (ramp_100us_hv), code 1 1,
       100 samples at tt in CI. Code 0 0 runs as make mismatch-hv-c0.
     - README, "CPU time", and CI's wall time.
     - Open. The second rail's sign-off took 43 CPU-minutes against 40
       (signoff/pending, hv_cpu_budget). CI's wall time is in the README.
   * - R32
     - The first cut's plain mirror cannot meet 3.3 % of the rail at
       3 sigma with thick-oxide devices.
     - medium
     - The mirror is degenerated from the first cut: rhigh strings in the
       sources of MR (14 units), M1 (28) and MP (14), each PMOS in an
       n-well on its source.
     - Rows release_hv_mismatch and release_hv_sigma (ramp_100us_hv, 100
       samples, tt, code 1 1) and make mismatch-hv-c0 (code 0 0).
     - Met for code 1 1: sigma 22.7 mV, 3 sigma 68 mV (2.1 % of the rail),
       mean - 3 sigma 2.123 V (sign-off run, schematic). Code 0 0: 3 sigma
       35.5 mV (2.0 %) from 99 of 100 samples, one stopped with "timestep
       too small" (make mismatch-hv-c0, doc/mismatch_hv.md). Other corners
       not run.
   * - R33
     - One replica diode cannot hold the higher codes' drift.
     - medium
     - The straps pick the diode count: one for code 0 0 (MRB bypassed by
       an NMOS on det_en, gated by a NOR of the straps), two for the
       others. Code 0 0 is aimed low in its window.
     - detector_hv (the detector alone, DC, 0, 27 and 70 C, each code),
       rows drift_hv_c0 to drift_hv_c3, and make drift-hv (ramps_hv at 0,
       27 and 70 C, doc/drift_hv.csv).
     - Met for codes 0 1, 1 0 and 1 1 (at most -0.50, 1.06 and 1.57 mV/K
       against 1.25, 1.5 and 1.65). Open for code 0 0: 0.93 to 1.07 mV/K
       against 0.9 (signoff/pending, design notes "por_detector_hv").
