* brownout_hv testbench
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc
.include por_in_vdd.inc

* Ramp, hold 2 ms, fall to 0.10 V, hold 10 us, recover in 10 us, code 1 1
* Mirror any schedule change in pormeas/hv.py.
.param tf=1u
vs src 0 pwl(0 0 1u 0 11u {vdd} {2.071m+tf} {vdd})
vs2 src2 0 pwl(0 0 21u 0 31u {top} 2.031m {top} {2.031m+tf} 0.1 {2.041m+tf} 0.1
+ {2.051m+tf} {top} {2.071m+tf} {top})

.control
set num_threads=1

* Run the 1 us fall
* The step is capped at 0.5 us. With a 1 us cap the recovery's set stopped
* with "timestep too small" at ff_rwcs_cold_1v08.
tran 20n 2.072m 0 0.5u uic
write brownout_hv_1us.raw

* Run the 1 ms fall
alterparam tf=1m
reset
tran 20n 3.071m 0 0.5u uic
write brownout_hv_1ms.raw
.endc
.end
