* idle testbench
.include ../spice/perrail_reset.sp
.include harness.inc

* Ramp to vdd in 10 us and hold
* Mirror any schedule change in pormeas/schedules.py.
vs src 0 pwl(0 0 1u 0 11u {vdd} 5.211m {vdd})

* Grid the ramp with breakpoints
vgrid0 g0 0 pulse(0 1 1u 1n 1n 20n 100n 100)
rgrid0 g0 0 1meg

.control
set num_threads=1
save v(vdd) v(por_out_b) i(vs)
tran 1u 5.211m 0 10u uic
write idle.raw v(vdd) v(por_out_b) i(vs)
.endc
.end
