# perrail_reset

perrail_reset is a power-on reset and brown-out detector hard block for the
always-on domain of a power-management chip, in IHP SG13G2 (sg13_lv MOS,
rhigh resistors, cap_cmim capacitors, 1.2 V rail, 1.08 to 1.32 V, 0 to
70 C). por_out_b is low (reset) while the rail rises and is released once
VDD passes a release threshold of 0.65 to 1.02 V, without trim. After
release the block draws only leakage: a pulse latch turns the threshold
detector off, and a capacitor-stored brown-out detector watches the rail
and returns the latch, and por_out_b, to reset when the rail falls well
below the level stored on C1. The requirement is "perrail_reset
specification"; the plan is "perrail_reset architecture".

Status: third stage. The whole block is drawn in Magic by the scripts in
`layout/`, passes DRC and LVS cell by cell, and every row runs on its
extracted netlist. A Python model (`pormodel`) gives the release threshold,
the brown-out level and a jitter estimate from simulations of each leaf
alone, and agrees with the transistors within 5.7 mV at every corner
(bench model, extracted, sign-off run). The
datasheet is [doc/datasheet.md](doc/datasheet.md). Not signed off: the
sign-off ends SIGNOFF OPEN, with what is missed or not built on
`signoff/pending` (the recovery release after the stress fall at the
passive crossing ss_rbcs).

## Block diagram

```
 vdd ──┬──────────────────────┬──────────────────────────┬──────────────────┐
       │                      │                          │                  │
  ┌────┴───────────┐ det_out ┌┴──────────────────┐ latch_out ┌──────────────┴┐
  │ por_detector   ├────────►│    por_latch      ├──────────►│  por_buffer   ├─► por_out_b
  │ M1 R1 R2 MH    │         │ M2 C2 M3 M3P INV3 │           │ INV12 INV13   │
  │ INV1 INV2      │ det_en  │ INV4/INV5 C0      │           │ CB, MB (bo)   │
  │ CD CO CF       │◄────────┤ INV6..INV10 C6 C7 │           └────────▲──────┘
  └────────────────┘         │ M7 M8 M9          │                    │ bo
                             └────▲───────▲──────┘                    │
                                bo│       │cap_vdd                    │
                             ┌────┴───────┴──────┐                    │
                             │      por_bod      ├────────────────────┘
                             │ M4 C1 M5 M6 M10   │ bo
                             └───────────────────┘
      CV: 200 fF cap_cmim from vdd to vss in the top (the rail's own capacitance)
```

Power-up: C0 and CB hold the latch and the output in reset while the rail
rises. M1 (gate det_en, low) lets R1 and R2 set d1; when d1 crosses INV1's
trip, det_out rises (CF and MH make it one edge), M2 passes it to pl4, the
latch sets, and only then does the delay chain close M2 (pl3) and, two
gates later, raise det_en, which turns M1 off: from then on the divider
and INV1 carry no current, and por_out_b is released. C1 charges through
M4 toward VDD - |Vtp|. When the rail falls well below cap_vdd, M5 raises bo
against M6; M7, M8 and M9 return the latch to reset, and MB pulls
por_out_b low at once. The next rise releases at the normal threshold.

Ports of the hard block: `perrail_reset vdd vss por_out_b`
(`spice/perrail_reset.sp`). Load por_out_b with standard-cell inputs (the
benches use four sg13g2_inv_4).

## Results

Every figure in this table is from one whole sign-off run, `make signoff`
as CI runs it, in the working copy with the circuit, layout and benches of
this commit; CI's last run (`.ci/run` on a clean clone, empty HOME, 7
minutes on 8 cores) gave the same spec/values.csv line for line, at the
seven corners of signoff/perrail_reset.toml: the five of
"perrail_reset specification", section 2, and the project's two passive
crossings ss_rbcs (ss MOS, 1.08 V, 0 C, rhigh and cap_cmim at bcs) and
ff_rwcs (ff MOS, 1.32 V, 70 C, wcs). Every bench ran on the **extracted**
netlist of the whole drawn top (Magic, capacitance only); the column
"netlist simulated" is read from each run's cells.spice, because signoff's
own table calls every figure of this configuration "on the schematic"
(a `tool:` row on the pending list). The table is printed by
`tools/results_table.py` from that run's spec/values.csv and spec/table.md.
"worst" is the value nearest a limit and where it was found. Rows marked
stretch gate nothing. release_mismatch is the 100 fixed-seed samples at tt.

| row | limit | value at tt | worst (where) | netlist simulated | status (signoff) |
|---|---|---|---|---|---|
| release_10us | 0.65 to 1.02 V | 0.8328 | 1.0099 (ss_rbcs) | extracted | met on the schematic |
| release_25ms | 0.65 to 1.02 V | 0.8183 | 0.656 (ff_rwcs) | extracted | met on the schematic |
| ramp_shift | at most 50 mV | 14.57 | 25.18 (ss) | extracted | met on the schematic |
| release_mismatch | 0.65 to 1.02 V | 100 of 100 samples: mean 0.8103, 3 sigma 0.0215 (0.7888 to 0.8319) | 0.78878 (tt, 3sigma of 100 samples) | extracted | met on the schematic |
| brownout_1us | at least 0.1 V | 0.3315 | 0.1985 (ss vdd=1.2) | extracted | met on the schematic |
| brownout_1ms | at least 0.1 V | 0.3915 | 0.2715 (ff vdd=1.2) | extracted | met on the schematic |
| recovery_1us | 0.65 to 1.02 V | 0.8314 | 1.0101 (ss_rbcs vdd=1.2) | extracted | met on the schematic |
| recovery_1ms | 0.65 to 1.02 V | 0.8314 | 1.0101 (ss_rbcs vdd=1.2) | extracted | met on the schematic |
| droop | at least 0.8 | 0.9959 | 0.995 (ss_rbcs vdd=1.08) | extracted | met on the schematic |
| ripple | at least 0.8 | 0.9979 | 0.9977 (ss vdd=1.08) | extracted | met on the schematic |
| stress_brownout | at least 0.1 V | 0.4054 | 0.346 (fs temp=70 vdd=1.32) | extracted | met on the schematic |
| idle_current | at most 20 nA | 2.224 | 2.224 (tt temp=27 vdd=1.2) | extracted | met on the schematic |
| model_agreement | at most 30 mV | 0.79 | 5.68 (ff) | extracted | met |
| idle_current_hot (stretch) | at most 200 nA | - | 34.879 (ff temp=70 vdd=1.32) | extracted | met on the schematic (stretch) |
| brownout_25ms (stretch) | at least 0.25 V | 0.2663 | 0.2663 (tt vdd 1.2; 3 of 7 runs printed it) | extracted | not measured (stretch) |
| stress_recovery | 0.65 to 1.02 V | 0.8534 | 1.08 (ss_rbcs temp=70 vdd=1.32) | extracted | missed on the schematic |
| early_brownout_assert (stretch) | at least 0.1 V | 0.1 | 0.1 (tt) | extracted | met on the schematic (stretch) |
| early_brownout_rearm (stretch) | 0.65 to 1.02 V | 0.8314 | 1.0088 (ss_rbcs) | extracted | met on the schematic (stretch) |
| brownout_1us_108 (stretch) | at least 0.1 V | 0.2454 | 0.1 (ss vdd=1.08) | extracted | met on the schematic (stretch) |

Verdicts of that run: signoff/perrail_reset.toml (kind models, every row):
**SIGNOFF OPEN**, 13 of its 14 binding rows met (the specification's 13 and
the project's stress_recovery); open, on `signoff/pending`:
stress_recovery (1.0800 V at ss_rbcs, 1.32 V, 70 C, over 1.02 V); planted
faults bo_tied_low and divider_tap_misplaced caught.
signoff/perrail_reset_layout.toml (kind analog, the drawn block):
**SIGNOFF PASS**: DRC and LVS of all five cells, release_1ms_drawn 0.8170 V
(tt), 0.8348 V (ss), 0.8253 V (ff) on the extracted top, planted fault
cap_vdd_well_on_vdd caught by LVS.

What is short of the plan, with its figure, is on `signoff/pending`; the
main items:
- **The release rides on rhigh's absolute value** (design review R17, R22).
  The five specification corners release within 0.83 to 0.86 V (10 us
  ramp), but the passive crossings move it: ss_rbcs 1.0099 V (10 us ramp),
  ff_rwcs 0.6560 V (25 ms ramp), and the stress recovery at ss_rbcs, 70 C,
  1.32 V misses at 1.0800 V. Four recorded attempts (design notes); the
  fourth, a detector set by a ratio, met the rows on the schematic and is
  not adopted in this stage, since it is not the specification's detector.
- **The 25 ms stretch fall** asserts at tt, ss and sf; not at the 70 C
  corners; at ss_rbcs its run stops with "timestep too small".
- **Simulator stops in the mismatch runs** at ss and ff (outside CI).

## The model

`pormodel` (numpy, scipy) computes, at one corner, from simulations of the
leaves alone on the netlist that signoff gives (the extracted leaves in the
sign-off): the release threshold as the root of d1(VDD) = Vtrip1(VDD)
(the divider ratio, M1's on-resistance and INV1's trip) plus the detector's
lag times the ramp rate; the brown-out level against fall time from C1's
droop and the level at which M5 lifts bo past the buffer's reset level; and
a jitter estimate from .noise at d1. The command bench `model` prints
model_vrel, the whole block's transistor vrel on the same netlist, and
error_mv: 0.79 to 5.68 mV over the seven corners (sign-off run;
model_agreement, at most 30 mV). `make model-sweeps` runs the model from
10 us to 25 ms at every corner with the transistor points beside it
(doc/model_sweeps.csv, doc/model_points.csv, doc/model_corners.csv,
doc/model_early.csv; plots in the datasheet). The model's brown-out level
is within 35 mV of the transistors for falls of 100 us and slower at tt and
ss; on faster falls it reads high, by up to 109 mV at 10 us and 276 mV at
1 us, since it takes bo at its DC level (design notes).

## Mismatch at the corners (outside CI)

`make mismatch-corners`: ramp_1ms, 100 fixed-seed samples at ss, ff,
ss_rbcs and ff_rwcs, extracted netlist of the drawn top, summarised by
`tools/mismatch_corners.py`; the tt row is the sign-off run's
release_mismatch samples. "clean releases" counts samples with a release
figure and no re-assertion; the set margin (pl4 when pl3 closes M2, less
INV3's trip read where pl5 falls through VDD/2) and det_out's 10 % to 90 %
edge are printed only where the simulator resolved the crossings.

| corner | samples | clean releases | failed samples | mean (V) | 3 sigma (mV) | mean -+ 3 sigma (V) | lowest | highest | least set margin (mV) | slowest edge (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 100 | none | 0.8103 | 21.5 | 0.7888 to 0.8319 | 0.7944 (sample 40) | 0.8285 (sample 55) | 181 (84 printed) | 27.3 (84 printed) |
| ss | 100 | 97 | 6 (timestep too small), 63 (timestep too small), 79 (timestep too small) | 0.8295 | 20.2 | 0.8092 to 0.8497 | 0.8144 (sample 40) | 0.8452 (sample 55) | 140 (85 printed) | 47.9 (87 printed) |
| ff | 100 | 99 | 7 (timestep too small) | 0.8179 | 26.7 | 0.7912 to 0.8446 | 0.7993 (sample 40) | 0.8403 (sample 55) | 242 (74 printed) | 17.9 (73 printed) |
| ss_rbcs | 100 | 100 | none | 0.9923 | 23.5 | 0.9688 to 1.0159 | 0.9748 (sample 40) | 1.0112 (sample 55) | 238 (84 printed) | 17.7 (83 printed) |
| ff_rwcs | 100 | 100 | none | 0.6480 | 21.2 | 0.6268 to 0.6693 | 0.6324 (sample 40) | 0.6659 (sample 55) | 146 (87 printed) | 36.8 (87 printed) |

The stopped samples stop with ngspice "timestep too small ... node vdd" at
release (ss samples 6, 63 and 79 at 0.766 to 0.769 ms; ff sample 7 at
0.619 ms). Before the twelve-device M6 the same targets stopped only ff
sample 25; adding devices changes every sample's draw, and any change of
the integrator's options, or of CV's size (tried at 0.95 pF and reverted),
runs one and stops another (design notes). At
ff_rwcs the mean itself, 0.6480 V, is under 0.65 V: the same rhigh
dependence; the specification's mismatch row is at tt only.

## Layout

![the drawn block](doc/layout.png)

`doc/layout.png`: build/gds/perrail_reset.gds as `make gds` writes it,
drawn by `tools/layout_png.py` (KLayout, the kit's layer colours). Core
142.9 x 86.9 um, 12,375 um2 (budget 15,000 um2, aspect 1.64, budget 2:1);
C1's 3 x 3 array of 26.7 um cap_cmim units is most of it, the detector
(top left, the 24-unit rhigh row), the latch and the buffer with CV sit in
a column on its left. Cell areas (signoff, pex): por_bod 8,246.8 um2,
por_detector 1,040.2, por_latch 408.7, por_buffer 279.8. Each cell is drawn
by its own Magic script in `layout/` from the kit's device generators;
`layout/magic_common.tcl` holds the few Magic idioms they share.

The layout's own rule figures, `make gds-rules` (`tools/gds_rules.py`,
on the GDS of each cell; run in CI): largest distance from an N+ area
outside a well to a substrate tie 6.16 um on the top (LU.b, 20 um);
smallest spacing beside a wide line 0.300 um on Metal1 (M1.e 0.22 um),
1.755 um on Metal2 (Mn.e 0.24 um), 0.600 um on Metal5 beside lines wider
than 10 um (Mn.f 0.6 um: C1's plates); no Metal1 to Metal4 line wider than
10 um. Every rule met. The kit's DRC deck does not check the spacing
between two wide lines, which is why the script measures it.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff
help`); the project does not write, wrap or test its checks. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. Two
configurations: `signoff/perrail_reset.toml` (kind models, every row of
the specification and the project's own rows, at seven corners) ends
**SIGNOFF OPEN**, so the block is not signed off; everything that fails is
on `signoff/pending`, which CI prints. `signoff/perrail_reset_layout.toml`
(kind analog: DRC, LVS, the drawn block's release row and the layout fault)
ends **SIGNOFF PASS**. The locked limits are
`signoff/perrail_reset.limits.toml` and
`signoff/perrail_reset_layout.limits.toml` (`signoff lock` compares them
with the lead's copies).

## Use

Two commands do all the set-up and work on a fresh machine:

    make test       # installs the pinned Python packages and runs the tests (pytest)
    make signoff    # signoff lock, make gds, both whole sign-offs, then the pending list

and, while designing:

    make gds                          # the layout: layout/*.tcl to build/gds/*.gds
    make gds-rules                    # the layout's own rule figures
    make sim BENCH=brownout CORNER=tt # one bench at one corner, on the extracted top
    make mismatch-corners             # 100 samples at ss, ff, ss_rbcs, ff_rwcs (outside CI)
    make model-sweeps                 # the model from 10 us to 25 ms at every corner, with
                                      # transistor points, to doc/model_*.csv and plots
    make idle-sweep                   # idle current, five corners, 0 to 70 C (doc/)
    make datasheet-data               # the datasheet's CSV and plots from the last make signoff

CI (`.ci/run`) checks the tools, installs KLayout's Python module if the
kit's Python lacks it, then runs `make test`, `make gds`, `make gds-rules`
and `make signoff`; SIGNOFF FAIL or ERROR, a rule not met or a GDS not
written fails it. The tools it needs are on the machine: ngspice 45 with
the kit's OSDI models, Magic, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, `signoff`, Python 3.11 and make. The last CI run took 7
minutes on 8 cores.

## CPU time

CPU seconds of `signoff sim signoff/perrail_reset.toml BENCH --corner tt`
on the extracted top (one ngspice thread a run, this machine), against the
plan's budget ("perrail_reset architecture", section 3):

| bench | CPU s at tt | runs in it | budget |
|---|---|---|---|
| ramps | 14.5 | 10 us and 25 ms ramps | 180 |
| ramp_1ms | 5.5 (one sample) | 1 ms ramp; 100 samples in the sign-off | 15 a sample |
| brownout | 78.9 | 1 us and 1 ms falls, at 1.2 V and at 1.08 V (two rows' `at`) | 90 |
| brownout_slow | 24.1 | 25 ms fall | 120 |
| stress | 24.6 | 10 ms at 1.32 V, 70 C, 1 us fall | 60 |
| droop | 9.6 | 10 ms history, droop | 60 |
| ripple | 35.8 | 10 ms history, 2 us of ripple | 90 |
| idle | 8.6 | at 1.2 V, 27 C and at 1.32 V, 70 C (two rows' `at`) | 60 |
| early_brownout | 26.0 | fall 20 us after the ramp | 60 |
| model | 28.4 | the leaves alone (DC sweeps, two short transients, .noise) and the whole block's 1 ms ramp | 60 |

brownout, brownout_slow and model were measured alone with `-j 1` on the
third stage's circuit (brownout holds two runs, one for each row's `at`);
the others are the second stage's figures, measured nine at once, on the
same detector, latch and buffer and the four-device M6 (not re-measured).
The whole sign-off of the main configuration took 311 s of wall time for
its rows and 100 s for its two planted faults on 8 cores (`make signoff`,
third stage), against a budget of 150 CPU-minutes (about 20 minutes on 8
cores).

## Layout of the project

| path | what |
|---|---|
| `spice/` | the hand-written blocks, one subcircuit a file: `por_detector.sp`, `por_latch.sp`, `por_bod.sp`, `por_buffer.sp`, and the top `perrail_reset.sp` (with CV) |
| `layout/` | one hand-written Magic Tcl script a cell (`por_*.tcl`, `perrail_reset.tcl` places and wires the four and CV) and `magic_common.tcl` (the Magic idioms they share) |
| `benches/` | plain ngspice decks, one a bench, and `harness.inc` (source, 10 ohm, the load of four sg13g2_inv_4 on their own supply, the integrator's options) |
| `pormeas/` | the measurement module: raw-file reader, the figures of the specification, section 4, the release diagnostics, the benches' schedules, and `post` |
| `pormodel/` | the model: `model.py` (the equations), `characterise.py` (the leaf simulations that give its parameters), `bench.py` (the command bench `model`), `sweeps.py` (`make model-sweeps`) |
| `tests/` | pytest tests; `tests/cases/` holds the cases and their generators (`make_cases.py`, `make_gds_cases.py`); `tests/faults/` the planted faults |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | `datasheet.md`; `design-notes.md` (each design failure, cause, fix; the corner crossings; the model); `design_review.rst` (the review table, R1 to R23); the datasheet's CSV files (each opens with the run that made it) and PNG plots, `layout.png` |
| `tools/` | `gds_fix.py` (adds the rhigh layers Magic omits), `gds_rules.py` (the layout's rule figures), `layout_png.py`, `results_table.py`, `mismatch_corners.py`, `datasheet_data.py` and `plots.py` (the datasheet's data and plots), `regen_patch.py` (re-bases a fault patch after an edit moved its context) |

Planted faults, each a patch that signoff applies to a copy:
`tests/faults/bo_tied_low.patch` (bo tied to vss at the latch and the
buffer, in the schematic and the top's layout script alike, design review
R3, R16) must make brownout_1us fail;
`tests/faults/divider_tap_misplaced.patch` (d1 taken two units lower in the
rhigh string, in the detector's schematic and layout script alike; the
model's release at 1 ms moves from 0.816 to 0.937 V at tt and from 1.000
to 1.149 V at ss_rbcs, still a root below 1.32 V) must make release_10us
fail; `tests/faults/cap_vdd_well_on_vdd.patch` (the n-well of M4 and M5
tied to vdd in por_bod's layout script) must make LVS of por_bod fail. The
two faults of the first plan, the brown-out detector's well on vdd in the
schematic and C2 removed, are dropped: the design tolerates both, so no row
can catch them (design review R15).
