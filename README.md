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

Status: first cut, schematic only. Every row below runs on the hand-written
SPICE netlist; the block is not drawn, extracted or modelled yet, and the
sign-off is not passed (see "Sign-off" and `signoff/pending`).

## Block diagram

```
 vdd ──┬──────────────────────┬──────────────────────────┬──────────────────┐
       │                      │                          │                  │
  ┌────┴───────────┐ det_out ┌┴──────────────────┐ latch_out ┌──────────────┴┐
  │ por_detector   ├────────►│    por_latch      ├──────────►│  por_buffer   ├─► por_out_b
  │ M1 R1 R2       │         │ M2 C2 M3 M3P INV3 │           │ INV10..INV13  │
  │ INV1 INV2      │         │ INV4/INV5 C0      │           │ CB, MB (bo)   │
  │ CD CO CF       │         │ INV6..8 M7 M8 M9  │           └──┬─────────▲──┘
  └────▲───────────┘         └────▲───────▲──────┘              │ det_en  │ bo
       │                        bo│       │cap_vdd              │         │
       │                     ┌────┴───────┴──────┐              │         │
       │                     │      por_bod      ├──────────────┼─────────┘
       │                     │ M4 C1 M5 M6 M10   │ bo           │
       │                     └───────────────────┘              │
       └────────────────────────────────────────────────────────┘
                            det_en (high: M1 off, detector dead)
```

Power-up: C0 and CB hold the latch and the output in reset while the rail
rises. M1 (gate det_en, low) lets R1 and R2 set d1; when d1 crosses INV1's
trip, det_out rises (CF makes it one clean edge), M2 passes it to pl4, the
latch sets, pl3 closes M2, and the buffer raises det_en, which turns M1 off:
from then on the divider and INV1 carry no current, and por_out_b is
released. C1 charges through M4 toward VDD - |Vtp|. When the rail falls
well below cap_vdd, M5 raises bo against M6 (four NMOS gated by vdd); M7,
M8 and M9 return the latch to reset, and MB pulls por_out_b low at once.
The next rise releases at the normal threshold.

Ports of the hard block: `perrail_reset vdd vss por_out_b`
(`spice/perrail_reset.sp`). Load por_out_b with standard-cell inputs (the
benches use four sg13g2_inv_4).

## Results

Every figure below is from one whole sign-off run, `signoff run
signoff/perrail_reset.toml` (the benches of `benches/` at the five corners
of the specification, section 2), on the **schematic** netlist; none is from
extracted layout or from the model, which do not exist yet. The table is
printed by `tools/results_table.py` from that run's `spec/values.csv` and
`spec/table.md` (the status column is signoff's); where a row has no value
because some of its runs stopped, the script reads the figure from the runs
that finished (their `post.log`) and says how many did. "worst" is the value
nearest a limit and where it was found. Rows marked stretch gate nothing.

| row | limit | value at tt | worst (where) | status (signoff) |
|---|---|---|---|---|
| release_10us | 0.65 to 1.02 V | 0.8288 | 0.856 (ss) | met on the schematic |
| release_25ms | 0.65 to 1.02 V | 0.8183 | 0.8183 (tt) | met on the schematic |
| ramp_shift | at most 50 mV | 10.46 | 20.01 (ss) | met on the schematic |
| release_mismatch | 0.65 to 1.02 V | 98 of 100 samples: mean 0.8132, 3 sigma 0.0217 (0.7914 to 0.8349) | - | not measured |
| brownout_1us | at least 0.1 V | 0.3818 | 0.3051 (ss vdd=1.2) | met on the schematic |
| brownout_1ms | at least 0.1 V | 0.3539 | 0.2341 (ff vdd=1.2) | met on the schematic |
| recovery_1us | 0.65 to 1.02 V | 0.8285 | 0.8566 (ss vdd=1.2) | met on the schematic |
| recovery_1ms | 0.65 to 1.02 V | 0.8285 | 0.8566 (ss vdd=1.2) | met on the schematic |
| droop | at least 0.8 | 0.996 | 0.9952 (ss vdd=1.08) | met on the schematic |
| ripple | at least 0.8 | 0.9979 | 0.9976 (fs vdd 1.08; 4 of 5 runs printed it) | not measured |
| stress_brownout | at least 0.1 V | 0.4152 | 0.3598 (fs temp=70 vdd=1.32) | met on the schematic |
| idle_current | at most 20 nA | 1.753 | 1.753 (tt temp=27 vdd=1.2) | met on the schematic |
| model_agreement | at most 30 mV | - | - | not measured |
| idle_current_hot (stretch) | at most 200 nA | - | 32.41 (ff temp=70 vdd=1.32) | met on the schematic (stretch) |
| brownout_25ms (stretch) | at least 0.25 V | - | 0.3156 (sf vdd 1.2; 2 of 5 runs printed it) | not measured (stretch) |
| stress_recovery | 0.65 to 1.02 V | 0.8503 | 0.8984 (ss temp=70 vdd=1.32) | met on the schematic |
| early_brownout_assert (stretch) | at least 0.1 V | 0.1978 | 0.1 (ss) | met on the schematic (stretch) |
| early_brownout_rearm (stretch) | 0.65 to 1.02 V | 0.8285 | 0.856 (ss) | met on the schematic (stretch) |
| brownout_1us_108 (stretch) | at least 0.1 V | 0.3208 | 0.1975 (ss vdd=1.08) | met on the schematic (stretch) |

Where the table has no value:
- **release_mismatch** (ramp_1ms, tt, 100 fixed-seed samples): 2 samples stop
  with ngspice "timestep too small" at release, so signoff gives the row no
  value. The 98 samples that run give mean 0.8132 V, sigma 7.25 mV,
  mean - 3 sigma 0.7914 V and mean + 3 sigma 0.8349 V (limit 0.65 to
  1.02 V); nominal tt, 1 ms ramp: 0.817 V (`make sim BENCH=ramp_1ms SAMPLES=0`). Pending.
- **ripple**: the ff run stops with "timestep too small" at the release on
  its power-up ramp, before the ripple; tt, ss, sf and fs give 0.9976 to
  0.9982. Pending.
- **model_agreement**: no model yet. Pending.
- **brownout_25ms** (stretch): on a 25 ms fall to 0.25 V reset asserts at ss
  and sf only. Pending.

Diagnostics of the same run (schematic): cap_vdd before the 1 us fall from
1.2 V is 0.90 V (ss) to 1.02 V (ff); bo passes 0.35 V at VDD 0.32 to 0.46 V
and clears on recovery at VDD 0.33 to 0.49 V; through the droop at 1.08 V
after 10 ms at 1.32 V, cap_vdd is 1.03 to 1.14 V and bo stays below 4 mV at
every corner (design review R4).

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff
help`); the project does not write, wrap or test its checks. Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. Now it ends **SIGNOFF
OPEN**: everything that fails is on `signoff/pending`, which CI prints; the
block is not signed off. The locked limits are `signoff/perrail_reset.limits.toml`
(`signoff lock` compares them with the lead's copy).

## Use

Two commands do all the set-up and work on a fresh machine:

    make test       # installs the pinned Python packages and runs the tests (pytest)
    make signoff    # signoff lock, the whole sign-off, then the pending list

and, while designing, one bench at one corner on the schematic:

    make sim BENCH=brownout CORNER=tt

CI (`.ci/run`) runs `make test`, then `make signoff`; SIGNOFF FAIL or ERROR
fails it. The tools it needs are on the machine: ngspice 45 with the kit's
OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, Python 3.11
and make.

## CPU time

CPU seconds of `signoff sim signoff/perrail_reset.toml BENCH --corner tt`
(schematic, one ngspice thread a run, this machine), against the plan's
budget for the extracted netlist ("perrail_reset architecture", section 3):

| bench | CPU s at tt | runs in it | budget (extracted) |
|---|---|---|---|
| ramps | 13.8 | 10 us and 25 ms ramps | 180 |
| ramp_1ms | 5.5 (one sample) | 1 ms ramp; 100 samples in the sign-off | 15 a sample |
| brownout | 78.2 | 1 us and 1 ms falls, at 1.2 V and at 1.08 V (two rows' `at`) | 90 |
| brownout_slow | 23.4 | 25 ms fall | 120 |
| stress | 22.2 | 10 ms at 1.32 V, 70 C, 1 us fall | 60 |
| droop | 9.2 | 10 ms history, droop | 60 |
| ripple | 21.5 | 10 ms history, 2 us of ripple | 90 |
| idle | 6.5 | at 1.2 V, 27 C and at 1.32 V, 70 C (two rows' `at`) | 60 |
| early_brownout | 22.9 | fall 20 us after the ramp | 60 |

The whole sign-off took 1,106 CPU seconds (18 CPU-minutes, 155 s on 8
cores) against a budget of 150 CPU-minutes; that run came before the
planted fault was added, whose check took 40 s more (wall, 8 cores) in the
last CI run.

## Layout of the project

| path | what |
|---|---|
| `spice/` | the hand-written blocks, one subcircuit a file: `por_detector.sp`, `por_latch.sp`, `por_bod.sp`, `por_buffer.sp`, and the top `perrail_reset.sp` |
| `benches/` | plain ngspice decks, one a bench, and `harness.inc` (source, 10 ohm, the load of four sg13g2_inv_4 on their own supply) |
| `pormeas/` | the measurement module: raw-file reader, the figures of the specification, section 4, the benches' schedules, and `post` |
| `tests/` | pytest tests; `tests/cases/` holds the cases and `make_cases.py`, their generator; `tests/faults/` the planted faults |
| `signoff/` | the locked limits, the configuration and the pending list |
| `docs/` | `design-notes.md` (each design failure, cause, fix) and `review.md` (the review table) |
| `tools/results_table.py` | prints the table of results from a sign-off run |

Not yet in the project: the layout, the model, the datasheet, and two of
the three planted faults of the plan (see `signoff/pending`). The one that
exists, `tests/faults/bo_tied_low.patch` (bo tied to vss, design review R3),
is applied by signoff to a copy and must make brownout_1us fail.
