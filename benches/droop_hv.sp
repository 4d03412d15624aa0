* droop_hv testbench
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc
.include por_in_vdd.inc

* Hold vdd2 10 ms at 1.1 of the rail, step to 0.9, droop by 0.17, code 1 1
* Mirror any schedule change in pormeas/hv.py.
.param hi={1.1*rail} lo={0.9*rail} dip={0.73*rail}
vs src 0 pwl(0 0 1u 0 11u {vdd} 11.041324m {vdd})
vs2 src2 0 pwl(0 0 21u 0 31u {hi} 10.031m {hi} 10.041m {lo} 11.041m {lo}
+ 11.041002m {dip} 11.041022m {dip} 11.041024m {lo} 11.041324m {lo})

.control
set num_threads=1

* Run the history with a coarse step, then the droop with a fine one
tran 1u 11.041324m 0 10u uic
write droop_hv.raw
.endc
.end
