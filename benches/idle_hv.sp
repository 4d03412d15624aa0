* idle_hv testbench
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc
.include por_in_vdd.inc

* Raise the shunts to 10 Tohm
* At the harness's 100 Gohm the shunts of the block's 600 nodes at 3.3 V draw
* 20 nA from vdd2, where the block leaks 5 pA. The other benches keep 100
* Gohm, under which their runs end (at 10 Tohm order_hv stopped at ss).
.options rshunt=1e13

* Ramp vdd, then vdd2 in 10 us, and hold, code 1 1
* Mirror any schedule change in pormeas/hv.py.
vs src 0 pwl(0 0 1u 0 11u {vdd} 5.031m {vdd})
vs2 src2 0 pwl(0 0 21u 0 31u {top} 5.031m {top})

.control
set num_threads=1
tran 1u 5.031m 0 10u uic
write idle_hv.raw
.endc
.end
