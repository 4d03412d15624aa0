# perrail_reset review table

One row for each finding of "perrail_reset design review" (R1 to R11) and
for each case of the second review of the plan (issue "Cases from a second
review of the plan"): the test or run that answers it and its result now,
or the stage that will. Runs are on the schematic netlist unless stated; no
layout exists yet. "Sign-off run" means `signoff run
signoff/perrail_reset.toml` as recorded in the README's table.

| finding | answered by | result now |
|---|---|---|
| R1. Release sensitivity is 1/(k - dVtrip1/dVDD) | INV1's trip swept against its own supply, 0.6 to 1.1 V, at all five corners, and the slope difference at release (design notes, "INV1's trip and the slope difference"); bench ramps and ramp_1ms at every corner | slope difference 0.44 (sf) to 0.71 (fs), at least 0.3 at every corner; release figures in the README's table |
| R2. Keeper M3 leaves INV3 conducting | PMOS keeper M3P (gate pl5) beside M3; bench idle at tt (figure i_na) and at ff (stretch row), with pl4_drop_mv, VDD less pl4 over the idle window | see README: idle_current and pl4_drop_mv at tt; INV3's own current is not printed by a bench (the latch alone gave 38 pA at tt, a scratch run) |
| R3. Brown-out rows passed with a dead detector | assertion and recovery are separate figures in pormeas.post (tests: assert_* cases); the planted fault "bo tied to vss must fail brownout_1us" | the figures: built and tested; the planted fault: not built yet (pending list, key `faults`) |
| R4. C1 keeps the highest rail, so a droop after a high rail resets | benches droop and ripple hold 1.32 V for 10 ms, step to 1.08 V, then disturb; they print bo_max and cap_vdd; M10 bleeds C1 at hot, fast corners | see README: droop and ripple at every corner |
| R5. cap_vdd floor too low to fire at slow and cold | bench brownout prints cap_vdd before the fall and bo_level at every corner | see README: brownout_1us and brownout_1ms at ss |
| R6. Brown-out ceiling unbudgeted | benches brownout and stress print bo_off (VDD at which bo clears on recovery); recovery rows and stress_recovery | see README: recovery_1us, recovery_1ms, stress_recovery at every corner |
| R7. An aborted simulation could still give a passing figure | one raw file an analysis; pormeas checks plot count, vectors, NaN, stop time, window cover and the schedule; tests raw_truncated, raw_two_plots, raw_missing_vector, raw_nan, raw_header_only, post_brownout_short, post_brownout_two_plots, post_brownout_wrong_vdd, test_post_real_truncation | all pass (`make test`) |
| R8. Release found its stretch on the pin and took a first crossing | windows from the schedule; tests release_never_asserted_dip (5 mV dip, por_out_b high throughout: 0.4 V, never asserted), release_then_dip, release_then_drop and release_false_then_real (no value, reasserts 1) | all pass (`make test`) |
| R9. Detector blind until C1 has charged | bench early_brownout and its two stretch rows | see README: early_brownout rows; not met at every corner (pending list) |
| R10. Simulation budget | CPU seconds of each bench at tt, in the README | recorded in the README |
| R11. Release budget arithmetic | bench ramp_1ms at tt, nominal and 100 mismatch samples | see README: release_mismatch (mean and 3 sigma) |
| Second review, case 1: the mismatch bench stopped just after release and could not see reset re-assert later in the ramp | ramp_1ms now simulates the whole 1 ms ramp and 20 us after it; a fall of por_out_b anywhere in that window leaves the sample without a value (test release_then_drop) | fixed; the case held for the plan as written; 100 samples run in every sign-off |
