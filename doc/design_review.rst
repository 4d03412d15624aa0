perrail_reset design review table
=================================

One row for each finding of "perrail_reset design review" (R1 to R23) and
for the case of the second review of the plan: the failing case in short,
its severity, the fix or the reason for none, the test or run that covers
it, and its result now. Severity: **high**, a row could pass on a broken
block or a block that works could fail a row; **medium**, a budget or a
margin of the plan; **low**, a flaw of the checks or the records.

"Sign-off run" is the whole run of both configurations recorded in the
README ("Results"), on the extracted netlist of the drawn block. Other runs
are named with their bench, corner and netlist.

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
     - Release sensitivity is 1/(dd1/dVDD - dVtrip1/dVDD): a fixed divider
       into a subthreshold INV1 gains about 20 on any trip offset.
     - high
     - M1, long and weak, carries most of the string's drop near release,
       so d1 rises faster than INV1's trip.
     - INV1's trip swept against its own supply at the five corners
       (design notes, "INV1's trip and the slope difference"); benches
       ramps and ramp_1ms.
     - Slope difference 0.44 (sf) to 0.71 (fs), detector alone, DC, first
       cut (the detector has gained only MH, which acts after the trip);
       0.44 to 0.71 again in the model bench (extracted, every corner).
       The model solves the same root: model_vrel within 0.75 to 5.5 mV of
       the whole block's 1 ms ramp at all seven corners (bench model,
       extracted, make model-sweeps).
       Release 0.8328 V at tt on the 10 us ramp; 0.6560 to 1.0099 V over
       seven corners and both ramps (sign-off run).
   * - R2
     - The NMOS keeper M3 holds pl4 at VDD - Vgs3, so INV3 conducts tens of
       nA after release.
     - high
     - PMOS keeper M3P (gate pl5) beside M3 pulls pl4 to VDD.
     - Bench idle at tt (idle_current) and ff (idle_current_hot).
     - idle 2.22 nA at tt, 27 C, 1.2 V; 34.9 nA at ff, 70 C, 1.32 V
       (sign-off run; limits 20 and 200 nA).
   * - R3
     - The brown-out rows passed with bo tied to vss: the latch returned to
       reset on the recovery by itself.
     - high
     - Assertion and recovery are separate figures; planted fault
       bo_tied_low.
     - Test cases assert_*; fault bo_tied_low (schematic and top layout
       script, build make gds) must fail brownout_1us.
     - With the fault, brownout_1us has no value at tt (bench brownout,
       tt, extracted, patched copy, by hand); signoff's faults check
       passes: the fault is caught (sign-off run).
   * - R4
     - C1 keeps the highest rail, so a droop after 10 ms at 1.32 V could
       fire the detector at ff and fs, 70 C.
     - high
     - Droop and ripple benches hold 1.32 V for 10 ms first; M10 bleeds C1
       at hot, fast corners.
     - Benches droop and ripple at every corner (they print bo_max and
       cap_vdd).
     - droop 0.9959, ripple 0.9979 at tt; worst over seven corners: droop
       0.995 (ss_rbcs), ripple 0.9977 (ss) (sign-off run). The plan's
       ceiling, cap_vdd - |Vtp5| at most 0.80 V, is not met at ff
       (0.907 V; design notes): the M6 stack, not the ceiling, holds bo
       through the droop (pending, plan_budgets).
   * - R5
     - The cap_vdd floor at ss, 0 C was too low for M5 to fire.
     - high
     - M4 at 0.15/10 um; the floor checked at ss.
     - Bench brownout prints cap_vdd before the fall and bo_level.
     - ss: cap_vdd 0.893 V, assertion 0.224 V on the 1 us fall (bench
       brownout, ss, schematic with wire loads); extracted, worst over
       seven corners 0.1985 V at ss with the twelve-device M6 (sign-off
       run; the row's floor is 0.10 V, the plan's target 0.20 V).
   * - R6
     - The brown-out ceiling was unbudgeted: bo could hold the recovery's
       release up to 1.02 V at ff, 70 C.
     - medium
     - bo_off printed; the recovery rows and stress_recovery.
     - Benches brownout and stress (bo_off, rearm).
     - bo_off at most 0.52 V (bench brownout, seven corners, schematic
       with wire loads); recovery rows met at every corner, worst 1.0101 V
       at ss_rbcs (sign-off run).
   * - R7
     - An aborted simulation could still give a passing figure.
     - high
     - One raw file an analysis; plot count, vectors, NaN, stop time and
       windows checked.
     - Test cases raw_*, post_brownout_*, test_post_real_truncation.
     - All pass (make test).
   * - R8
     - The release figure took its stretch from the waveform and a first
       crossing.
     - high
     - Windows from the schedule; a fall after release leaves no value.
     - Test cases release_never_asserted_dip, release_then_dip,
       release_then_drop, release_false_then_real.
     - All pass (make test).
   * - R9
     - The detector is blind until C1 has charged.
     - medium
     - A project bench early_brownout (stretch rows).
     - early_brownout_assert and early_brownout_rearm at every corner.
     - Asserts at 0.100 V, the fall's bottom, at tt, ss, sf and ss_rbcs;
       up to 0.308 V elsewhere; recovery met at every corner, worst
       1.0088 V at ss_rbcs (sign-off run, stretch rows). The datasheet
       states how soon it can fire (section 7), with C1's charge from the
       model.
   * - R10
     - The simulation budget did not add up.
     - medium
     - Mismatch samples of about 6 s; one thread a run.
     - CPU seconds of each bench at tt on the extracted netlist (README).
     - Every bench within its budget at tt (README, "CPU time").
   * - R11
     - The release budget's arithmetic left 25 mV.
     - medium
     - Release centred at 0.82 V at tt.
     - Bench ramp_1ms at tt, nominal and 100 samples.
     - 0.8170 V nominal (ramp_1ms, tt, extracted, the layout
       configuration); 100 samples: mean 0.8103 V, 3 sigma 21.5 mV
       (sign-off run).
   * - R12
     - The latch's set was a race: tt sample 4 and ss sample 95 released,
       fell back and released again.
     - high
     - The set path of the delay chain is slow (M2 open about 15 ns after
       INV3 trips), and det_en comes from pl3, so M1 turns off only after
       M2 has closed.
     - ramp_1ms prints set_margin_mv in every sample; 100 samples at tt in
       CI, and at ss, ff, ss_rbcs, ff_rwcs by make mismatch-corners.
     - 100 of 100 tt samples release once, least set margin 181 mV where
       resolved (sign-off run); ss_rbcs, ff_rwcs 100 of 100, ff 99 and ss
       97 of 100 (the others stop at release, "timestep too small"), least
       margin 140 mV (README, "Mismatch at the corners").
   * - R13
     - The trip was a slow slide, and the integrator stalled on it ("timestep
       too small ... node vdd").
     - high
     - Wire loads and CV; every bench runs with reltol 1e-3, trtol 1 and
       chgtol 1e-17 C (chgtol's default hid the small nodes from the step
       control).
     - ramp_1ms prints edge_ns; every run of the sign-off must end.
     - det_out's edge 40.7 ns at ss, 16.4 ns at ff (ramp_1ms, extracted);
       no run of the sign-off's binding rows stops; four mismatch samples
       of 400 outside CI do (ss 6, 63, 79 and ff 7, at release), and the
       stretch row's 25 ms fall at ss_rbcs (pending).
   * - R14
     - The schematic had no wire loads: the vdd pin was 10 ohm into a few
       fF.
     - high
     - Estimated wire loads on every net until each block was drawn; CV.
     - The sign-off on the schematic with wire loads, then on the extracted
       layout.
     - Every block is drawn and its estimates are gone; the extracted
       figures against the estimates are in the design notes.
   * - R15
     - Two planted faults of the first plan (BOD well on vdd in the
       schematic, C2 removed) are tolerated by the design.
     - low
     - Both dropped from the plan and the pending list; the layout fault
       cap_vdd_well_on_vdd replaces the first.
     - Fault cap_vdd_well_on_vdd in perrail_reset_layout.toml (LVS of
       por_bod must fail).
     - Caught (sign-off run of the layout configuration).
   * - R16
     - Once drawn, a fault patched into the schematic alone reaches nothing.
     - high
     - bo_tied_low patches spice/perrail_reset.sp and
       layout/perrail_reset.tcl alike, with build = "make gds".
     - signoff's faults check on the main configuration.
     - Caught (sign-off run, faults check).
   * - R17
     - The release rides on rhigh's absolute value: ss MOS with bcs
       passives released at 1.000 V, ff MOS with wcs at 0.654 V.
     - high
     - Not fixed. Three attempts (a diode in the string, a weak M1 with a
       diode, rhigh under INV1's NMOS) each cut the rhigh dependence and
       widened the MOS spread more (design notes). A fourth, a detector
       whose release is set by a ratio of rhigh units and an NMOS pair,
       met the task on the schematic (ss_rbcs 0.8728 V, ff_rwcs 0.8110 V,
       stress_recovery 0.9411 V at ss_rbcs; bench ramps and stress,
       schematic) and is not adopted: it is not the specification's
       detector nor the model's form, and it would need the block redrawn
       (design notes, attempt 4); put to the lead. The two crossings are
       corners of the project, so every row is held there.
     - ss_rbcs and ff_rwcs in signoff/perrail_reset.toml; make
       mismatch-corners.
     - Open, on the pending list: ss_rbcs 1.0099 V on the 10 us ramp,
       ff_rwcs 0.6554 V on the 25 ms ramp, both inside the limits with
       less than the plan's 40 mV (sign-off run).
   * - R18
     - A shift of a millivolt or two read as a figure without its unit.
     - low
     - ramps lists shift_mv in as_printed.
     - Bench ramps at every corner.
     - Printed and judged at every corner, 4.7 to 25.1 mV (sign-off run).
   * - R19
     - C1 could not be drawn as one 80 um cap_cmim.
     - high
     - C1 as nine 26.7 um units, each its own instance.
     - DRC and LVS of por_bod and of the top.
     - Pass (signoff run --only drc,lvs, layout configuration).
   * - R20
     - The main configuration could not list the drawn top alone.
     - medium
     - Both configurations list all five cells, each with its layout.
     - signoff/perrail_reset.toml, signoff/perrail_reset_layout.toml.
     - The benches run on the whole extracted top (ramp_1ms, tt: the flat
       names xdut.xlat_pl3 in its raw file).
   * - R21
     - Extraction gives vdd no well capacitance.
     - high
     - CV, a 200 fF cap_cmim from vdd to vss in the top, drawn.
     - LVS of the top; the mismatch runs and ripple at ff on the extracted
       block.
     - Drawn and matched; the 100 tt samples and ripple at ff run to the
       end on the extracted block (sign-off run).
   * - R22
     - stress_recovery at ss_rbcs, 70 C: the lowest rhigh reaches about
       1.05 V.
     - high
     - Not fixed (see R17).
     - stress_recovery at ss_rbcs in the sign-off.
     - Missed: 1.0800 V (sign-off run, extracted); pending with its
       figure.
   * - R23
     - A 50 ns det_out edge cannot give 0.15 V of set margin if M2 closes
       3 to 5 ns after INV3 trips.
     - medium
     - M2 held open about 15 ns after INV3 trips (the slow set path).
     - set_margin_mv in ramp_1ms.
     - 180 mV at ss, 280 mV at ff (ramp_1ms, extracted, the layout
       configuration); at tt not resolved by the simulator in that run.
   * - Second review, case 1
     - The mismatch bench stopped just after release and could not see a
       later re-assertion.
     - high
     - ramp_1ms runs the whole 1 ms ramp and 20 us after it.
     - Test case release_then_drop.
     - Fixed; passes (make test).
   * - Second review, minor: the swapped divider fault
     - divider_tap_swapped (R1 and R2 exchanged) leaves d1 below INV1's trip
       up to 1.32 V, so the model would have no root and no moved figure.
     - low
     - divider_tap_misplaced: d1 (INV1's gates, CF, MH) taken two units
       lower in the string, at the node between R2b and R2c (R1 10 units,
       R2 12), in spice/por_detector.sp and layout/por_detector.tcl alike,
       build = "make gds".
     - signoff's faults check on the main configuration (fails =
       spec:release_10us).
     - Model release threshold at 1 ms, without and with the slip: tt
       0.8162 and 0.9374 V, ss_rbcs 0.9997 and 1.1492 V (root below
       1.32 V); the slipped block never releases on the 10 us ramp to
       1.08 V at ss_rbcs and releases at 1.0021 V at sf (benches model and
       ramps, patched copy, extracted, signoff sim by hand). Caught in the
       sign-off run: see README, "Results".

