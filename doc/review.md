# perrail_reset review table

One row for each finding of "perrail_reset design review" (R1 to R11) and
for each case of the second review of the plan (issue "Cases from a second
review of the plan"): the test or run that answers it and its result now,
or the stage that will. Runs are on the schematic netlist unless stated; no
layout exists yet. "Sign-off run" means `signoff run
signoff/perrail_reset.toml` as recorded in the README's table.

| finding | answered by | result now |
|---|---|---|
| R1. Release sensitivity is 1/(k - dVtrip1/dVDD) | INV1's trip swept against its own supply, 0.6 to 1.1 V, at all five corners, and the slope difference at release (design notes, "INV1's trip and the slope difference"); benches ramps and ramp_1ms | slope difference 0.44 (sf) to 0.71 (fs), at least 0.3 at every corner (detector alone, DC); release 0.818 to 0.856 V over the five corners and both ramps (sign-off run, schematic) |
| R2. Keeper M3 leaves INV3 conducting | PMOS keeper M3P (gate pl5) beside M3; bench idle at tt (idle_current) and at ff (idle_current_hot) | idle 1.75 nA at tt, 32.4 nA at ff, 1.32 V, 70 C (sign-off run, schematic); pl4 within 11 uV of VDD after release and INV3 drawing 38 pA at tt, latch alone (scratch run); no sign-off bench prints pl4 or INV3's current yet |
| R3. Brown-out rows passed with a dead detector | assertion and recovery are separate figures in pormeas.post (tests: assert_* cases); the planted fault "bo tied to vss must fail brownout_1us" | the figures: built and tested; the planted fault `bo_tied_low` (tests/faults/bo_tied_low.patch): brownout_1us fails with it, so signoff's faults check passes (`signoff run --only faults`, schematic) |
| R4. C1 keeps the highest rail, so a droop after a high rail resets | benches droop and ripple hold 1.32 V for 10 ms, step to 1.08 V, then disturb; they print bo_max and cap_vdd; M10 bleeds C1 at hot, fast corners | droop min_ratio 0.9952 to 0.9968, bo_max below 4 mV, cap_vdd 1.03 V (ff) to 1.14 V (sf), every corner; ripple 0.9976 to 0.9982 at four corners, the ff run stops before the ripple (pending) |
| R5. cap_vdd floor too low to fire at slow and cold | bench brownout prints cap_vdd before the fall and bo_level at every corner | ss: cap_vdd 0.90 V, bo passes 0.35 V at VDD 0.34 V, assertion 0.305 V (1 us) and 0.444 V (1 ms) |
| R6. Brown-out ceiling unbudgeted | benches brownout and stress print bo_off (VDD at which bo clears on recovery); recovery rows and stress_recovery | bo_off at most 0.49 V (1.2 V falls); recovery 0.829 to 0.857 V; stress_recovery 0.83 to 0.90 V, every corner |
| R7. An aborted simulation could still give a passing figure | one raw file an analysis; pormeas checks plot count, vectors, NaN, stop time, window cover and the schedule; tests raw_truncated, raw_two_plots, raw_missing_vector, raw_nan, raw_header_only, post_brownout_short, post_brownout_two_plots, post_brownout_wrong_vdd, test_post_real_truncation | all pass (`make test`) |
| R8. Release found its stretch on the pin and took a first crossing | windows from the schedule; tests release_never_asserted_dip (5 mV dip, por_out_b high throughout: 0.4 V, never asserted), release_then_dip, release_then_drop and release_false_then_real (no value, reasserts 1) | all pass (`make test`) |
| R9. Detector blind until C1 has charged | bench early_brownout and its two stretch rows | met at every corner; at ss the assertion is only at the 0.10 V bottom of the fall (C1 has reached little 20 us after the ramp) |
| R10. Simulation budget | CPU seconds of each bench at tt, in the README | whole sign-off 18 CPU-minutes on the schematic (budget 150, for the extracted netlist) |
| R11. Release budget arithmetic | bench ramp_1ms at tt, nominal and 100 mismatch samples | nominal 0.817 V; 98 of 100 samples run: mean 0.813 V, 3 sigma 21.8 mV; 2 stop with "timestep too small" (pending) |
| Second review, case 1: the mismatch bench stopped just after release and could not see reset re-assert later in the ramp | ramp_1ms now simulates the whole 1 ms ramp and 20 us after it; a fall of por_out_b anywhere in that window leaves the sample without a value (test release_then_drop) | fixed; the case held for the plan as written; 100 samples run in every sign-off |
