* ramps: 10 us and 25 ms ramps
* VDD from 0 V to vdd in 10 us, then 20 us held; again in 25 ms, then 1 ms
* held. One raw file each. Figures: vrel_10us, vrel_25ms, shift_mv
* (pormeas.post ramps). Schedule mirrored in pormeas/schedules.py.
.include ../spice/perrail_reset.sp
.include harness.inc
.param tr=10u th=20u
vs src 0 pwl(0 0 1u 0 {1u+tr} {vdd} {1u+tr+th} {vdd})
.control
set num_threads=1
save v(vdd) v(por_out_b)
tran 10n 31u 0 10n uic
write ramps_10us.raw v(vdd) v(por_out_b)
alterparam tr=25m
alterparam th=1m
reset
save v(vdd) v(por_out_b)
tran 2u 26.001m 0 2u uic
write ramps_25ms.raw v(vdd) v(por_out_b)
.endc
.end
