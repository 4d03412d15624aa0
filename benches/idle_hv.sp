* idle_hv testbench
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc
.include por_in_vdd.inc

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
