* ramps testbench
.include ../spice/perrail_reset.sp
.include harness.inc

* Ramp the rail to vdd in 10 us
* Mirror any schedule change in pormeas/schedules.py.
.param tr=10u th=20u
vs src 0 pwl(0 0 1u 0 {1u+tr} {vdd} {1u+tr+th} {vdd})

.control
set num_threads=1

* Run the 10 us ramp
save v(vdd) v(por_out_b)
tran 10n 31u 0 10n uic
write ramps_10us.raw v(vdd) v(por_out_b)

* Run the 25 ms ramp
alterparam tr=25m
alterparam th=1m
reset
save v(vdd) v(por_out_b)
tran 2u 26.001m 0 2u uic
write ramps_25ms.raw v(vdd) v(por_out_b)
.endc
.end
