* ramps_hv testbench
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc
.include por_in_vdd.inc

* Ramp vdd, then vdd2 to the code's rail
* Mirror any schedule change in pormeas/hv.py.
.param tr=10u th=20u
vs src 0 pwl(0 0 1u 0 11u {vdd} {21u+tr+th} {vdd})
vs2 src2 0 pwl(0 0 21u 0 {21u+tr} {top} {21u+tr+th} {top})

.control
set num_threads=1

* Run the 10 us and 25 ms ramps of every code
* The 25 ms ramps run at first order with a 2 us cap. At second order with
* a 2 or 3 us cap, and at first order with a 5 us cap, one or two of the five
* corners stopped with "timestep too small" at a code's set.
foreach c 0 1 2 3
  alterparam code=$c
  alterparam tr=10u
  alterparam th=20u
  reset
  option maxord=2
  tran 10n 51u 0 10n uic
  write ramps_hv_10us_c{$c}.raw
  alterparam tr=25m
  alterparam th=1m
  reset
  option maxord=1
  tran 2u 26.021m 0 2u uic
  write ramps_hv_25ms_c{$c}.raw
end
.endc
.end
