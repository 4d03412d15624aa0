* order_hv testbench
.include ../spice/perrail_reset.sp
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc

* Take por_in_b from a perrail_reset on the same vdd
xpor vdd 0 por_in_b perrail_reset

* Ramp vdd2 first, then vdd; vdd falls to 0.10 V in 1 us and recovers, then vdd2 does
* Mirror any schedule change in pormeas/hv.py.
vs src 0 pwl(0 0 101u 0 111u {vdd} 2.111m {vdd} 2.112m 0.1 2.122m 0.1 2.132m {vdd} 2.203m {vdd})
vs2 src2 0 pwl(0 0 1u 0 11u {top} 2.162m {top} 2.163m 0.1 2.173m 0.1 2.183m {top} 2.203m {top})

.control
set num_threads=1

* Run at first order
* Under second order the 1.2 V block's 10 us ramp stopped with "timestep too
* small" at ss, as its own 1 ms ramp can (its design notes).
option maxord=1
tran 20n 2.203m 0 1u uic
write order_hv.raw
.endc
.end
