* recovery_slow testbench
.include ../spice/perrail_reset.sp
.include harness.inc

* Fall to 0.10 V in 1 us, recover in 1 ms
* Mirror any schedule change in pormeas/schedules.py.
.param tu=10u th=2m tf=1u tb=10u trc=1m te=20u vbot=0.10
.param t1={1u+tu} t2={t1+th} t3={t2+tf} t4={t3+tb} t5={t4+trc} t6={t5+te}
vs src 0 pwl(0 0 1u 0 {t1} {vdd} {t2} {vdd} {t3} {vbot} {t4} {vbot} {t5} {vdd} {t6} {vdd})

* Hold the step to 25 ns on the first ramp, 2 ns on the fall, 10 ns at the bottom
vgrid0 g0 0 pulse(0 1 1u 1n 1n 20n 100n 100)
rgrid0 g0 0 1meg
vgrid1 g1 0 pulse(0 1 {t2} 1n 1n 1n 4n 250)
rgrid1 g1 0 1meg
vgrid2 g2 0 pulse(0 1 {t3} 1n 1n 8n 40n {floor(tb/40n)})
rgrid2 g2 0 1meg

.control
set num_threads=1

* Run the 1 ms recovery
save v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
tran 1u 3.042m 0 200n uic
write recovery_slow_1ms.raw v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)

* Run the 25 ms recovery
alterparam trc=25m
alterparam te=1m
reset
save v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
tran 2u 28.022m 0 2u uic
write recovery_slow_25ms.raw v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
.endc
.end
