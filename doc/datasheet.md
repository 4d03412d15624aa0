# perrail_reset datasheet

Power-on reset and brown-out detector with no steady-state current, for the
always-on domain of a power-management chip. IHP SG13G2, sg13_lv MOS,
rhigh resistors, cap_cmim capacitors; 1.2 V rail. Hard block, drawn in
Magic and signed off on its extracted netlist.

This is a user guide. Every figure names its source: **model** (the Python
model, `pormodel`), **schematic** (the hand-written netlists in `spice/`) or
**extracted layout** (the Magic-extracted netlist of the drawn block), and
the run that made it. "Sign-off run" means one whole
`signoff run signoff/perrail_reset.toml` as `make signoff` runs it, on the
extracted layout at the seven corners below (README, "Results").

## 1. What it does

- While the rail rises from 0 V, `por_out_b` is low (reset). It is released
  once VDD passes the release threshold, 0.65 to 1.02 V at every corner and
  ramp time from 10 us to 25 ms, without trim (benches ramps and model at
  seven corners, extracted, sign-off run; the model's sweep between; section 6).
- After release the threshold detector is switched off: the block draws
  leakage only (2.22 nA at tt, 1.2 V, 27 C: bench idle, extracted, sign-off
  run; section 8).
- A capacitor C1 (9.69 pF at tt: the model bench's C1 run, extracted leaf)
  stores the rail. When the rail falls well below
  the stored level, `por_out_b` goes low again (brown-out), and the next
  rise releases at the normal threshold.
- Short disturbances on a settled rail (a 200 mV, 20 ns droop; 100 mV
  peak-to-peak ripple at 250 MHz) leave `por_out_b` above 0.8 of VDD
  (benches droop and ripple at seven corners, extracted, sign-off run:
  0.995 of VDD at the least).

## 2. Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | the monitored rail, also the block's supply |
| vss | ground | ground and substrate |
| por_out_b | output | reset, active low: low = reset, high (at VDD) = released; drives standard-cell inputs (verified with four sg13g2_inv_4, about 45 fF) |

Subcircuit: `perrail_reset vdd vss por_out_b` (`spice/perrail_reset.sp`);
layout cell `perrail_reset` (`make gds` writes `build/gds/perrail_reset.gds`),
pins labelled in the top cell: vdd on a Metal1 strap (at 45, 30 um), vss
on the Metal1 strap along the left edge (x 0.5 to 1.5 um), por_out_b on
Metal3 near the bottom edge (11.2 to 12.2, 1.5 to 2.5 um); origin at the
lower left of the 142.9 x 86.9 um core. No LEF is made yet (the plan's
fourth stage).

## 3. Operating conditions

| condition | range |
|---|---|
| VDD, settled | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| power-up ramp, 0 V to VDD | 10 us to 25 ms (linear); verified at 10 us, 1 ms and 25 ms |
| source resistance | 10 ohm (every bench) |
| load on por_out_b | standard-cell inputs, about 45 fF verified |

Corners of every figure (signoff/perrail_reset.toml):

| corner | MOS | VDD | temp | rhigh, cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss | ss | 1.08 V | 0 C | wcs |
| ff | ff | 1.32 V | 70 C | bcs |
| sf | sf | 1.08 V | 0 C | typical |
| fs | fs | 1.32 V | 70 C | typical |
| ss_rbcs | ss | 1.08 V | 0 C | bcs (a crossing of the MOS and resistor corners) |
| ff_rwcs | ff | 1.32 V | 70 C | wcs (the other crossing) |

A row's own conditions (for example the falls from 1.2 V, the stress at
1.32 V and 70 C) override VDD or temperature at every corner.

## 4. How it works

```
 vdd ──┬──────────────────────┬──────────────────────────┬──────────────────┐
  ┌────┴───────────┐ det_out ┌┴──────────────────┐ latch_out ┌──────────────┴┐
  │ por_detector   ├────────►│    por_latch      ├──────────►│  por_buffer   ├─► por_out_b
  │ M1 R1 R2 MH    │ det_en  │ M2 C2 M3 M3P INV3 │           │ INV12 INV13   │
  │ INV1 INV2      │◄────────┤ INV4/INV5 C0      │           │ CB, MB (bo)   │
  │ CD CO CF       │         │ INV6..INV10 C6 C7 │           └────────▲──────┘
  └────────────────┘         │ M7 M8 M9          │                    │ bo
                             └────▲───────▲──────┘                    │
                                bo│       │cap_vdd                    │
                             ┌────┴───────┴──────┐                    │
                             │      por_bod      ├────────────────────┘
                             │ M4 C1 M5 M6 M10   │
                             └───────────────────┘      CV: 200 fF, vdd to vss
```

**Power-up.** C0 drags the latch's pl5 up with the rail and INV4 is skewed
low, so latch_out starts low; CB holds the buffer's b2 up, so por_out_b is
low below 0.4 V where the latch has not yet decided. C6 and C7 hold the
delay chain in its reset state, so M2 is open and det_en low (M1 on).

**Release.** M1 (a long, weak PMOS) and the rhigh string R1 (8 units) over
R2 (14 units) set d1 = k VDD R / (R + Rds1). INV1 is skewed low; its trip
rises with its supply more slowly than d1, so the two cross once: the
release threshold is the root of d1(VDD) = Vtrip1(VDD) (design review R1).
CF and MH make the trip one clean edge on det_out. M2 passes it to pl4,
INV3 pulls pl5 low and INV4/INV5 latch. INV6 and INV7 are slow in the set
direction only, so M2 stays open some 15 ns while det_out drives pl4 to the
rail (design notes, "The latch's set was a race": ramp_1ms, schematic
with wire loads); then pl3 closes M2 and, two gates later, det_en turns M1 off. From
then on the divider and INV1 carry no current.

**Brown-out.** C1 charges through the diode M4 toward VDD - |Vtp|. Its
n-wells (M4, M5, and the latch's M9) sit on cap_vdd, so C1 cannot empty into
a falling rail. When VDD falls about |Vtp5| below cap_vdd, the sense PMOS
M5 lifts bo against the pull-down M6 (twelve short NMOS in series, gates on
VDD, dying with the rail). bo pulls pl4 (M7) and latch_out (M8) low, M9
lifts pl5 from C1, and the buffer's MB pulls por_out_b low at once (at a
0.1 to 0.4 V rail the inverter chain alone would take microseconds to
milliseconds; design notes, "The 1 us fall did not assert"). With the latch reset, det_en is low and the detector is
armed for the next rise.

**Where the current goes after release.** Leakage of the off devices; the
keepers M3 and M3P hold pl4 at the rail so INV3 does not conduct (R2).

The block has **no amplifier, no self-biased block and no logic**: every
stage is an inverter, a pass device, a diode or a passive part, and nothing
biases itself. So no stability (loop gain, phase margin) or start-up
analysis applies, and no logic flow (synthesis, timing) applies; the
release and the brown-out are checked by transient benches on the rising
and falling rail instead.

## 5. Characteristics

Every row of the specification and the project's own rows, from one sign-off
run (`make signoff`; `tools/results_table.py --datasheet` prints this
table from its spec/values.csv). "worst" is the value nearest its limit and
where it was found; stretch rows gate nothing. The status column is
signoff's own words, which call every figure of this configuration "on the
schematic" although each run simulated the extracted layout (each run's
cells.spice is the Magic-extracted top; a `tool:` row on the pending list);
the source column is read from those files. release_mismatch is the 100
fixed-seed samples at tt; model_agreement compares the model with the
transistors of the extracted layout at each corner (section 6).

| row | limit | value at tt | worst (where) | source | status (signoff) |
|---|---|---|---|---|---|
| release_10us | 0.65 to 1.02 V | 0.8328 | 1.0099 (ss_rbcs) | extracted layout | met on the schematic |
| release_25ms | 0.65 to 1.02 V | 0.8183 | 0.656 (ff_rwcs) | extracted layout | met on the schematic |
| ramp_shift | at most 50 mV | 14.57 | 25.18 (ss) | extracted layout | met on the schematic |
| release_mismatch | 0.65 to 1.02 V | 100 of 100 samples: mean 0.8103, 3 sigma 0.0215 (0.7888 to 0.8319) | 0.78878 (tt, 3sigma of 100 samples) | extracted layout | met on the schematic |
| brownout_1us | at least 0.1 V | 0.3315 | 0.1985 (ss vdd=1.2) | extracted layout | met on the schematic |
| brownout_1ms | at least 0.1 V | 0.3915 | 0.2715 (ff vdd=1.2) | extracted layout | met on the schematic |
| recovery_1us | 0.65 to 1.02 V | 0.8314 | 1.0101 (ss_rbcs vdd=1.2) | extracted layout | met on the schematic |
| recovery_1ms | 0.65 to 1.02 V | 0.8314 | 1.0101 (ss_rbcs vdd=1.2) | extracted layout | met on the schematic |
| droop | at least 0.8 | 0.9959 | 0.995 (ss_rbcs vdd=1.08) | extracted layout | met on the schematic |
| ripple | at least 0.8 | 0.9979 | 0.9977 (ss vdd=1.08) | extracted layout | met on the schematic |
| stress_brownout | at least 0.1 V | 0.4054 | 0.346 (fs temp=70 vdd=1.32) | extracted layout | met on the schematic |
| idle_current | at most 20 nA | 2.224 | 2.224 (tt temp=27 vdd=1.2) | extracted layout | met on the schematic |
| model_agreement | at most 30 mV | 0.79 | 5.68 (ff) | model against the transistors, extracted layout | met |
| idle_current_hot (stretch) | at most 200 nA | - | 34.879 (ff temp=70 vdd=1.32) | extracted layout | met on the schematic (stretch) |
| brownout_25ms (stretch) | at least 0.25 V | 0.2663 | 0.2663 (tt vdd 1.2; 3 of 7 runs printed it) | extracted layout | not measured (stretch) |
| stress_recovery | 0.65 to 1.02 V | 0.8534 | 1.08 (ss_rbcs temp=70 vdd=1.32) | extracted layout | missed on the schematic |
| early_brownout_assert (stretch) | at least 0.1 V | 0.1 | 0.1 (tt) | extracted layout | met on the schematic (stretch) |
| early_brownout_rearm (stretch) | 0.65 to 1.02 V | 0.8314 | 1.0088 (ss_rbcs) | extracted layout | met on the schematic (stretch) |
| brownout_1us_108 (stretch) | at least 0.1 V | 0.2454 | 0.1 (ss vdd=1.08) | extracted layout | met on the schematic (stretch) |

The sign-off's verdict is **SIGNOFF OPEN**: 13 of the 14 binding rows are
met; stress_recovery, a row of the project's own (the release after the
stress fall at 1.32 V, 70 C), misses at ss_rbcs with 1.0800 V (section 9).
The drawn block's own configuration (DRC, LVS, release_1ms_drawn at tt, ss,
ff) ends **SIGNOFF PASS**.

## 6. Release threshold

**At the corners** (sign-off run, extracted layout; doc/release_corners.csv,
the 1 ms figures are the model bench's own transistor ramp):

| corner | 10 us ramp | 1 ms ramp | 25 ms ramp | model, 1 ms |
|---|---|---|---|---|
| tt | 0.8328 V | 0.8170 V | 0.8183 V | 0.8162 V |
| ss | 0.8606 V | 0.8348 V | 0.8354 V | 0.8364 V |
| ff | 0.8332 V | 0.8253 V | 0.8272 V | 0.8196 V |
| sf | 0.8438 V | 0.8295 V | 0.8301 V | 0.8327 V |
| fs | 0.8498 V | 0.8332 V | 0.8345 V | 0.8294 V |
| ss_rbcs | 1.0099 V | 0.9986 V | 0.9996 V | 0.9997 V |
| ff_rwcs | 0.6744 V | 0.6536 V | 0.6560 V | 0.6522 V |

The five corners of the specification release within 0.83 to 0.86 V; the
two crossings of the MOS and resistor corners move it by about 170 mV each
way, because M1's on-resistance is set against rhigh's absolute value
(design review R17). Both crossings stay inside 0.65 to 1.02 V, with 10 mV
(ss_rbcs, 10 us) and 6 mV (ff_rwcs, 25 ms) to spare, less than the plan's
40 mV margin.

![release at the corners and mismatch](release_corners.png)

**Mismatch.** 100 fixed-seed samples at tt, 1 ms ramp (sign-off run,
extracted; doc/mismatch_tt.csv): all release once; mean 0.8103 V, 3 sigma
21.5 mV (0.7888 to 0.8319 V). At the other corners (make mismatch-corners,
outside CI, extracted): see README, "Mismatch at the corners".

**Against ramp time: the model.** The release threshold is the root of
d1(VDD) = Vtrip1(VDD), where d1 = k VDD R / (R + Rds1) with M1 on, and
Vtrip1 is INV1's trip against its own supply; a ramp adds the detector's
lag times the ramp rate (`pormodel/model.py`). Every parameter comes from
the leaves simulated alone at the corner, on the extracted leaves
(`pormodel/characterise.py`); nothing is fitted to the block's ramp. At the
static root (make model-sweeps, doc/model_corners.csv):

| corner | V0 | k | R1 + R2 | Rds1 | Vtrip1 | slope difference | lag | model at 1 ms | transistors | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8161 V | 0.636 | 1431 kohm | 724 kohm | 0.345 V | 0.571 | 132 ns | 0.8162 V | 0.8170 V | 0.8 mV |
| ss | 0.8362 V | 0.636 | 1901 kohm | 706 kohm | 0.388 V | 0.550 | 206 ns | 0.8364 V | 0.8348 V | 1.6 mV |
| ff | 0.8195 V | 0.636 | 973 kohm | 734 kohm | 0.297 V | 0.513 | 103 ns | 0.8196 V | 0.8253 V | 5.7 mV |
| sf | 0.8326 V | 0.636 | 1522 kohm | 532 kohm | 0.393 V | 0.441 | 104 ns | 0.8327 V | 0.8295 V | 3.2 mV |
| fs | 0.8292 V | 0.636 | 1295 kohm | 989 kohm | 0.299 V | 0.708 | 148 ns | 0.8294 V | 0.8332 V | 3.7 mV |
| ss_rbcs | 0.9996 V | 0.636 | 1144 kohm | 513 kohm | 0.439 V | 0.564 | 99 ns | 0.9997 V | 0.9986 V | 1.1 mV |
| ff_rwcs | 0.6520 V | 0.636 | 1618 kohm | 1038 kohm | 0.253 V | 0.554 | 154 ns | 0.6522 V | 0.6536 V | 1.4 mV |

The model's curve from 10 us to 25 ms at every corner, with the transistor
points of the extracted layout at 10 us, 1 ms and 25 ms beside it (make
model-sweeps; doc/model_sweeps.csv, doc/model_points.csv): the model is
within 0 to 7.7 mV of every transistor point. A faster ramp releases
higher: the lag of 99 to 206 ns adds 10 to 25 mV on a 10 us ramp and
nothing visible on 1 ms and slower ramps.

![release threshold against ramp time](release_vs_ramp.png)

**Threshold jitter (an estimate).** The rms noise at d1 with VDD held at
the release threshold, integrated from 1 kHz (the inverse of a 1 ms ramp;
slower noise is an offset within one ramp) to 10 GHz by .noise on the
detector alone, divided by the slope difference: 0.64 to 0.86 mV rms at the
seven corners (noise at d1 0.38 to 0.46 mV rms; make model-sweeps,
doc/model_corners.csv). It leaves out INV1's own input noise, and it is an
estimate, not a measured spread; the mismatch spread above is some 10 times
larger. rhigh makes noise in this simulator: one unit's white floor is
within 2 % of 4kTR, with flicker noise at low frequency (about four times
that floor at 1 kHz, 0.5 V across the unit; design notes).

## 7. Brown-out detection

**Assertion and recovery at the corners** (sign-off run, extracted
layout, falls from 1.2 V after 2 ms held; doc/brownout_corners.csv). The
assertion level is the VDD at which por_out_b falls below VDD/2; the
recovery is the release threshold of the 10 us ramp that follows.

| corner | C1 before the fall | 1 us fall to 0.10 V | 1 ms fall to 0.10 V | recovery | 25 ms fall to 0.25 V (stretch) |
|---|---|---|---|---|---|
| tt | 0.967 V | 0.3315 V | 0.3915 V | 0.8314 V | 0.2663 V |
| ss | 0.893 V | 0.1985 V | 0.4553 V | 0.8611 V | 0.3703 V |
| ff | 1.022 V | 0.3756 V | 0.2715 V | 0.8311 V | does not assert |
| sf | 0.986 V | 0.3852 V | 0.4555 V | 0.8442 V | 0.3416 V |
| fs | 0.946 V | 0.2838 V | 0.3165 V | 0.8467 V | does not assert |
| ss_rbcs | 0.896 V | 0.2017 V | 0.4551 V | 1.0101 V | run stopped (see section 9); model 0.354 V |
| ff_rwcs | 1.021 V | 0.3748 V | 0.2798 V | 0.6708 V | does not assert |

From 1.08 V (the supply's low end, a project stretch row) a 1 us fall
asserts at 0.10 V at ss, that is at the bottom of the fall, and at 0.2454 V
at tt. After 10 ms at 1.32 V and 70 C (stress) a 1 us fall asserts at 0.346
to 0.472 V at every corner; its recovery releases at 0.67 to 0.90 V, but at
1.0800 V at ss_rbcs, over the 1.02 V limit (section 9).

**The band of falls that leave the block released.** A fall that stops
above the assertion level and below the release threshold does not reset
the block: por_out_b stays high while VDD sits in that band, and when the
rail comes back no new release edge follows. Logic powered from the same
rail must tolerate VDD in this band without a reset. At each corner (the
slow-fall level is the 1 ms fall's, which is near the static level; a fast
fall that stops in the band may still assert during its hold; not
simulated):

| corner | band, slow falls (1 ms) | band, 1 us falls |
|---|---|---|
| tt | 0.39 to 0.83 V | 0.33 to 0.83 V |
| ss | 0.46 to 0.86 V | 0.20 to 0.86 V |
| ff | 0.27 to 0.83 V | 0.38 to 0.83 V |
| sf | 0.46 to 0.84 V | 0.39 to 0.84 V |
| fs | 0.32 to 0.85 V | 0.28 to 0.85 V |
| ss_rbcs | 0.46 to 1.01 V | 0.20 to 1.01 V |
| ff_rwcs | 0.28 to 0.67 V | 0.37 to 0.67 V |

(lower end: the assertion level of that fall; upper end: the release
threshold of the 10 us ramp; sign-off run, extracted layout.)

**Against fall time: the model.** C1 droops during the fall by the currents
out of cap_vdd (por_bod with cap_vdd forced, and the latch's M9), and reset
asserts where M5 has lifted bo to the level at which MB pulls por_out_b to
VDD/2 (`pormodel/model.py`, brownout_level). For 1 ms falls the model is
within 0.5 to 9.2 mV of the transistors at every corner, and for the 25 ms
fall to 0.25 V within 0.1 to 2.5 mV where the transistors assert; it finds
no assertion at ff, fs and ff_rwcs, as the transistors do. On faster falls
it reads high: it takes bo at its DC level, but M5 (0.15/5 um) charges bo
in hundreds of ns. On 100 us falls it is 5 mV (tt) and 35 mV (ss) high, on
10 us falls 32 mV (tt) and 109 mV (ss) high (the brownout deck with its
fall time changed, tt and ss, extracted, run by hand: the transistors
assert at 0.450 and 0.439 V on 100 us, 0.439 and 0.365 V on 10 us), and on
1 us falls 67 to 276 mV high (ss: 0.474 V against 0.1985 V). Read the
curve below as the model's for falls of about 100 us and slower, and the
transistor figures above for faster ones. (make model-sweeps;
doc/model_points.csv; curves in doc/model_sweeps.csv.)

![brown-out level against fall time](brownout_vs_fall.png)

**How soon after power-up it can fire.** C1 charges through M4 after the
rail has risen, so right after release it holds less than its full level
(design review R9). Bench early_brownout (sign-off run, extracted): a 1 us
fall to 0.10 V that starts 20 us after the end of a 10 us ramp (release
comes about 7 us into the ramp, so some 23 us after release) finds C1 at
0.51 (ss) to 0.89 V (ff) and asserts at every corner: at 0.31 V (ff),
0.29 V (ff_rwcs), 0.17 V (fs), and at tt, ss, sf and ss_rbcs only at the
bottom of the fall (0.10 V, during the hold). The model's C1 after the
same ramp (por_bod alone; doc/model_early.csv): at tt 0.69 V after 20 us,
0.85 V after 100 us, 0.95 V after 1 ms, 0.97 V after 2 ms; a 1 ms fall
starting 20 us after the ramp already asserts at 0.38 V (tt) to 0.39 V
(ss) in the model, against 0.39 and 0.46 V 2 ms after. In short: from
about 20 us after release a fall to near 0 V is caught at every corner; a
slow fall is caught at nearly its full level from then on; a fast fall in
the first milliseconds is caught only when it goes low.

## 8. Steady-state current

The mean current into vdd over 1 ms, at least 4 ms after release, with
the load's own supply kept apart (bench idle, extracted layout; make
idle-sweep, doc/idle_vs_temp.csv). The limit is 20 nA at tt, 1.2 V, 27 C
(2.224 nA) and the stretch limit 200 nA at ff, 1.32 V, 70 C (34.88 nA).

| corner | 1.2 V: 0 / 27 / 50 / 70 C | 1.32 V: 0 / 27 / 50 / 70 C |
|---|---|---|
| tt | 1.64 / 2.22 / 3.51 / 6.05 nA | 2.26 / 2.99 / 4.46 / 7.25 nA |
| ss | 0.97 / 1.05 / 1.20 / 1.51 nA | 1.19 / 1.30 / 1.49 / 1.84 nA |
| ff | 4.71 / 8.53 / 16.3 / 30.2 nA | 6.75 / 11.2 / 19.8 / 34.9 nA |
| sf | 1.49 / 2.00 / 3.08 / 5.14 nA | 1.95 / 2.56 / 3.79 / 6.07 nA |
| fs | 2.28 / 3.45 / 5.97 / 10.7 nA | 3.30 / 4.72 / 7.55 / 12.7 nA |

All of it is leakage of the off devices (the divider and INV1 are off once
det_en is high) plus the bench's 100 Gohm shunt on each node (about 10 pA a
node at 1.2 V, which can only raise the figure). While the rail rises, the
divider draws at most its current at the release threshold, 0.38 uA (tt)
to 0.61 uA (ss_rbcs): VDD over R1 + R2 + Rds1 at the static root (model
bench, doc/model_corners.csv), and nothing once released.

![idle current against temperature](idle_vs_temp.png)

## 9. Not met, and not built

Everything below is on `signoff/pending` (which CI prints), with its best
figure; figures are on the extracted layout unless stated.

- **stress_recovery at ss_rbcs** (binding, the project's own row): after
  10 ms at 1.32 V and 70 C and a 1 us fall, the recovery ramp releases at
  1.0800 V, over 1.02 V. The release rides on rhigh's absolute value
  (design review R17, R22). Four recorded attempts; the fourth, a detector
  whose release is set by a ratio, met it on the schematic (0.9411 V) and
  is not adopted in this stage: it is not the specification's detector
  (design notes).
- **Release margin at the crossings:** 10 mV under 1.02 V at ss_rbcs
  (10 us ramp) and 6 mV over 0.65 V at ff_rwcs (25 ms ramp), against the
  plan's 40 mV; at ff_rwcs the 1 ms mismatch set's mean, 0.6480 V, is
  under 0.65 V (make mismatch-corners, outside CI; README, "Mismatch at the
  corners"); the specification's mismatch row is at tt, where it is met.
- **Crossings outside the seven corners**, run once on the schematic: ff
  MOS with wcs passives at 0 C releases at 0.635 V; ss MOS with bcs
  passives at 70 C at 1.072 V.
- **The 25 ms fall (stretch)** does not assert at ff, fs and ff_rwcs (70 C):
  the M6 stack and M10 sink more than C1 can give bo on so slow a fall. At
  ss_rbcs the run stops with "timestep too small" at 24.29 ms, so that
  corner has no transistor figure (the model: 0.354 V).
- **Plan targets that are not rows**, measured and missed: C1 loses 122 mV
  over 1 ms at 1.08 V, ff, 70 C (target 50 mV); cap_vdd - |Vtp5| after
  10 ms at 1.32 V is 0.907 V at ff (target 0.80 V; the droop row holds all
  the same, by the M6 stack); bo clears 0.67 to 2.99 us after VDD passes
  cap_vdd - |Vtp5| on recovery (target 0.2 us); a 50 ns bo pulse at full
  VDD resets the latch (target: no event under 100 ns). Figures from the
  first por_bod, schematic (design notes).
- **Simulator stops**: four of 400 mismatch samples at ss and ff stop with
  "timestep too small" at release (make mismatch-corners, outside CI); the
  release diagnostics (set margin, det_out's edge) print only where the
  simulator resolved them (84 of 100 tt samples).
- **A second rail** with pin-selected thresholds, named in the
  specification as later work: not built.
- **Sign-off tool's label** (`tool:`): signoff's table calls the main
  configuration's figures "on the schematic"; they are on the extracted
  layout (section 5).

## 10. Layout

![the drawn block](layout.png)

Core 142.9 x 86.9 um, 12,375 um2 (signoff, pex). C1's 3 x 3 array of
26.7 um cap_cmim units (por_bod, 8,246.8 um2) is most of it; the detector
(1,040.2 um2, with its 24-unit rhigh row: R1 and R2 interleaved, a dummy at
each end), the latch (408.7 um2) and the buffer (279.8 um2) with CV sit in
a column on its left. Each cell is drawn by its own Magic script in
`layout/` from the kit's device generators; `make gds` writes the GDS.
DRC and LVS of all five cells pass (perrail_reset_layout.toml, SIGNOFF
PASS), and so do the layout's own rule figures (`make gds-rules`: the
substrate ties within 6.16 um of every N+ area outside a well against
LU.b's 20 um, and the spacing beside wide lines). Pins vdd, vss and
por_out_b are labelled in the top cell. (doc/layout.png: `make gds`, then
`tools/layout_png.py`.)

The layout has no wire resistance extracted (capacitance only), no n-well
capacitance (the kit's extraction has none; CV, a drawn 200 fF cap_cmim,
is the rail's capacitance), and no density or antenna checks.

## 11. How each figure was made

| figure | command | netlist |
|---|---|---|
| table of section 5 | `make signoff` (CI), then `python3 tools/results_table.py --datasheet` | extracted layout |
| release and brown-out sweeps, model against transistors (doc/model_*.csv, doc/release_vs_ramp.png, doc/brownout_vs_fall.png) | `make model-sweeps` | model from leaf simulations of the extracted leaves; transistor points on the extracted top |
| release at the corners, mismatch histogram, falls at each corner (doc/release_corners.csv, doc/mismatch_tt.csv, doc/brownout_corners.csv, doc/release_corners.png) | `make signoff`, then `make datasheet-data` | extracted layout |
| idle current against temperature (doc/idle_vs_temp.csv, doc/idle_vs_temp.png) | `make idle-sweep` | extracted layout |
| layout picture (doc/layout.png) | `make gds`, then `tools/layout_png.py` | layout |

Each CSV opens with a comment line naming the run that made it; each plot
carries it as a footnote.
