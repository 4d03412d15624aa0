* absent_hv testbench
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc
.include por_in_vdd.inc

* Schedules, code 1 1
* Mirror any schedule change in pormeas/hv.py. held: vdd rises with vdd2 at
* 0 V. fall: a 25 ms fall to 0 V. slow: a 25 ms fall to 0.4 V, 1 ms held,
* 10 us recovery.
.param run=0
vs src 0 pwl(0 0 1u 0 11u {vdd} 28.061m {vdd})
vs2 src2 0 pwl(0 0 21u 0 31u {run < 0.5 ? 0 : top} 2.031m {run < 0.5 ? 0 : top}
+ 27.031m {run < 1.5 ? 0 : 0.4} 28.031m {run < 1.5 ? 0 : 0.4} 28.041m {run < 1.5 ? 0 : top}
+ 28.061m {run < 1.5 ? 0 : top})

* Grid vdd's ramp with breakpoints
* The slow run's 2 us cap stopped with "timestep too small" on vdd's ramp at
* ss, 4 us in, so the ramp is stepped at 100 ns at most.
vgrid0 g0 0 pulse(0 1 1u 1n 1n 20n 100n 100)
rgrid0 g0 0 1meg

.control
set num_threads=1

* Run vdd's rise with vdd2 absent
tran 10n 111u 0 100n uic
write absent_hv_held.raw

* Run the 25 ms fall to 0 V
* The 25 ms falls run at first order, as the 25 ms ramps do.
alterparam run=1
reset
option maxord=1
tran 5u 27.231m 0 5u uic
write absent_hv_fall.raw

* Run the 25 ms fall to 0.4 V and the recovery
alterparam run=2
reset
tran 2u 28.061m 0 2u uic
write absent_hv_slow.raw
.endc
.end
