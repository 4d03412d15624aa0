# perrail_reset

perrail_reset is a power-on reset and brown-out detector hard block for the
always-on domain of a power-management chip. It is built in IHP SG13G2 with
sg13_lv MOS, rhigh resistors and cap_cmim capacitors, for a 1.2 V rail
(1.08 to 1.32 V, 0 to 70 C). While the rail rises, por_out_b is held low
(reset). It is released once VDD passes a release threshold of 0.65 to
1.02 V, without trim. After release the block draws only leakage, because a
pulse latch turns the threshold detector off. A brown-out detector that
stores the rail on the capacitor C1 then watches the rail, and it returns
the latch and por_out_b to reset when the rail falls well below the stored
level. The requirement is the "perrail_reset specification" and the plan is
the "perrail_reset architecture". Beside it, perrail_reset_hv watches a
second rail of 1.8 to 3.3 V with the same technique and gives that rail's
reset in the vdd domain ("The second rail: perrail_reset_hv" below).

```
 vdd ──┬──────────────────────┬──────────────────────────┬──────────────────┐
       │                      │                          │                  │
  ┌────┴───────────┐ det_out ┌┴──────────────────┐ latch_out ┌──────────────┴┐
  │ por_detector   ├────────►│    por_latch      ├──────────►│  por_buffer   ├─► por_out_b
  │ MR RR M1 R2 MD │         │ M2 C2 M3 M3P INV3 │           │ INV12 INV13   │
  │ INV1 (MN, MP)  │ det_en  │ INV4/INV5 C0      │           │ CB, MB (bo)   │
  │ INV2 MH hold   │◄────────┤ INV6..INV10 C6 C7 │           └────────▲──────┘
  │ CD CO CF       │         │ M7 M8 M9          │                    │ bo
  └────────────────┘         └────▲───────▲──────┘                    │
                                bo│       │cap_vdd                    │
                             ┌────┴───────┴──────┐                    │
                             │      por_bod      ├────────────────────┘
                             │ M4 C1 M5 M6 M10   │ bo
                             └───────────────────┘
      CV: 200 fF cap_cmim from vdd to vss in the top (the rail's own capacitance)
```

## Results

CI's run of `.ci/run` on a clean clone of commit 7cee3ac, with
PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, took 24 minutes on 8
cores and gave every figure in this table, at
the five corners of "perrail_reset specification", section 2 (tt, ss, ff
and the crossings fs_rbcs_hot_1v32 and ff_rwcs_cold_1v08).

Every bench ran on the **extracted** netlist of the whole drawn top (Magic,
capacitance only). signoff's own table calls every figure of this
configuration "on the schematic", which is a `tool:` row on the pending
list. The column "netlist simulated" is therefore read from each run's
cells.spice. `tools/results_table.py` prints the table from that run's
spec/values.csv and spec/table.md. The column "worst" gives the value
nearest a limit and where it was found. Rows marked stretch gate nothing.
release_mismatch is the 100 fixed-seed samples at tt.

| row | limit | value at tt | worst (where) | netlist simulated | status (signoff) |
|---|---|---|---|---|---|
| release_10us | 0.65 to 1.02 V | 0.8386 | 0.7754 (ff_rwcs_cold_1v08) | extracted | met on the schematic |
| release_25ms | 0.65 to 1.02 V | 0.8298 | 0.7659 (ff_rwcs_cold_1v08) | extracted | met on the schematic |
| ramp_shift | at most 50 mV | 8.74 | 18.69 (ss) | extracted | met on the schematic |
| release_mismatch | 0.65 to 1.02 V | 100 of 100 samples: mean 0.8252, 3 sigma 0.0682 (0.757 to 0.8934) | 0.75697 (tt, 3sigma of 100 samples) | extracted | met on the schematic |
| brownout_1us | at least 0.1 V | 0.3315 | 0.1985 (ss vdd=1.2) | extracted | met on the schematic |
| brownout_1ms | at least 0.1 V | 0.3915 | 0.2715 (ff vdd=1.2) | extracted | met on the schematic |
| recovery_1us | 0.65 to 1.02 V | 0.8377 | 0.7757 (ff_rwcs_cold_1v08 vdd=1.2) | extracted | met on the schematic |
| recovery_1ms | 0.65 to 1.02 V | 0.8377 | 0.7757 (ff_rwcs_cold_1v08 vdd=1.2) | extracted | met on the schematic |
| droop | at least 0.8 | 0.9959 | 0.9951 (ss vdd=1.08) | extracted | met on the schematic |
| ripple | at least 0.8 | 0.9979 | 0.9976 (fs_rbcs_hot_1v32 vdd=1.08) | extracted | met on the schematic |
| stress_brownout | at least 0.1 V | 0.4054 | 0.346 (fs_rbcs_hot_1v32 temp=70 vdd=1.32) | extracted | met on the schematic |
| idle_current | at most 20 nA | 3.494 | 3.494 (tt temp=27 vdd=1.2) | extracted | met on the schematic |
| model_agreement | at most 30 mV | 2.52 | 5.31 (fs_rbcs_hot_1v32) | extracted | met |
| idle_current_hot (stretch) | at most 200 nA | - | 43.106 (ff temp=70 vdd=1.32) | extracted | met on the schematic (stretch) |
| brownout_25ms (stretch) | at least 0.25 V | 0.2663 | 0.2663 (tt vdd 1.2; 2 of 5 runs printed it) | extracted | not measured (stretch) |
| stress_recovery | 0.65 to 1.02 V | 0.855 | 0.8922 (fs_rbcs_hot_1v32 temp=70 vdd=1.32) | extracted | met on the schematic |
| recovery_slow_1ms | 0.65 to 1.02 V | 0.8282 | 0.765 (ff_rwcs_cold_1v08 vdd=1.2) | extracted | met on the schematic |
| recovery_slow_25ms | 0.65 to 1.02 V | 0.8288 | 0.766 (ff_rwcs_cold_1v08 vdd=1.2) | extracted | met on the schematic |
| early_brownout_assert (stretch) | at least 0.1 V | 0.1 | 0.1 (tt) | extracted | met on the schematic (stretch) |
| early_brownout_rearm (stretch) | 0.65 to 1.02 V | 0.8377 | 0.7744 (ff_rwcs_cold_1v08) | extracted | met on the schematic (stretch) |
| brownout_1us_108 (stretch) | at least 0.1 V | 0.2454 | 0.1 (ss vdd=1.08) | extracted | met on the schematic (stretch) |

The verdicts of the same run are:

| configuration | kind | what it holds | verdict |
|---|---|---|---|
| signoff/perrail_reset.toml | models | Every row. All 16 binding rows are met (the specification's 13 and the project's stress_recovery, recovery_slow_1ms and recovery_slow_25ms). The planted faults bo_tied_low and divider_tap_misplaced are caught. | **SIGNOFF PASS** |
| signoff/perrail_reset_layout.toml | analog | The drawn block. DRC and LVS of all five cells pass. release_1ms_drawn is 0.8279 V (tt), 0.8203 V (ss) and 0.8121 V (ff) on the extracted top. LVS catches the planted fault cap_vdd_well_on_vdd. | **SIGNOFF PASS** |
| signoff/perrail_reset_hv.toml | models | The second rail's block, on the schematic ("Results of perrail_reset_hv"). 33 of its 48 rows are met, every locked row among them, and the 15 misses are on the pending list. | **SIGNOFF OPEN** |

The figures of perrail_reset and its drawn block are identical, line for
line in spec/values.csv, to CI's run of 8ff86f8 before the second rail was
added. The stretch row brownout_25ms is not met at ff and the two crossing
corners. Every item that falls short of the plan is on `signoff/pending`
with its figure, among them mismatch against its 40 mV budget, the
brown-out budgets and the 25 ms stretch fall. The
[datasheet](doc/datasheet.md) gives every figure with its run.

## The second rail: perrail_reset_hv

perrail_reset_hv is a second hard block beside perrail_reset. It watches
one further rail, vdd2, of 1.8, 2.5, 3.0 or 3.3 V, picked by two static
straps, with the same technique, and gives that rail's reset as
por2_out_b in the vdd (1.2 V) domain. Place one for each further rail and
connect its por_in_b to perrail_reset's por_out_b. Every device that sees
vdd2 is sg13_hv at a length of at least 0.6 um (NMOS) or 0.5 um (PMOS), and
sg13_lv devices sit only on vdd, in the level shifter. After release the
block draws only leakage from both rails. It is not drawn yet, so every
figure below is from the schematic with estimated wire loads and junction
areas.

```
 vdd2 ─┬──────────────────────┬──────────────────────┐
       │                      │                      │
  ┌────┴──────────────┐det_out┌┴──────────────────┐  │ latch_out ┌────────────────┐
  │ por_detector_hv   ├──────►│   por_latch_hv    ├──┼──────────►│ por_shift_hv   ├─► por2_out_b
  │ MR RR M1 R2 MD    │det_en │ M2 C2 M3 M3P INV3 │  │           │ sense of vdd2  │   (vdd domain)
  │ MRB, straps, hold │◄──────┤ INV4..INV10 M7 M8 │  │ vdd2      │ latch on vdd   │
  │ sel1 sel0         │       └────▲───────▲──────┘  └──────────►│ MS, MF, INV1/2 │
  └───────────────────┘          bo│       │cap_vdd     bo ◄────►│                │
                            ┌──────┴───────┴──────┐              └──▲─────────▲───┘
                            │    por_bod_hv       ├─ bo          vdd│         │por_in_b
                            │ M4 C1 M5 M6a M6b    │
                            └─────────────────────┘
      CV2: 200 fF cap_cmim from vdd2 to vss (the rail's own capacitance)
```

The detector is the ratio-set detector of perrail_reset in thick oxide,
with its mirror degenerated by rhigh strings in the sources of MR, M1 and
MP. The straps short rhigh units of R2 and RZ and, for code 0 0, bypass the
second replica diode MRB, so that code 0 0 has one diode in the replica and
the others two. The latch and the brown-out detector do the jobs of
perrail_reset's on vdd2. por_shift_hv holds the state in a latch on vdd. It
is set through an sg13_hv NMOS from latch_out and reset by por_in_b, by bo
and by a sense of vdd2 (an sg13_hv inverter on vdd). While vdd2 is absent
the sense also lifts bo through an sg13_hv NMOS follower, which clears
por_latch_hv, so that a slow fall the brown-out detector misses still
re-arms the detector. MF ties por2_out_b to por_in_b while latch_out is
high, so that por2_out_b falls with por_in_b even when vdd collapses.

| port | domain | direction | meaning |
|---|---|---|---|
| vdd | vdd | supply | the always-on 1.2 V rail, for the output |
| vss | | ground | shared |
| vdd2 | vdd2 | supply | the watched rail, at most 3.63 V |
| sel1, sel0 | vdd2 | in | static straps, each tied to vdd2 or vss, read while the detector is on |
| por_in_b | vdd | in | perrail_reset's por_out_b |
| por2_out_b | vdd | out | low while vdd2 is under its release, absent or in brown-out, and while por_in_b is low |

The straps pick the code. Each code's release window is the 1.2 V block's
0.65 to 1.02 V scaled to its rail (0.5417 to 0.85 of it). The release is
vdd2 at the pin when por2_out_b rises through half of vdd, with vdd up
first, on the 10 us and 25 ms ramps of ramps_hv at the five corners
(schematic).

| sel1 sel0 | rail | release limit | 10 us ramp at tt | lowest to highest, both ramps, five corners |
|---|---|---|---|---|
| 0 0 | 1.8 V | 0.975 to 1.530 V | 1.240 V | 1.105 to 1.385 V |
| 0 1 | 2.5 V | 1.355 to 2.125 V | 1.755 V | 1.615 to 1.877 V |
| 1 0 | 3.0 V | 1.625 to 2.550 V | 2.060 V | 1.884 to 2.196 V |
| 1 1 | 3.3 V | 1.788 to 2.805 V | 2.172 V | 1.985 to 2.361 V |

### Results of perrail_reset_hv

The table comes from CI's run of commit 7cee3ac ("Results"), at the five
corners of "perrail_reset specification", section 2, with vdd2 at 2.97, 3.30 and 3.63 V for the 3.3 V
code and scaled for the others. `tools/results_table.py --config
signoff/perrail_reset_hv.toml` prints it. Every figure is from the
schematic with estimated wire loads, and order_hv's from that schematic
with a drawn and extracted perrail_reset beside it. The first nine rows are
the locked ones, the rest the project's.

| row | limit | value at tt | worst (where) | netlist simulated | status (signoff) |
|---|---|---|---|---|---|
| release_hv_typical | 1.788 to 2.805 V | 2.1719 | 2.1719 (tt) | schematic | met on the schematic |
| release_hv_10us_c0 | 0.975 to 1.53 V | 1.24 | 1.3848 (ss) | schematic | met on the schematic |
| release_hv_25ms_c0 | 0.975 to 1.53 V | 1.1994 | 1.105 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| release_hv_10us_c1 | 1.355 to 2.125 V | 1.7549 | 1.8769 (ss) | schematic | met on the schematic |
| release_hv_25ms_c1 | 1.355 to 2.125 V | 1.7305 | 1.615 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| release_hv_10us_c2 | 1.625 to 2.55 V | 2.0604 | 1.8843 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| release_hv_25ms_c2 | 1.625 to 2.55 V | 2.0583 | 1.9031 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| release_hv_10us_c3 | 1.788 to 2.805 V | 2.1719 | 1.9853 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| release_hv_25ms_c3 | 1.788 to 2.805 V | 2.2 | 2.0266 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| drift_hv_c0 | -0.9 to 0.9 mV/K | 0.99914 | 1.0705 (ff) | schematic | missed on the schematic |
| drift_hv_c1 | -1.25 to 1.25 mV/K | -0.36036 | -0.50034 (ss) | schematic | met on the schematic |
| drift_hv_c2 | -1.5 to 1.5 mV/K | 0.85703 | 1.0627 (ff) | schematic | met on the schematic |
| drift_hv_c3 | -1.65 to 1.65 mV/K | 1.4264 | 1.5729 (ff) | schematic | met on the schematic |
| strap_switches | at most 1 % | 0.62616 | 0.73111 (ff) | schematic | met on the schematic |
| codes_in_order | at least 1 | 1 | 1 (tt) | schematic | met on the schematic |
| ramp_shift_hv | at most 2 % | 2.255 | 9.422 (ss) | schematic | missed on the schematic |
| release_hv_mismatch | 1.788 to 2.805 V | 100 of 100 samples: mean 2.191, 3 sigma 0.0681 (2.123 to 2.259) | 2.123 (tt, 3sigma of 100 samples) | schematic | met on the schematic |
| release_hv_sigma | at most 0.0363 V | 100 of 100 samples: mean 2.191, 3 sigma 0.0681 (2.123 to 2.259) | 0.02269 (tt, sigma of 100 samples) | schematic | met on the schematic |
| brownout_hv_1us | at least 0.1 V | 0.8692 | 0.7859 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| brownout_hv_1ms | at least 0.1 V | 0.6479 | 0.5857 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| rearm_hv_1us | 1.788 to 2.805 V | 2.1798 | 1.9926 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| rearm_hv_1ms | 1.788 to 2.805 V | 2.1748 | 1.9932 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| absent_hv_1us | at most 100 us | 0 | 0 (tt) | schematic | met on the schematic |
| absent_hv_1ms | at most 100 us | 0 | 0 (tt) | schematic | met on the schematic |
| absent_hv_25ms | at most 100 us | 0 | 0 (tt) | schematic | met on the schematic |
| absent_hv_held | at most 0.5 V | 0.3 | 0.4236 (ss) | schematic | met on the schematic |
| rearm_hv_slow | 1.788 to 2.805 V | 2.1786 | 1.9943 (ff_rwcs_cold_1v08) | schematic | met on the schematic |
| order_vdd2_first | at most 1 us | 0 | 0.022 (ss) | schematic, perrail_reset extracted | met on the schematic |
| order_follows_por | at most 1 us | 0.001 | 0.023 (ss) | schematic, perrail_reset extracted | met on the schematic |
| isolation | at least 0.9 | 0.9854 | 0.9853 (ff_rwcs_cold_1v08) | schematic, perrail_reset extracted | met on the schematic |
| idle_hv_vdd2 | at most 20 nA | 0.294 | 0.294 (tt) | schematic | met on the schematic |
| idle_hv_vdd2_hot | at most 200 nA | - | 0.786 (ff) | schematic | met on the schematic |
| idle_hv_vdd | at most 2 nA | 0.539 | 0.539 (tt) | schematic | met on the schematic |
| droop_hv | at least 0.8 | 0.9998 | 0.9998 (tt) | schematic | met on the schematic |
| lv_max_ramps_hv | at most 1.32 V | 1.2096 | 1.3273 (fs_rbcs_hot_1v32) | schematic | missed on the schematic |
| hv_max_ramps_hv | at most 3.63 V | 3.3001 | 3.6301 (ff) | schematic | missed on the schematic |
| lv_max_ramp_100us_hv | at most 1.32 V | 1.2096 | 1.3272 (fs_rbcs_hot_1v32) | schematic | missed on the schematic |
| hv_max_ramp_100us_hv | at most 3.63 V | 3.3 | 3.63 (ff) | schematic | met on the schematic |
| lv_max_brownout_hv | at most 1.32 V | 1.2182 | 1.3401 (fs_rbcs_hot_1v32) | schematic | missed on the schematic |
| hv_max_brownout_hv | at most 3.63 V | 3.3044 | 3.634 (ff) | schematic | missed on the schematic |
| lv_max_absent_hv | at most 1.32 V | 1.2095 | 1.3271 (fs_rbcs_hot_1v32) | schematic | missed on the schematic |
| hv_max_absent_hv | at most 3.63 V | 3.3003 | 3.6302 (ff) | schematic | missed on the schematic |
| lv_max_order_hv | at most 1.32 V | 1.2179 | 1.3396 (fs_rbcs_hot_1v32) | schematic, perrail_reset extracted | missed on the schematic |
| hv_max_order_hv | at most 3.63 V | 3.3048 | 3.6657 (fs_rbcs_hot_1v32) | schematic, perrail_reset extracted | missed on the schematic |
| lv_max_idle_hv | at most 1.32 V | 1.2095 | 1.3271 (fs_rbcs_hot_1v32) | schematic | missed on the schematic |
| hv_max_idle_hv | at most 3.63 V | 3.3002 | 3.6302 (ff) | schematic | missed on the schematic |
| lv_max_droop_hv | at most 1.32 V | 1.2119 | 1.3337 (fs_rbcs_hot_1v32) | schematic | missed on the schematic |
| hv_max_droop_hv | at most 3.63 V | 3.6303 | 3.6303 (tt) | schematic | missed on the schematic |

The verdict is **SIGNOFF OPEN**: every locked row is met at every corner,
and each miss stands on `signoff/pending` with its figure. The misses are
code 0 0's ramp shift (its 10 us ramp releases up to 170 mV later than its
25 ms ramp), code 0 0's drift (1.07 mV/K against 0.9), and the device
voltages where a rail sits at its own limit (vdd at 1.32 V or vdd2 at
3.63 V), which switching edges exceed by 0.1 to 36 mV. The datasheet's
second part gives the codes, the release at the corners and the currents.


## How it works

The block is in its fourth stage. While the rail rises, C0 and CB hold the
latch and the output in reset. det_en is low, so the detector is live. The
replica MR and RR set a current (VDD - Vsg(MR))/RR, which M1 mirrors into R2
over the NMOS diode MD. INV1 (MN against MP, a further mirror) trips when
I1 R2 equals the difference of MN's and MD's gate voltages. The release is
therefore set by ratios of like devices (rhigh units, NMOS fingers, PMOS
fingers) and not by rhigh's sheet value. Every crossing of MOS, passive,
temperature and supply corners releases within 0.7650 to 0.8929 V (make
crossings, extracted).

When d1 crosses INV1's trip, det_out rises, and CF and MH make it one edge.
M2 passes it to pl4 and the latch sets. Only then does the delay chain close
M2 (pl3), and two gates later it raises det_en, which turns MR, M1 and MP
off. From then on the detector carries no current, its hold pair keeps
det_out low, and por_out_b is released.

C1 charges through M4 toward VDD - |Vtp|. When the rail falls well below
cap_vdd, M5 raises bo against M6. M7, M8 and M9 then return the latch to
reset, and MB pulls por_out_b low at once. The next rise releases at the
normal threshold.

The hard block's subcircuit is `perrail_reset` in `spice/perrail_reset.sp`.

| pin | direction | function |
|---|---|---|
| vdd | supply | the monitored rail, also the block's supply |
| vss | ground | ground and substrate |
| por_out_b | output | reset, active low |

Load por_out_b with standard-cell inputs. The benches use four
sg13g2_inv_4. Before you place the block, read the datasheet's section 3
("Using the block") for the lowest supply at which por_out_b is a valid
reset and for the simulator options that your own testbench needs. The
leaf blocks and their ports are listed in the datasheet ("How it works").

The whole block is drawn in Magic by the scripts in `layout/`. It passes DRC
and LVS cell by cell, and every row runs on its extracted netlist.

## The model

`pormodel` (numpy, scipy) computes the block's figures at one corner from
simulations of the leaves alone. It uses the netlist that signoff gives,
which in the sign-off is the extracted leaves. The release threshold is the
root of d1(VDD) = Vtrip1(VDD), plus the detector's lag times the ramp rate.
d1 comes from the divider ratio, which is R2 over MD against M1's
on-resistance (VDD - d1)/I1, with I1 set by the replica MR and RR. Vtrip1 is
INV1's trip (MN's gate voltage at MP's current). The model also gives the
brown-out level against fall time, from C1's droop and the level at which M5
lifts bo past the buffer's reset level. A jitter estimate comes from .noise
at d1 (2.2 to 2.5 mV rms).

The command bench `model` prints model_vrel, the whole block's transistor
vrel on the same netlist, and error_mv. error_mv is 1.72 to 5.31 mV over the
five corners (sign-off run, extracted), against the 30 mV that
model_agreement allows. `make model-sweeps` runs the model from 10 us to
25 ms at every corner, with the transistor points and every crossing's
ramps beside it. It writes doc/model_sweeps.csv, doc/model_points.csv,
doc/model_corners.csv and doc/model_early.csv, and the datasheet shows the
plots. Note that the model's brown-out level reads high on fast falls,
because it takes bo at its DC level (design notes).

## Mismatch at the corners (outside CI)

`make mismatch-corners` runs ramp_1ms with 100 fixed-seed samples at ss, ff
and the two crossing corners, on the extracted netlist of the drawn top.
`tools/mismatch_corners.py` then summarises each corner. The tt row is the
sign-off run's samples, and the ff row is a run of `signoff sim ... ramp_1ms
--corner ff --samples 100`. The other three rows come from `make
mismatch-corners`. All ran with the bench's first-order gear.

In this table, 3 sigma is three population standard deviations. signoff's
row uses the sample standard deviation, which is 68.2 mV at tt. "clean
releases" counts the samples with a release figure and no re-assertion. The
set margin is pl4 when pl3 closes M2, less INV3's trip. The set margin and
det_out's 10 % to 90 % edge are printed only where the simulator resolved
the crossings.

| corner | samples | clean releases | failed samples | mean (V) | 3 sigma (mV) | mean -+ 3 sigma (V) | lowest | highest | least set margin (mV) | slowest edge (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 100 | none | 0.8252 | 67.9 | 0.7573 to 0.8931 | 0.7788 (sample 82) | 0.8782 (sample 42) | 194 (100 printed) | 48.9 (100 printed) |
| ff | 100 | 100 | none | 0.8088 | 66.3 | 0.7424 to 0.8751 | 0.7626 (sample 82) | 0.8602 (sample 42) | 239 (100 printed) | 32.8 (100 printed) |
| ss | 100 | 100 | none | 0.8181 | 66.7 | 0.7514 to 0.8848 | 0.7728 (sample 82) | 0.8710 (sample 42) | 139 (100 printed) | 96.4 (100 printed) |
| fs_rbcs_hot_1v32 | 100 | 100 | none | 0.8832 | 66.5 | 0.8167 to 0.9497 | 0.8368 (sample 82) | 0.9346 (sample 42) | 286 (100 printed) | 39.9 (100 printed) |
| ff_rwcs_cold_1v08 | 100 | 100 | none | 0.7624 | 71.0 | 0.6914 to 0.8333 | 0.7148 (sample 82) | 0.8180 (sample 42) | 176 (100 printed) | 42.3 (100 printed) |

Every sample at every corner releases once and runs to the end, with both
diagnostics printed. Every corner's mean +- 3 sigma lies within 0.69 to
0.98 V. The plan's 3 sigma of 40 mV is not met (66.3 to 71.0 mV). A third
attempt, source degeneration of the mirror, met it at tt on the schematic.
It is recorded in the design notes for the next stage. With second-order
gear, four samples had stopped with ngspice "timestep too small ... node
vdd" at the onset of the trip, so the bench now runs first-order gear
(design notes, "Timestep too small at the trip's onset"). Without the 50 ns
cap, second-order gear stopped 3 of these 500 samples and gave one a double
release, and ngspice's defaults stopped 5 of the 100 at tt (ramp_1ms, 100
samples a corner, signoff sim, extracted). The stops were
traced to the simulator (design notes, "Stops under the integrators of a
chip-level bench").

## Corner crossings (outside CI)

The release depends on the MOS corner, rhigh's corner and temperature
together. `make crossings` (`tools/crossings.py`) runs ramps, stress and
recovery_slow on the extracted top at every crossing of tt, ss, ff, sf and
fs MOS with typ, bcs and wcs passives, 0 and 70 C, and 1.08 and 1.32 V. It
writes doc/crossings.csv (one line a crossing and figure) and
doc/crossings.png. stress always runs at 1.32 V and 70 C, and recovery_slow
at 1.2 V, whatever the crossing says. Each of them therefore runs once a MOS
and passive pair (and temperature).

Every release of the sweep lies within 0.7650 to 0.8929 V. That is inside
the plan's target of 0.73 to 0.94 V and the moonshot's 0.76 to 0.91 V. The
highest is the 10 us ramp at fs with bcs passives, 70 C and 1.32 V. The
lowest is the 1 ms slow recovery at ff with wcs passives and 0 C, where the
25 ms ramp gives 0.7659 V. These two crossings are the sign-off's own
corners fs_rbcs_hot_1v32 and ff_rwcs_cold_1v08, since recovery_slow runs at
1.2 V at either. The largest ramp shift is 21.7 mV (ss, wcs, 0 C, 1.32 V).

![release at every crossing](doc/crossings.png)

*Release at every crossing. Benches ramps, stress and recovery_slow at
every crossing (make crossings, extracted top).*

## Layout

![the drawn block](doc/layout.png)

*The drawn block. build/gds/perrail_reset.gds as `make gds` writes it, drawn
by `tools/layout_png.py` (KLayout, the kit's layer colours).*

The core is 142.9 x 86.9 um, or 12,375 um2, against a budget of
15,000 um2. Its aspect is 1.64 (budget 2:1). C1's 3 x 3 array of 26.7 um
cap_cmim units is most of it. The detector (top left), the latch, and the
buffer with CV are placed in a column on its left. Each cell is drawn by its
own Magic script in `layout/` from the kit's device generators, and
`layout/magic_common.tcl` holds the few Magic idioms that they share.

| cell | area (signoff, pex) |
|---|---|
| por_bod | 8,246.8 um2 |
| por_detector | 1,286.5 um2 |
| por_latch | 408.7 um2 |
| por_buffer | 279.8 um2 |

The detector draws its three ratios for matching. RR's 22 and R2's 28 units
of one 0.5 x 5 um size are interleaved symmetrically in one row, with a
dummy at each end. MN's two fingers sit in the middle of one row of 68
identical fingers, with MD's 64 and end dummies. MR, M1 and MP are
interleaved about the centre of one PMOS row, with end dummies.

![the drawn detector](doc/detector_layout.png)

*The drawn detector. The cell por_detector from `make gds`, drawn by
`tools/layout_png.py`.*

`make gds-rules` (`tools/gds_rules.py`) measures the layout's own rule
figures on the GDS of each cell, and CI runs it. The kit's DRC deck does not
check the spacing between two wide lines, which is why the script measures
it. Every rule is met.

| rule | figure | measured | rule value |
|---|---|---|---|
| LU.b | largest distance from an N+ area outside a well to a substrate tie, top | 6.16 um | 20 um |
| M1.e | smallest spacing beside a wide line, Metal1 | 0.300 um | 0.22 um |
| Mn.e | smallest spacing beside a wide line, Metal2 | 1.755 um | 0.24 um |
| Mn.f | smallest spacing beside lines wider than 10 um, Metal5 (C1's plates) | 0.600 um | 0.6 um |
| TM2.bR | smallest spacing beside lines wider than 5 um over a run above 50 um, TopMetal2 | no such line | 5 um |

No Metal1 to Metal4 line is wider than 10 um, and no cell has a TopMetal2
line wider than 5 um, so TM2.bR has nothing to measure.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff
help`). The project does not write, wrap or test its checks. The last line
that signoff prints is the verdict, and only **SIGNOFF PASS** is signed off.
There are three configurations.

- `signoff/perrail_reset.toml` (kind models) holds every row of the
  specification and the project's own rows. It runs at the five corners of
  its locked limits (tt, ss and ff, and the two crossings fs_rbcs_hot_1v32
  and ff_rwcs_cold_1v08 that `make crossings` shows as the release's highest
  and lowest).
- `signoff/perrail_reset_layout.toml` (kind analog) holds DRC, LVS, the
  drawn block's release row and the layout fault.
- `signoff/perrail_reset_hv.toml` (kind models) holds the second rail's
  block: the locked rows of its release for each code and the project's
  rows for its budgets, at the same five corners. It lists perrail_reset's
  drawn cells too, because order_hv takes por_in_b from a perrail_reset.

The first two end **SIGNOFF PASS** in CI's last run ("Results"), and the
third ends as its section says. The locked limits are
`signoff/perrail_reset.limits.toml`, `signoff/perrail_reset_layout.limits.toml`
and `signoff/perrail_reset_hv.limits.toml`, and `signoff lock` compares them
with the locked copies. What is short of the plan stays on
`signoff/pending`, which CI prints.

## Use

On a fresh machine, two commands do all the set-up and the work, from the
clone's root with `PDK_ROOT` naming the folder that holds ihp-sg13g2. Run the
tests with

    make test       # makes build/venv, installs the pinned Python packages in it, runs pytest

and the whole sign-off with

    make signoff    # signoff lock, make gds, the three whole sign-offs, then the pending list

The Makefile makes a virtual environment under `build/venv` with the first
`python3` on PATH (the distribution's own will do, as Debian 13's 3.13
does) and installs `requirements.txt` into it. Every Python step runs from
it, and it leads PATH inside make, so the benches' post scripts run from it
too. Nothing is written to HOME. If you run `signoff` without make, put
`build/venv/bin` first on PATH.

While you design, you can use the other targets.

| target | what it does |
|---|---|
| `make sim BENCH=ramps CORNER=tt` | one bench at one corner, on the extracted top (runs make gds). SAMPLES=0 runs only the nominal of a mismatch bench. |
| `make cases` | regenerates tests/cases/*.json from make_cases.py |
| `make gds` | the layout. Each block's Magic script (layout/*.tcl) writes build/gds/CELL.gds, and the rhigh layers are added. |
| `make gds-rules` | the layout's own rule figures (LU.b, wide-line spacing) on every GDS. It fails on a rule not met or a GDS not read. |
| `make mismatch-corners` | 100 mismatch samples of ramp_1ms at ss, ff and the two crossing corners (outside CI), one summary row a corner |
| `make model-sweeps` | the model's sweeps of ramp and fall times (10 us to 25 ms) at every corner, with transistor points beside them, to doc/model_*.csv and their plots (outside CI) |
| `make idle-sweep` | idle current at the five sign-off corners, 0 to 70 C, to doc/idle_vs_temp.csv and its plot (outside CI) |
| `make crossings` | ramps, stress and recovery_slow at every crossing of MOS, passive, temperature and supply corners (outside CI), to doc/crossings.csv and doc/crossings.png |
| `make integrator` | ramp_1ms at tt from 0 to 70 C and the 10 us and 25 ms ramps at the five sign-off corners, under second-order gear without the step cap and under ngspice's defaults (outside CI), to doc/integrator_runs.csv. It fails when a run stops. |
| `make sim-hv BENCH=ramps_hv CORNER=tt` | one perrail_reset_hv bench at one corner |
| `make hv-nets` | regenerates benches/hv_nets.inc, the nets that the second rail's benches save for lv_max_v and hv_max_v (tools/hv_nets.py; a test fails when it is stale) |
| `make drift-hv` | ramps_hv at tt, 0, 27 and 70 C (outside CI), each code's drift per kelvin to doc/drift_hv.csv |
| `make mismatch-hv-c0` | 100 mismatch samples of ramp_100us_hv for code 0 0 at tt (outside CI), a line in doc/mismatch_hv.md |
| `make datasheet-data` | the release at the corners and the tt mismatch samples from the last whole sign-off run (make signoff), to doc/*.csv and the datasheet's plots |

For example, you can run the brown-out bench at tt with `make sim
BENCH=brownout CORNER=tt`.

CI (`.ci/run`) installs make and Python's venv module with apt where they
are missing and checks the tools. It then runs `make test`, `make gds`,
`make gds-rules` and `make signoff`. SIGNOFF FAIL or ERROR, a rule not met
or a GDS not written fails it. The tools it needs are on the machine:
ngspice 45 with the kit's OSDI models, Magic, the IHP SG13G2 kit under
`$PDK_ROOT`, `signoff` and Python 3. KLayout's Python module comes from
PyPI into build/venv with the other packages. The last CI run took 24 minutes on 8 cores: 15 for perrail_reset's rows, 3 for its faults, under 1 for the drawn block and 5 for the second rail's rows.

## CPU time

The table gives the CPU seconds of one run of each bench on the extracted
top, with one ngspice thread a run on this machine, against the plan's
budget ("perrail_reset architecture", section 3). The first column was
measured on the third stage's circuit and not again. The second gives what
was measured on this stage's circuit, at the corner named, while other runs
shared the machine.

| bench | CPU s, third stage (tt) | CPU s, this stage | budget |
|---|---|---|---|
| ramps | 14.5 | 12 (sf_rbcs_hot_1v32 crossing, schematic, first cut) | 180 |
| ramp_1ms | 5.5 (one sample) | 24 (one sample, 50 ns step cap, second-order gear), 35 to 43 (first-order gear, four samples at once) | 15 a sample |
| brownout | 78.9 | not measured | 90 |
| brownout_slow | 24.1 | not measured | 120 |
| stress | 24.6 | not measured | 60 |
| droop | 9.6 | not measured | 60 |
| ripple | 35.8 | not measured | 90 |
| idle | 8.6 | not measured | 60 |
| early_brownout | 26.0 | not measured | 60 |
| recovery_slow | | 39 (tt, schematic, first cut) | 60 |
| model | 28.4 | 51 to 61 (five corners, schematic, about 11 runs at once) | 60 |

ramp_1ms is over its budget, because its step is capped at 50 ns and it runs
first-order gear (design notes). The model bench, which runs the same ramp,
is at its budget. Both are on the pending list. Of the 20 minutes of the
whole CI run, 15.7 went to the main configuration's rows and 3.2 to its two
planted faults.

### perrail_reset_hv

The second rail's sign-off took 2,576 CPU-s (43 CPU-minutes) in 5 min 38 s
on 8 cores when run alone on this machine and measured with `time`, and 315
s of wall time in CI's run,
against the plan's 40 CPU-minutes, which stands on the pending list. The
table gives each bench's seconds a run, from the times of its run folders,
with eight runs sharing the machine.

| bench | runs | s a run (mean of the five corners, or of the samples) | what it runs |
|---|---|---|---|
| ramps_hv | 5 | 229 | eight transients: each code's 10 us and 25 ms ramps, the 25 ms ones at first order with a 2 us cap |
| ramp_100us_hv | 105 | 5.3 | one 141 us transient, 100 samples at tt and the five corners' nominals |
| absent_hv | 5 | 88 | two 27 to 28 ms falls and vdd's rise with vdd2 at 0 V |
| brownout_hv | 5 | 37 | 2 and 3 ms, with a 0.5 us cap |
| order_hv | 5 | 24 | 0.7 ms with perrail_reset's extracted netlist beside the block |
| detector_hv | 5 | 18 | DC sweeps of the detector alone, four codes at three temperatures |
| droop_hv | 5 | 6.6 | 11 ms |
| idle_hv | 5 | 5.0 | 5 ms |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project.

| patch | the slip | must fail |
|---|---|---|
| `tests/faults/bo_tied_low.patch` | bo tied to vss at the latch and the buffer, in the schematic and the top's layout script alike (design review R3, R16) | brownout_1us |
| `tests/faults/divider_tap_misplaced.patch` | INV1's gates and CF taken 8 of R2's 28 units below d1, in the detector's schematic and layout script alike. The release rises to 1.0324 V at tt, and the model's release at 1 ms moves from 0.830 to 1.0326 V at tt, still a root below 1.32 V. | release_10us |
| `tests/faults/cap_vdd_well_on_vdd.patch` | the n-well of M4 and M5 tied to vdd in por_bod's layout script | LVS of por_bod |

Two faults of the first plan are dropped, because the design tolerates both
and no row can catch them (design review R15). They are the brown-out
detector's well on vdd in the schematic, and C2 removed. The detector's hold
pair removed (both gates on vss) is dropped for the same reason, since the
block released at the normal threshold with it at every hot crossing
(design review R24).

## Layout of the project

| path | what |
|---|---|
| `spice/` | the hand-written blocks, one subcircuit a file: `por_detector.sp`, `por_latch.sp`, `por_bod.sp`, `por_buffer.sp`, and the top `perrail_reset.sp` (with CV); for the second rail `por_detector_hv.sp` (its repeated unit rows and wire loads were first typed out by a short script that was not kept, and the file was edited by hand after that), `por_latch_hv.sp`, `por_bod_hv.sp`, `por_shift_hv.sp` and the top `perrail_reset_hv.sp` (with CV2) |
| `layout/` | one hand-written Magic Tcl script a cell (`por_*.tcl`, and `perrail_reset.tcl`, which places and wires the four and CV), and `magic_common.tcl` (the Magic idioms they share) |
| `benches/` | plain ngspice decks, one a bench, and `harness.inc` (source, 10 ohm, the load of four sg13g2_inv_4 on their own supply, the integrator's options); for the second rail `*_hv.sp`, `harness_hv.inc` (both sources, the straps, the load), `por_in_vdd.inc` and the generated `hv_nets.inc` |
| `pormeas/` | the measurement module: raw-file reader, the figures of the specification, section 4, the release diagnostics, the benches' schedules, and `post`; `hv` (the second rail's schedules, figures and post script) and `devices` (the largest voltage across each MOS of a run) |
| `pormodel/` | the model: `model.py` (the equations), `characterise.py` (the leaf simulations that give its parameters), `bench.py` (the command bench `model`), `sweeps.py` (`make model-sweeps`) |
| `tests/` | pytest tests. `tests/cases/` holds the cases and their generators (`make_cases.py`, `make_gds_cases.py`), and `tests/faults/` the planted faults. |
| `signoff/` | the locked limits, the three configurations and the pending list |
| `doc/` | the datasheet, the design notes (each design failure with its cause and fix, the corner crossings, the model), the design review table (R1 to R28), and the datasheet's CSV files (each opens with the run that made it) and PNG plots, including `layout.png` |
| `tools/` | `crossings.py` (make crossings), `integrator.py` (make integrator), `gds_fix.py` (adds the rhigh layers Magic omits), `gds_rules.py` (the layout's rule figures), `layout_png.py`, `results_table.py`, `mismatch_corners.py`, `datasheet_data.py` and `plots.py` (the datasheet's data and plots), `regen_patch.py` (re-bases a fault patch after an edit moved its context), and for the second rail `hv_nets.py`, `drift_hv.py` and `mismatch_hv.py` |
