* ramp_1ms testbench
.include ../spice/perrail_reset.sp
.include harness.inc

* Use first-order gear
* Second-order gear stopped some mismatch samples at the trip's onset, where
* every cut step after one failed step failed again.
.options maxord=1

* Ramp the rail to vdd in 1 ms
* Mirror any schedule change in pormeas/schedules.py.
vs src 0 pwl(0 0 1u 0 1.001m {vdd} 1.021m {vdd})

.control
set num_threads=1
save v(vdd) v(por_out_b) v(xdut.det_out) v(xdut.xlat.pl3) v(xdut.xlat.pl4) v(xdut.xlat.pl5)

* Cap the step at 50 ns
* At 200 ns a single step reached from the trip's slow approach into its
* regeneration, and the run stopped at node vdd.
tran 200n 1.021m 0 50n uic
write ramp_1ms.raw v(vdd) v(por_out_b) v(xdut.det_out) v(xdut.xlat.pl3) v(xdut.xlat.pl4) v(xdut.xlat.pl5)
.endc
.end
