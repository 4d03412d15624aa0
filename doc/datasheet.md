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
  ramp time from 10 us to 25 ms, without trim.
- After release the threshold detector is switched off: the block draws
  leakage only (about 2 nA at 1.2 V, 27 C).
- A capacitor C1 (9.7 pF) stores the rail. When the rail falls well below
  the stored level, `por_out_b` goes low again (brown-out), and the next
  rise releases at the normal threshold.
- Short disturbances on a settled rail (a 200 mV, 20 ns droop; 100 mV
  peak-to-peak ripple at 250 MHz) leave `por_out_b` above 0.8 of VDD.

## 2. Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | the monitored rail, also the block's supply |
| vss | ground | ground and substrate |
| por_out_b | output | reset, active low: low = reset, high (at VDD) = released; drives standard-cell inputs (verified with four sg13g2_inv_4, about 45 fF) |

Subcircuit: `perrail_reset vdd vss por_out_b` (`spice/perrail_reset.sp`);
layout cell `perrail_reset` (`make gds` writes `build/gds/perrail_reset.gds`),
pins labelled on Metal1/Metal2 at the cell's edge.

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
rail; then pl3 closes M2 and, two gates later, det_en turns M1 off. From
then on the divider and INV1 carry no current.

**Brown-out.** C1 charges through the diode M4 toward VDD - |Vtp|. Its
n-wells (M4, M5, and the latch's M9) sit on cap_vdd, so C1 cannot empty into
a falling rail. When VDD falls about |Vtp5| below cap_vdd, the sense PMOS
M5 lifts bo against the pull-down M6 (twelve short NMOS in series, gates on
VDD, dying with the rail). bo pulls pl4 (M7) and latch_out (M8) low, M9
lifts pl5 from C1, and the buffer's MB pulls por_out_b low at once (at a
0.1 to 0.4 V rail the inverter chain alone would take microseconds to
milliseconds). With the latch reset, det_en is low and the detector is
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

RESULTS_TABLE

## 6. Release threshold

RELEASE_SECTION

## 7. Brown-out detection

BROWNOUT_SECTION

## 8. Steady-state current

IDLE_SECTION

## 9. Not met, and not built

PENDING_SECTION

## 10. Layout

LAYOUT_SECTION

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
