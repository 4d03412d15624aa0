# perrail_reset datasheet

perrail_reset is a power-on reset and brown-out detector with no
steady-state current, for the always-on domain of a power-management chip.
It is a hard block in IHP SG13G2 (sg13_lv MOS, rhigh resistors, cap_cmim
capacitors) for a 1.2 V rail. It is drawn in Magic and signed off on its
extracted netlist.

Every figure in this datasheet names its source and the run that made it,
so that you can repeat it.
The source is **model** (the Python model, `pormodel`), **schematic** (the
hand-written netlists in `spice/`) or **extracted layout** (the
Magic-extracted netlist of the drawn block). "Sign-off run" means one whole
`signoff run signoff/perrail_reset.toml` as `make signoff` runs it, on the
extracted layout at the five corners of section 3 (README, "Results").

## 1. Overview

While the rail rises from 0 V, `por_out_b` is low (reset). It is released
once VDD passes the release threshold, which is 0.65 to 1.02 V at every
corner and ramp time from 10 us to 25 ms, without trim. This is checked by
the benches ramps and model at the five corners and at every crossing, on
the extracted layout (sign-off run and make crossings), with the model's
sweep between (sections 6 and 9).

After release the threshold detector is switched off, and the block draws
leakage only. That is 3.49 nA at tt, 1.2 V and 27 C (bench idle, extracted,
sign-off run, section 8).

A capacitor C1 stores the rail. It is 9.69 pF at tt (the model bench's C1
run, extracted leaf). When the rail falls well below the stored level,
`por_out_b` goes low again (brown-out), and the next rise releases at the
normal threshold.

Short disturbances on a settled rail leave `por_out_b` above 0.8 of VDD.
These are a 200 mV droop of 20 ns and 100 mV peak-to-peak ripple at
250 MHz. The least ratio is 0.995 of VDD (benches droop and ripple at the
five corners, extracted, sign-off run).

## 2. Pins

| pin | direction | function | label in the top cell |
|---|---|---|---|
| vdd | supply | the monitored rail, also the block's supply | Metal1 strap (at 45, 30 um) |
| vss | ground | ground and substrate | Metal1 strap along the left edge (x 0.5 to 1.5 um) |
| por_out_b | output | reset, active low. Low is reset, and high (at VDD) is released. It drives standard-cell inputs (verified with four sg13g2_inv_4, about 45 fF). | Metal3 near the bottom edge (11.2 to 12.2, 1.5 to 2.5 um) |

The subcircuit is `perrail_reset vdd vss por_out_b` in
`spice/perrail_reset.sp`. The layout cell is `perrail_reset`, and `make gds`
writes it to `build/gds/perrail_reset.gds`. Pin coordinates are given from
the origin at the lower left of the 142.9 x 86.9 um core. No LEF is made
yet (the plan's fourth stage).

## 3. Operating conditions

| condition | range |
|---|---|
| VDD, settled | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| power-up ramp, 0 V to VDD | 10 us to 25 ms (linear), verified at 10 us, 1 ms and 25 ms |
| source resistance | 10 ohm (every bench) |
| load on por_out_b | standard-cell inputs, about 45 fF verified |

Every figure is given at the corners below. They are the five corners of
"perrail_reset specification", section 2, which the locked limits hold and
signoff/perrail_reset.toml includes.

| corner | MOS | VDD | temp | rhigh, cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss | ss | 1.08 V | 0 C | wcs |
| ff | ff | 1.32 V | 70 C | bcs |
| fs_rbcs_hot_1v32 | fs | 1.32 V | 70 C | bcs (the crossing with the highest release) |
| ff_rwcs_cold_1v08 | ff | 1.08 V | 0 C | wcs (the crossing with the lowest release) |

The last two are the crossings of MOS, passive, temperature and supply
corners at which `make crossings` puts the release highest and lowest
(section 9). Every other crossing releases between them. Note that a row's
own conditions override VDD or temperature at every corner (for example the
falls from 1.2 V, or the stress at 1.32 V and 70 C).

**Using the block.** Connect vdd to the rail that you want to watch. The
block takes its own supply from the same pin, and vss is its ground and
substrate. Load por_out_b with standard-cell inputs. The benches verify
four sg13g2_inv_4 (about 45 fF), and a heavier load has not been simulated.
por_out_b is a valid reset only once the rail has reached the lowest supply
for a valid reset (section 6), which is 0.44 V at worst. Your logic on the
same rail must also tolerate a fall that stops in the band of section 7,
because such a fall leaves the block released.

**Simulator options.** Every figure of this datasheet was simulated in
ngspice 45 with the kit's OSDI models and the options of
`benches/harness.inc`:

    .options method=gear reltol=1e-3 trtol=1 chgtol=1e-17 vntol=5e-5 abstol=1e-11 rshunt=1e11

The figures of a 1 ms ramp (bench ramp_1ms, 200 ns output step) also need
first-order gear and a 50 ns step cap, `.options maxord=1` and `tran 200n
1.021m 0 50n uic`. Use the same in a testbench of your own. chgtol 1e-17 C
lets the block's femtofarad nodes limit the step. rshunt adds about 10 pA a
node at 1.2 V, which can only raise the idle current.

Other integrators stop some runs at the trip with "timestep too small ...
node vdd" (`make integrator` and the design notes, "Stops under the
integrators of a chip-level bench", extracted netlist):

| integrator | 1 ms ramp, 100 mismatch samples | 10 us and 25 ms ramps |
|---|---|---|
| ngspice's defaults (no .options) | 5 of 100 stopped at tt | tt stopped on its 10 us ramp; ss, ff, fs_rbcs_hot_1v32, ff_rwcs_cold_1v08 ran |
| the options above with second-order gear and no cap | 0 of 100 at tt; 1 of 100 stopped at ss, ff and ff_rwcs_cold_1v08 each; 1 of 100 released twice at fs_rbcs_hot_1v32 | all five corners ran |
| the options above with first-order gear and the 50 ns cap | 0 of 500 at the five corners | not run |

The stop comes from the simulator, and the circuit is smooth where it
stops. At the detector's trip or the latch's set, Newton's iterates run away
by hundreds of volts, the kit's PSP103 puts no limit on them, and its
junction current becomes NaN. Every cut step then starts from the NaN.
ngspice names vdd, but vdd is not the node that failed. If your bench stops
so, rerun it with the options above.

## 4. How it works

```
 vdd ──┬──────────────────────┬──────────────────────────┬──────────────────┐
  ┌────┴───────────┐ det_out ┌┴──────────────────┐ latch_out ┌──────────────┴┐
  │ por_detector   ├────────►│    por_latch      ├──────────►│  por_buffer   ├─► por_out_b
  │ MR RR M1 R2 MD │ det_en  │ M2 C2 M3 M3P INV3 │           │ INV12 INV13   │
  │ INV1 (MN, MP)  │◄────────┤ INV4/INV5 C0      │           │ CB, MB (bo)   │
  │ INV2 MH hold   │         │ INV6..INV10 C6 C7 │           └────────▲──────┘
  │ CD CO CF       │         │ M7 M8 M9          │                    │ bo
  └────────────────┘         └────▲───────▲──────┘                    │
                                bo│       │cap_vdd                    │
                             ┌────┴───────┴──────┐                    │
                             │      por_bod      ├────────────────────┘
                             │ M4 C1 M5 M6 M10   │
                             └───────────────────┘      CV: 200 fF, vdd to vss
```

The top contains four leaf blocks and CV, each in its own file under
`spice/`.

| block | ports | job |
|---|---|---|
| por_detector | vdd vss det_en det_out | raises det_out once d1 passes INV1's trip, and is off and held at "not tripped" while det_en is high |
| por_latch | vdd vss det_out bo cap_vdd latch_out det_en | catches det_out's rising edge and holds it with no static current, turns the detector off only after M2 has closed, and returns to reset on bo |
| por_bod | vdd vss cap_vdd bo | stores the rail on C1 and raises bo when VDD falls below cap_vdd - \|Vtp5\| |
| por_buffer | vdd vss latch_out bo por_out_b | drives por_out_b from latch_out, and MB pulls por_out_b low as soon as bo rises |
| perrail_reset | vdd vss por_out_b | the hard block's top, with CV (the rail's own capacitance) |

**Power-up.** C0 drags the latch's pl5 up with the rail, and INV4 is skewed
low, so latch_out starts low. CB holds the buffer's b2 up, so por_out_b is
low below 0.4 V, where the latch has not yet decided. C6 and C7 hold the
delay chain in its reset state, so M2 is open and det_en is low (M1 on).

**Release.** While det_en is low, the PMOS diode MR and the rhigh string RR
(22 units) from vdd to det_en carry I_R = (VDD - Vsg(MR))/RR. M1, two
fingers beside MR's eight, mirrors a quarter of it into R2 over MD. R2 is
28 units of the same 0.5 x 5 um unit, and MD is an NMOS diode of 64
fingers. INV1 is MN (two fingers like MD's) against MP (eight fingers like
MR's), so MN carries four times I1 at a 32 times smaller width. INV1 trips
when d1 = Vgs(MD) + I1 R2 reaches MN's gate voltage at MP's current. That is
the point where I1 R2 equals the difference of two like NMOS gate voltages.
The release is then

    VDD_rel = Vsg(MR) + (RR / R2) x dVgs(MN, MD) / (I1 / I_R)

The first term is a PMOS Vsg that falls with temperature. The second is a
ratio of like rhigh units times a gate-voltage difference that rises with
temperature. Because ratios of like devices set the release, rhigh's sheet
value moves it by 17 mV from bcs to wcs (detector alone, DC, tt).

The first cut was a plain string instead. M1, a long and weak PMOS, fed R1
over R2, so d1 = k VDD R / (R + Rds1). Its release rode on M1's
on-resistance against rhigh's absolute value, which moved it 222 mV from
bcs to wcs. The present detector is the specification's detector in a new
form. RR over R2 is the rhigh divider, and M1 still gates it (det_en high
turns MR, M1 and MP off). INV1 is still the skewed inverter whose trip sets
the release, and INV2 follows. The release is still the root of d1(VDD) =
Vtrip1(VDD) (design review R1), with a slope difference of 0.31 to 0.33 at
every crossing.

CF and MH make the trip one clean edge on det_out. M2 passes it to pl4,
INV3 pulls pl5 low, and INV4/INV5 latch. INV6 and INV7 are slow in the set
direction only, so M2 stays open some 15 ns while det_out drives pl4 to the
rail. Then pl3 closes M2, and two gates later det_en turns the detector off.
From then on the detector carries no current. Its hold pair (a NOR of o1
and det_en in INV2's place) keeps det_out low until det_en falls again
(design review R24).

**Brown-out.** C1 charges through the diode M4 toward VDD - |Vtp|. The
n-wells of M4, M5 and the latch's M9 are tied to cap_vdd, so C1 cannot
empty into a falling rail. When VDD falls about |Vtp5| below cap_vdd, the
sense PMOS M5 lifts bo against the pull-down M6. M6 is twelve short NMOS in
series with their gates on VDD, so it dies with the rail. bo pulls pl4 (M7)
and latch_out (M8) low, M9 lifts pl5 from C1, and the buffer's MB pulls
por_out_b low at once. MB is there because at a 0.1 to 0.4 V rail the
inverter chain alone would take microseconds to milliseconds (design notes,
"The 1 us fall did not assert"). With the latch reset, det_en is low and
the detector is armed for the next rise.

**Current after release.** Only the off devices leak. The keepers M3 and
M3P hold pl4 at the rail, so INV3 does not conduct (R2).

The block has **no amplifier, no self-biased block and no logic**. Every
stage is an inverter, a pass device, a diode or a passive part, and nothing
biases itself. No stability (loop gain, phase margin) or start-up analysis
applies, and no logic flow (synthesis, timing) applies. Transient benches
on the rising and falling rail check the release and the brown-out instead.

## 5. Characteristics

The table holds every row of the specification and the project's own rows,
from one sign-off run (CI's, `make signoff`). `tools/results_table.py
--datasheet` prints it from that run's spec/values.csv. The column "worst"
is the value nearest its limit and where it was found, and stretch rows gate
nothing. The status column is signoff's own words. They call every figure
of this configuration "on the schematic", although each run simulated the
extracted layout, because each run's cells.spice is the Magic-extracted top
(a `tool:` row on the pending list). The source column is read from those
files. release_mismatch is the 100 fixed-seed samples at tt.
model_agreement compares the model with the transistors of the extracted
layout at each corner (section 9).

| row | limit | value at tt | worst (where) | source | status (signoff) |
|---|---|---|---|---|---|
| release_10us | 0.65 to 1.02 V | 0.8386 | 0.7754 (ff_rwcs_cold_1v08) | extracted layout | met on the schematic |
| release_25ms | 0.65 to 1.02 V | 0.8298 | 0.7659 (ff_rwcs_cold_1v08) | extracted layout | met on the schematic |
| ramp_shift | at most 50 mV | 8.74 | 18.69 (ss) | extracted layout | met on the schematic |
| release_mismatch | 0.65 to 1.02 V | 100 of 100 samples: mean 0.8252, 3 sigma 0.0682 (0.757 to 0.8934) | 0.75697 (tt, 3sigma of 100 samples) | extracted layout | met on the schematic |
| brownout_1us | at least 0.1 V | 0.3315 | 0.1985 (ss vdd=1.2) | extracted layout | met on the schematic |
| brownout_1ms | at least 0.1 V | 0.3915 | 0.2715 (ff vdd=1.2) | extracted layout | met on the schematic |
| recovery_1us | 0.65 to 1.02 V | 0.8377 | 0.7757 (ff_rwcs_cold_1v08 vdd=1.2) | extracted layout | met on the schematic |
| recovery_1ms | 0.65 to 1.02 V | 0.8377 | 0.7757 (ff_rwcs_cold_1v08 vdd=1.2) | extracted layout | met on the schematic |
| droop | at least 0.8 | 0.9959 | 0.9951 (ss vdd=1.08) | extracted layout | met on the schematic |
| ripple | at least 0.8 | 0.9979 | 0.9976 (fs_rbcs_hot_1v32 vdd=1.08) | extracted layout | met on the schematic |
| stress_brownout | at least 0.1 V | 0.4054 | 0.346 (fs_rbcs_hot_1v32 temp=70 vdd=1.32) | extracted layout | met on the schematic |
| idle_current | at most 20 nA | 3.494 | 3.494 (tt temp=27 vdd=1.2) | extracted layout | met on the schematic |
| model_agreement | at most 30 mV | 2.52 | 5.31 (fs_rbcs_hot_1v32) | model against the transistors, extracted layout | met |
| idle_current_hot (stretch) | at most 200 nA | - | 43.106 (ff temp=70 vdd=1.32) | extracted layout | met on the schematic (stretch) |
| brownout_25ms (stretch) | at least 0.25 V | 0.2663 | 0.2663 (tt vdd 1.2; 2 of 5 runs printed it) | extracted layout | not measured (stretch) |
| stress_recovery | 0.65 to 1.02 V | 0.855 | 0.8922 (fs_rbcs_hot_1v32 temp=70 vdd=1.32) | extracted layout | met on the schematic |
| recovery_slow_1ms | 0.65 to 1.02 V | 0.8282 | 0.765 (ff_rwcs_cold_1v08 vdd=1.2) | extracted layout | met on the schematic |
| recovery_slow_25ms | 0.65 to 1.02 V | 0.8288 | 0.766 (ff_rwcs_cold_1v08 vdd=1.2) | extracted layout | met on the schematic |
| early_brownout_assert (stretch) | at least 0.1 V | 0.1 | 0.1 (tt) | extracted layout | met on the schematic (stretch) |
| early_brownout_rearm (stretch) | 0.65 to 1.02 V | 0.8377 | 0.7744 (ff_rwcs_cold_1v08) | extracted layout | met on the schematic (stretch) |
| brownout_1us_108 (stretch) | at least 0.1 V | 0.2454 | 0.1 (ss vdd=1.08) | extracted layout | met on the schematic (stretch) |

Both configurations end **SIGNOFF PASS** in CI's run of commit 8ff86f8
(README, "Results"). All 16 binding rows are met. The stretch row
brownout_25ms is not met at ff and the two crossing corners (section 10).
The drawn block's own configuration (DRC, LVS, and release_1ms_drawn at tt,
ss and ff) also ends **SIGNOFF PASS**.

## 6. Power-up and release threshold

**Power-up.** por_out_b is held low from the bottom of the ramp. CB keeps
it low while the latch cannot yet decide, and the latch releases it at the
threshold below.

**Lowest supply for a valid reset.** Near the bottom of the ramp nothing
drives por_out_b hard, and it follows a share of the rail. The table gives
the lowest VDD from which por_out_b stays below 0.2 VDD until release
(bench ramps, diagnostics vvalid_10us and vvalid_25ms, extracted layout,
sign-off run). Below this level the reset is not valid, so if your logic
must see reset asserted, it needs a rail of at least this level. The faster ramp sets
the level at every corner.

| corner | 10 us ramp | 25 ms ramp | lowest supply for a valid reset |
|---|---|---|---|
| tt | 0.3016 V | 0.0754 V | 0.30 V |
| ss | 0.4397 V | 0.1165 V | 0.44 V |
| ff | 0.1670 V | 0.0957 V | 0.17 V |
| fs_rbcs_hot_1v32 | 0.2137 V | 0.0250 V | 0.21 V |
| ff_rwcs_cold_1v08 | 0.2522 V | 0.0829 V | 0.25 V |

**At the corners.** The table gives the release at each corner (sign-off
run, extracted layout, doc/release_corners.csv). The 1 ms figures are the
model bench's own transistor ramp.

| corner | 10 us ramp | 1 ms ramp | 25 ms ramp | model, 1 ms |
|---|---|---|---|---|
| tt | 0.8386 V | 0.8279 V | 0.8298 V | 0.8304 V |
| ss | 0.8391 V | 0.8203 V | 0.8204 V | 0.8220 V |
| ff | 0.8173 V | 0.8121 V | 0.8153 V | 0.8164 V |
| fs_rbcs_hot_1v32 | 0.8929 V | 0.8863 V | 0.8882 V | 0.8916 V |
| ff_rwcs_cold_1v08 | 0.7754 V | 0.7647 V | 0.7659 V | 0.7670 V |

The corners tt, ss and ff release within 0.81 to 0.84 V, and
the two crossing corners are the extremes of every crossing. Each stays more
than 110 mV inside 0.65 to 1.02 V.

![release at the corners and mismatch](release_corners.png)

*Left, the release at the five corners on the 10 us, 1 ms and 25 ms ramps.
Right, the 100 fixed-seed mismatch samples of ramp_1ms at tt (section 9).
Sign-off run, benches ramps, model and ramp_1ms, extracted layout
(doc/release_corners.csv, doc/mismatch_tt.csv).*

**Against ramp time.** The plot gives the model's curve from 10 us to 25 ms
at every corner. Beside it are the transistor points of the extracted layout
at 10 us, 1 ms and 25 ms, and every crossing's ramps (make model-sweeps,
doc/model_sweeps.csv, doc/model_points.csv, doc/crossings.csv). The model is
within 5.4 mV of every transistor point at the five corners. A faster ramp
releases at most 19 mV higher (ss, 10 us against 25 ms).

![release threshold against ramp time](release_vs_ramp.png)

*Lines are the model, circles the transistors and dots every crossing. make
model-sweeps (benches model, ramps, brownout and brownout_slow at the five
corners) and make crossings, extracted layout.*

## 7. Brown-out detection

**Assertion and recovery at the corners.** Each fall starts from 1.2 V
after 2 ms held (sign-off run, extracted layout,
doc/brownout_corners.csv). The assertion level is the VDD at which
por_out_b falls below VDD/2. The recovery is the release threshold of the
10 us ramp that follows.

| corner | C1 before the fall | 1 us fall to 0.10 V | 1 ms fall to 0.10 V | recovery | 25 ms fall to 0.25 V (stretch) |
|---|---|---|---|---|---|
| tt | 0.967 V | 0.3315 V | 0.3915 V | 0.8377 V | 0.2663 V |
| ss | 0.893 V | 0.1985 V | 0.4553 V | 0.8396 V | 0.3703 V |
| ff | 1.022 V | 0.3756 V | 0.2715 V | 0.8160 V | does not assert |
| fs_rbcs_hot_1v32 | 0.947 V | 0.2841 V | 0.3122 V | 0.8914 V | does not assert |
| ff_rwcs_cold_1v08 | 1.016 V | 0.3907 V | 0.3351 V | 0.7757 V | does not assert |

From 1.08 V, the supply's low end, a 1 us fall asserts at 0.10 V at ss,
which is the bottom of the fall, and at 0.2454 V at tt (a project stretch
row). After 10 ms at 1.32 V and 70 C (stress), a 1 us fall asserts at 0.346
to 0.416 V at the five corners, and its recovery releases at 0.7894 to
0.8922 V (sign-off run).

**The band of falls that leave the block released.** A fall that stops
above the assertion level and below the release threshold does not reset
the block. por_out_b stays high while VDD sits in that band, and no new
release edge follows when the rail comes back. Your logic on the same rail
must therefore tolerate VDD in this band without a reset. The table gives the
band at each corner. The lower end is the assertion level of that fall, and
the upper end is the release threshold of the 10 us ramp (sign-off run,
extracted layout). The slow-fall level is the 1 ms fall's, which is near
the static level. A fast fall that stops in the band may still assert
during its hold, which was not simulated.

| corner | band, slow falls (1 ms) | band, 1 us falls |
|---|---|---|
| tt | 0.39 to 0.84 V | 0.33 to 0.84 V |
| ss | 0.46 to 0.84 V | 0.20 to 0.84 V |
| ff | 0.27 to 0.82 V | 0.38 to 0.82 V |
| fs_rbcs_hot_1v32 | 0.31 to 0.89 V | 0.28 to 0.89 V |
| ff_rwcs_cold_1v08 | 0.34 to 0.78 V | 0.39 to 0.78 V |

**How soon after power-up it can fire.** C1 charges through M4 after the
rail has risen, so right after release it holds less than its full level
(design review R9). The bench early_brownout applies a 1 us fall to 0.10 V
that starts 20 us after the end of a 10 us ramp (sign-off run, extracted).
Release comes about 7 us into the ramp, so the fall starts some 23 us after
release. It finds C1 at 0.51 V (ss) to 0.89 V (ff) and asserts at every
corner. The assertion is at 0.31 V (ff), 0.18 V (fs_rbcs_hot_1v32) and
0.11 V (ff_rwcs_cold_1v08), and at tt and ss only at the bottom of the fall
(0.10 V, during the hold).

The model gives C1 after the same ramp (por_bod alone, doc/model_early.csv).
At tt it is 0.69 V after 20 us, 0.85 V after 100 us, 0.95 V after 1 ms and
0.97 V after 2 ms. In the model, a 1 ms fall starting 20 us after the ramp
already asserts at 0.38 V (tt) to 0.39 V (ss), against 0.39 and 0.46 V 2 ms
after. From about 20 us after release, a fall to near 0 V is therefore
caught at every corner. A slow fall is caught at nearly its full level from
then on, and a fast fall in the first milliseconds is caught only when it
goes low.

**Against fall time.** In the model, C1 droops during the fall by the
currents out of cap_vdd (por_bod with cap_vdd forced, and the latch's M9).
Reset asserts where M5 has lifted bo to the level at which MB pulls
por_out_b to VDD/2 (`pormodel/model.py`, brownout_level). For 1 ms falls
the model is within 1.1 to 9.1 mV of the transistors at the five corners.
For the 25 ms fall to 0.25 V it is within 2.5 mV (tt) and 1.3 mV (ss),
where the transistors assert. It finds no assertion at ff,
fs_rbcs_hot_1v32 and ff_rwcs_cold_1v08, and neither do the transistors.

On faster falls the model reads high, because it takes bo at its DC level
while M5 (0.15/5 um) charges bo in hundreds of ns. On 1 us falls it is 67
to 276 mV high (0.474 V against 0.1985 V at ss). In the third stage the
brownout deck was run by hand with its fall time changed (tt and ss,
extracted). It put the model 5 and 35 mV high on 100 us falls, and 32 and
109 mV high on 10 us falls. Read the curve below as the model's for falls
of about 100 us and slower, and use the transistor figures above for faster
ones (make model-sweeps, doc/model_points.csv, curves in
doc/model_sweeps.csv).

![brown-out level against fall time](brownout_vs_fall.png)

*Lines are the model, circles the transistors on the 1 us and 1 ms falls
(bench brownout), and squares the 25 ms fall to 0.25 V (bench
brownout_slow). The shaded fall times are where the model reads high. make
model-sweeps at the five corners, extracted layout.*

## 8. Current and disturbances after release

**Current.** The idle figure is the mean current into vdd over 1 ms, at
least 4 ms after release, with the load's own supply kept apart (bench
idle, extracted layout, make idle-sweep, doc/idle_vs_temp.csv). The limit
is 20 nA at tt, 1.2 V and 27 C, where the block draws 3.494 nA. The stretch
limit is 200 nA at ff, 1.32 V and 70 C, where it draws 43.11 nA.

| corner | 1.2 V: 0 / 27 / 50 / 70 C | 1.32 V: 0 / 27 / 50 / 70 C |
|---|---|---|
| tt | 2.75 / 3.49 / 5.17 / 8.55 nA | 3.51 / 4.40 / 6.29 / 9.97 nA |
| ss | 2.03 / 2.12 / 2.31 / 2.75 nA | 2.36 / 2.49 / 2.72 / 3.21 nA |
| ff | 6.08 / 10.7 / 20.4 / 37.9 nA | 8.28 / 13.6 / 24.2 / 43.1 nA |
| fs_rbcs_hot_1v32 | 3.46 / 4.95 / 8.24 / 14.6 nA | 4.63 / 6.39 / 10.1 / 16.9 nA |
| ff_rwcs_cold_1v08 | 6.09 / 10.7 / 20.4 / 37.9 nA | 8.28 / 13.6 / 24.2 / 43.2 nA |

The temperature sweep overrides each corner's own temperature, so the two
ff rows differ only in their passives. All of the current is leakage of the
off devices (MR, M1, MP and INV1 are off once det_en is high). The bench
adds a 100 Gohm shunt on each node, about 10 pA a node at 1.2 V, which can
only raise the figure.

While the rail rises, the detector draws the replica's current I_R, M1's
quarter of it and MP's equal share. That is about 2.25 I_R at the release
threshold, or 3.1 uA at tt and 5.1 uA at ff and fs_rbcs_hot_1v32 (I_R from
the model bench, doc/model_corners.csv). It draws nothing once released.

![idle current against temperature](idle_vs_temp.png)

*Bench idle at the five corners, 1.2 V and 1.32 V, 0, 27, 50 and 70 C
(make idle-sweep, extracted layout). The dashed line is the 20 nA limit and the
dotted line the 200 nA stretch limit.*

**Disturbances.** The benches droop and ripple hold the rail at 1.32 V for
10 ms, so that C1 is at its highest, and then disturb it at 1.08 V. The
lowest por_out_b / VDD is 0.9959 at tt through the droop and 0.9979 through
the ripple. The worst over the five corners is 0.9951 (ss) and 0.9976
(fs_rbcs_hot_1v32), against the limit of 0.8 (sign-off run, extracted
layout).

## 9. Corners, mismatch and the model

**At every crossing.** `make crossings` runs every crossing of tt, ss, ff,
sf and fs MOS with typ, bcs and wcs passives, 0 and 70 C, and 1.08 and
1.32 V (extracted layout, doc/crossings.csv). Every crossing releases
within 0.7650 to 0.8929 V. That holds on the 10 us and 25 ms ramps, after
the stress fall (1.32 V, 70 C), and on the 1 ms and 25 ms recoveries of
recovery_slow (1.2 V). The highest is fs MOS with bcs passives at 70 C, and
the lowest ff MOS with wcs passives at 0 C.

Over every MOS and passive crossing the stress fall asserts at 0.346 to
0.472 V and recovers at 0.7894 to 0.8922 V. The slow recoveries of
recovery_slow, a 1 ms and a 25 ms ramp after a 1 us fall, release at 0.7650
to 0.8882 V over every crossing. The hold pair keeps the detector off until
det_en falls.

rhigh's corner alone moves the release 17 mV at tt. Temperature moves it
+0.23 to +0.54 mV/K at any MOS and passive corner (detector alone, DC,
schematic).

![release at every crossing](crossings.png)

*Benches ramps, stress and recovery_slow at every crossing of MOS, passive,
temperature and supply corners (make crossings, extracted layout). The grey
band is the plan's target of 0.73 to 0.94 V.*

**Mismatch.** ramp_1ms runs 100 fixed-seed samples at tt on a 1 ms ramp
(sign-off run, extracted, doc/mismatch_tt.csv). Every sample releases once.
The mean is 0.8252 V and 3 sigma is 68.2 mV (0.7570 to 0.8934 V). At the
other corners 3 sigma is 66.3 to 71.0 mV, and mean +- 3 sigma stays within
0.69 to 0.98 V (make mismatch-corners, outside CI, extracted, README,
"Mismatch at the corners"). The release's gain on the offset between MN and
MD, and on the mirror's offset between MR and M1, is about 3. That is why
the spread is larger than the first cut's 21.5 mV.

**The model of the release.** The release is the root of d1(VDD) =
Vtrip1(VDD), plus the detector's lag times the ramp rate
(`pormodel/model.py`). d1 = VDD R_low / (R_low + Rds1), where R_low is R2
over MD. Rds1 = (VDD - d1)/I1 is M1's on-resistance as the replica sets it,
with I1 = (I1/I_R) (VDD - det_en - Vsg(MR))/RR. Vtrip1 is MN's gate voltage
where its current equals MP's. Every parameter comes from a leaf simulated
alone at the corner, on the extracted leaves (`pormodel/characterise.py`),
and nothing is fitted to the block's ramp.

Note that det_en is not at 0 V while the detector is live. The replica's
current holds it 5.5 to 10.9 mV up through the latch's INV10, and that adds
to the release one for one.

The table gives the model at the static root (make model-sweeps,
doc/model_corners.csv). It was run while ramp_1ms still used second-order
gear. The sign-off run's errors with first-order gear are 1.72 to 5.31 mV.

| corner | V0 | Vsg(MR) | I_R | I1/I_R | RR | R2 | Rds1 | Vgs(MD) | Vtrip1 | det_en | slope difference | lag | model at 1 ms | transistors | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8303 V | 0.316 V | 1.39 uA | 0.253 | 363 kohm | 462 kohm | 1396 kohm | 0.174 V | 0.337 V | 7.9 mV | 0.318 | 61 ns | 0.8304 V | 0.8279 V | 2.51 mV |
| ss | 0.8219 V | 0.370 V | 0.92 uA | 0.251 | 481 kohm | 612 kohm | 1774 kohm | 0.270 V | 0.411 V | 7.2 mV | 0.315 | 136 ns | 0.8220 V | 0.8203 V | 1.74 mV |
| ff | 0.8164 V | 0.250 V | 2.24 uA | 0.256 | 248 kohm | 316 kohm | 967 kohm | 0.080 V | 0.262 V | 10.9 mV | 0.317 | 3 ns | 0.8164 V | 0.8119 V | 4.51 mV |
| fs_rbcs_hot_1v32 | 0.8916 V | 0.323 V | 2.25 uA | 0.255 | 248 kohm | 316 kohm | 1048 kohm | 0.108 V | 0.289 V | 9.8 mV | 0.317 | 3 ns | 0.8916 V | 0.8862 V | 5.44 mV |
| ff_rwcs_cold_1v08 | 0.7670 V | 0.278 V | 1.01 uA | 0.254 | 481 kohm | 612 kohm | 1849 kohm | 0.139 V | 0.295 V | 5.5 mV | 0.320 | 75 ns | 0.7670 V | 0.7648 V | 2.26 mV |

**Threshold jitter (an estimate).** The jitter figure is the rms noise at
d1 with VDD held at the release threshold, divided by the slope difference.
The noise is integrated by .noise on the detector alone from 1 kHz to
10 GHz. The lower end is the inverse of a 1 ms ramp, since slower noise is
an offset within one ramp. The jitter is 2.2 to 2.5 mV rms at the five
corners, from a noise at d1 of 0.70 to 0.81 mV rms (make model-sweeps,
doc/model_corners.csv). That is about three times the first cut's, since
the slope difference is lower. It leaves out INV1's own input noise, and it
is an estimate, not a measured spread. The mismatch spread above is some 10
times larger.

## 10. Not met, and not built

Every item below is on `signoff/pending`, which CI prints, with its best
figure. Figures are on the extracted layout unless stated.

- **Mismatch against the plan's budget.** 3 sigma of the release over 100
  samples is 68.2 mV at tt and 66.3 to 71.0 mV at the other four corners,
  against the plan's 40 mV. The specification's row is met, and mean +- 3
  sigma stays within 0.69 to 0.98 V at every corner. Three attempts are
  recorded in the design notes. The third, source degeneration of the
  mirror, met the budget at tt on the schematic. It is the next step, since
  it needs the detector redrawn.
- **The 25 ms fall (stretch)** does not assert at ff, fs_rbcs_hot_1v32 and
  ff_rwcs_cold_1v08. The M6 stack and M10 sink more than C1 can give bo on
  so slow a fall. ff_rwcs_cold_1v08 is cold, but its fast MOS leak enough.
- **Plan targets that are not rows** were measured and missed. These figures
  are from the first por_bod on the schematic (design notes).
  - C1 loses 122 mV over 1 ms at 1.08 V, ff, 70 C (target 50 mV).
  - cap_vdd - |Vtp5| after 10 ms at 1.32 V is 0.907 V at ff (target
    0.80 V). The droop row holds all the same, because of the M6 stack.
  - On recovery, bo clears 0.67 to 2.99 us after VDD passes
    cap_vdd - |Vtp5| (target 0.2 us).
  - A 50 ns bo pulse at full VDD resets the latch (target no event under
    100 ns).
- **A second rail** with pin-selected thresholds, named in the
  specification as later work, is not built.
- **Sign-off tool's label** (`tool:`). signoff's table calls the main
  configuration's figures "on the schematic", but they are on the extracted
  layout (section 5).

## 11. Layout

![the drawn block](layout.png)

*The drawn block. `make gds`, then `tools/layout_png.py` on
build/gds/perrail_reset.gds.*

The core is 142.9 x 86.9 um, or 12,375 um2 (signoff, pex). C1's 3 x 3 array
of 26.7 um cap_cmim units (por_bod, 8,246.8 um2) is most of it. The
detector (1,286.5 um2), the latch (408.7 um2) and the buffer (279.8 um2)
with CV are placed in a column on its left.

The detector draws its three ratios for matching. RR's and R2's units share
one size and are interleaved symmetrically in one row, with a dummy at each
end. MN's two fingers sit in the middle of one row of 68 identical fingers,
with MD's 64 and end dummies. MR, M1 and MP are interleaved about the
centre of one PMOS row, with end dummies.

![the drawn detector](detector_layout.png)

*The drawn detector. `make gds`, then `tools/layout_png.py` on the cell
por_detector.*

Each cell is drawn by its own Magic script in `layout/` from the kit's
device generators, and `make gds` writes the GDS. DRC and LVS of all five
cells pass (perrail_reset_layout.toml, SIGNOFF PASS). The layout's own rule
figures pass as well (`make gds-rules`). The substrate ties lie within
6.16 um of every N+ area outside a well, against LU.b's 20 um, and the
spacing beside wide lines meets its rules (README, "Layout"). No cell has
a TopMetal2 line wider than 5 um, so the TopMetal2 rule (TM2.bR, 5 um beside
such lines over a run above 50 um) has nothing to measure. Pins vdd, vss
and por_out_b are labelled in the top cell (section 2).

The extraction has no wire resistance (capacitance only). It also has no
n-well capacitance, because the kit's extraction has none, so CV, a drawn
200 fF cap_cmim, is the rail's capacitance. No density or antenna checks
are run.

## 12. How each figure was made

| figure | command | netlist |
|---|---|---|
| table of section 5 | `make signoff` (CI), then `python3 tools/results_table.py --datasheet` | extracted layout |
| release and brown-out sweeps, model against transistors (doc/model_*.csv, doc/release_vs_ramp.png, doc/brownout_vs_fall.png) | `make model-sweeps` | model from leaf simulations of the extracted leaves, with transistor points on the extracted top |
| release at the corners, mismatch histogram, falls at each corner (doc/release_corners.csv, doc/mismatch_tt.csv, doc/brownout_corners.csv, doc/release_corners.png) | `make signoff`, then `make datasheet-data` | extracted layout |
| idle current against temperature (doc/idle_vs_temp.csv, doc/idle_vs_temp.png) | `make idle-sweep` | extracted layout |
| every crossing (doc/crossings.csv, doc/crossings.png) | `make crossings` | extracted layout |
| layout pictures (doc/layout.png, doc/detector_layout.png) | `make gds`, then `tools/layout_png.py` | layout |

Each CSV opens with a comment line naming the run that made it, and each
plot carries it as a footnote. You can remake a figure with the command in
its row.

# Part 2: perrail_reset_hv

perrail_reset_hv is the reset of a second rail, vdd2, of 1.8, 2.5, 3.0 or
3.3 V, picked by two straps. It uses the technique of perrail_reset in
thick-oxide (sg13_hv) devices and gives the rail's reset, por2_out_b, in the
vdd domain. Place one beside perrail_reset for each further rail and
connect its por_in_b to perrail_reset's por_out_b. The block is not drawn
yet. Every figure in this part is from the schematic with estimated wire
loads, from the sign-off run of signoff/perrail_reset_hv.toml that the
README records ("Results of perrail_reset_hv") unless another run is named.

## 13. Pins and codes

| pin | domain | direction | function |
|---|---|---|---|
| vdd | vdd | supply | the always-on 1.2 V rail, for the output |
| vss | | ground | shared with perrail_reset |
| vdd2 | vdd2 | supply | the watched rail, at most 3.63 V |
| sel1, sel0 | vdd2 | in | straps, each tied to vdd2 or vss |
| por_in_b | vdd | in | perrail_reset's por_out_b |
| por2_out_b | vdd | out | low while vdd2 is under its release, absent or in brown-out, and while por_in_b is low |

Tie each strap to vdd2 or vss. The straps are read while the detector is on,
so a change after release takes effect at the next rise of vdd2 or the next
brown-out. Each code's release window is 0.5417 to 0.85 of its rail.

| sel1 sel0 | rail | release limit | replica diodes |
|---|---|---|---|
| 0 0 | 1.8 V | 0.975 to 1.530 V | one |
| 0 1 | 2.5 V | 1.355 to 2.125 V | two |
| 1 0 | 3.0 V | 1.625 to 2.550 V | two |
| 1 1 | 3.3 V | 1.788 to 2.805 V | two |

The block is checked at the five corners of section 3, with vdd2 at 0.9,
1.0 and 1.1 of the code's rail where section 3 gives vdd at 1.08, 1.20 and
1.32 V. The thick-oxide devices follow the kit's rating for the 3.3 V rail
at lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS), as the kit's IO
cells use them, and the block is checked up to 3.63 V. The model cards'
safe-operating checks (SWSOA) were not used.

## 14. Release of each code

The table gives vdd2 at por2_out_b's release on the 10 us and the 25 ms
ramps (bench ramps_hv, vdd up first).

| corner | code 0 0, 10 us / 25 ms | code 0 1 | code 1 0 | code 1 1 |
|---|---|---|---|---|
| tt | 1.240 / 1.199 V | 1.755 / 1.730 V | 2.060 / 2.058 V | 2.172 / 2.200 V |
| ss | 1.385 / 1.215 V | 1.877 / 1.824 V | 2.079 / 2.118 V | 2.222 / 2.246 V |
| ff | 1.251 / 1.212 V | 1.670 / 1.649 V | 2.031 / 2.037 V | 2.172 / 2.206 V |
| fs_rbcs_hot_1v32 | 1.337 / 1.289 V | 1.829 / 1.799 V | 2.196 / 2.190 V | 2.339 / 2.361 V |
| ff_rwcs_cold_1v08 | 1.225 / 1.105 V | 1.640 / 1.615 V | 1.884 / 1.903 V | 1.985 / 2.027 V |

Every release is inside its code's limit, and the codes are in order at
every corner. Code 0 0 releases later on the fast ramp, by 40 mV at tt and
170 mV at ss, which is over the plan's 2 % of the rail (design notes, "The
ramp shift of code 0 0"). The other codes stay within 1 % of their rails.

**Temperature.** The detector alone, at DC, drifts 0.93 to 1.07 mV/K for
code 0 0, -0.50 to -0.22 mV/K for code 0 1, 0.72 to 1.06 mV/K for code 1 0
and 1.28 to 1.57 mV/K for code 1 1 between 0 and 70 C at the five corners
(bench detector_hv). On the transistors at tt, ramps_hv at 0, 27 and 70 C
gives 0.16 and 1.04 mV/K (code 0 0, 10 us and 25 ms ramps), -0.30 and -0.34
(0 1), 0.77 and 0.90 (1 0), and 1.31 and 1.47 mV/K (1 1), listed in
doc/drift_hv.csv (make drift-hv). Code 0 0 misses the plan's 0.05 % of the
rail a kelvin (0.9 mV/K) at DC.

**Mismatch.** 100 fixed-seed samples of a 100 us ramp at tt give, for code
1 1, a mean of 2.191 V and 3 sigma of 68 mV (2.1 % of the rail), and for
code 0 0 a mean of 1.210 V and 3 sigma of 35.5 mV (2.0 %), from 99 samples
(make mismatch-hv-c0, doc/mismatch_hv.md). Sample 33 of code 0 0 stopped
with "timestep too small" and gave no release. Both are within the plan's
3.3 % of the rail. The other corners' mismatch is not run yet.

**Strap switches.** Each strap switch's on-resistance is at most 0.73 % of
one rhigh unit at the release (bench detector_hv, ff).

## 15. Brown-out, absent rail and the order of the rails

| corner | 1 us / 1 ms fall, vdd2 at assertion | release on the 10 us recovery, after the 1 us / 1 ms fall | release after a 25 ms fall to 0.4 V and 1 ms held |
|---|---|---|---|
| tt | 0.869 / 0.648 V | 2.180 / 2.175 V | 2.179 V |
| ss | 0.828 / 0.695 V | 2.236 / 2.227 V | 2.229 V |
| ff | 0.890 / 0.770 V | 2.174 / 2.174 V | 2.093 V |
| fs_rbcs_hot_1v32 | 0.882 / 0.717 V | 2.342 / 2.339 V | 2.246 V |
| ff_rwcs_cold_1v08 | 0.786 / 0.586 V | 1.993 / 1.993 V | 1.994 V |

The figures are for code 1 1 (benches brownout_hv and absent_hv). A fall of
vdd2 is asserted by the brown-out detector when vdd2 falls well below the
level that C1 holds, and in any case by the sense of vdd2 in the level
shifter, which trips between 0.58 and 0.77 V of vdd2 (the level shifter
alone, first cut). por2_out_b is below
0.1 of vdd by the time vdd2 passes 0.5 V on falls of 1 us, 1 ms and 25 ms
at every corner. While vdd2 is absent the sense lifts bo to 0.77 to 1.01 V
and clears the latch on vdd2, so a slow fall that the brown-out detector
misses still releases at the code's threshold on the way back. A fall that
stops below the release threshold but above the assertion levels in the
table (0.59 to 0.89 V) is not asserted, and leaves the block released.

With vdd2 at 0 V, por2_out_b stays below 0.1 of vdd from a vdd of 0.18 V
(ff) to 0.42 V (ss) on vdd's 10 us rise. Below that, nothing drives it
hard, as in perrail_reset (section 6).

With vdd2 up before vdd, por2_out_b releases within 22 ns of por_in_b
(ss). When vdd falls to 0.10 V with vdd2 up, por2_out_b falls with
por_in_b and releases with it, within 23 ns (bench order_hv, with a drawn
and extracted perrail_reset giving por_in_b). A 1 us fall of vdd2 to 0.10 V
with vdd up moves por_out_b of perrail_reset by at most 1.5 % of vdd
(0.985 of vdd at its lowest).

## 16. Current and disturbances after release

| corner | vdd2 current | vdd current into the block | lowest por2_out_b / vdd in the droop |
|---|---|---|---|
| tt | 0.29 nA | 0.54 nA | 0.9998 |
| ss | 0.26 nA | 0.05 nA | 0.9998 |
| ff | 0.79 nA | 10.5 nA | 0.9999 |
| fs_rbcs_hot_1v32 | 0.35 nA | 3.0 nA | 0.9999 |
| ff_rwcs_cold_1v08 | 0.29 nA | 1.0 nA | 0.9998 |

The currents are the means over the last 1 ms, 4 ms after release, code 1 1
(bench idle_hv, with shunts of 10 Tohm on every node, which add at most
0.2 nA). The limits are 20 nA from vdd2 and 2 nA from vdd at tt, and 200 nA
from vdd2 at ff, 70 C. The droop is 0.17 of the rail for 20 ns with 2 ns
edges at 0.9 of the rail, after 10 ms at 1.1 of it (bench droop_hv).

A full-rail bo pulse of 100 ns or more resets the latch on vdd2 (first cut
of por_latch_hv alone), so the brown-out path has no pulse filter.

## 17. Device voltages

Every bench prints the largest voltage across any two terminals of an
sg13_lv and of an sg13_hv device of the block. At tt, ss and
ff_rwcs_cold_1v08 they stay at or below 1.25 V and 3.31 V, except in
droop_hv, whose 10 ms at 1.1 of the rail puts 3.63 V on vdd2 at every
corner. Where a rail sits
at its limit (vdd at 1.32 V at ff and fs_rbcs_hot_1v32, vdd2 at 3.63 V
there and in droop_hv's 10 ms at 1.1 of the rail) switching edges kick
nodes past the rail, to at most 1.340 V and 3.666 V. These stand on the
pending list.

## 18. How each figure of part 2 was made

| figures | command |
|---|---|
| sections 14 to 17, rows of the README | `signoff run signoff/perrail_reset_hv.toml` (make signoff), schematic |
| drift on the transistors | `make drift-hv` (ramps_hv at tt, 0, 27 and 70 C), doc/drift_hv.csv |
| mismatch of code 0 0 | `make mismatch-hv-c0`, doc/mismatch_hv.md |
| one bench at one corner | `make sim-hv BENCH=ramps_hv CORNER=tt` |
