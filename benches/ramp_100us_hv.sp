* ramp_100us_hv testbench
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc
.include por_in_vdd.inc

* Ramp vdd, then vdd2 in 100 us, code 1 1
* Mirror any schedule change in pormeas/hv.py.
vs src 0 pwl(0 0 1u 0 11u {vdd} 141u {vdd})
vs2 src2 0 pwl(0 0 21u 0 121u {top} 141u {top})

.control
set num_threads=1
tran 200n 141u 0 200n uic
write ramp_100us_hv.raw
.endc
.end
