* brownout_slow testbench
.include ../spice/perrail_reset.sp
.include harness.inc

* Fall to 0.25 V in 25 ms after 2 ms at vdd
* Mirror any schedule change in pormeas/schedules.py.
.param tu=10u th=2m tf=25m tb=10u trc=10u te=20u vbot=0.25
.param t1={1u+tu} t2={t1+th} t3={t2+tf} t4={t3+tb} t5={t4+trc} t6={t5+te}
vs src 0 pwl(0 0 1u 0 {t1} {vdd} {t2} {vdd} {t3} {vbot} {t4} {vbot} {t5} {vdd} {t6} {vdd})

* Hold the step with breakpoint grids
* The grids hold the step to about 25 ns on the first ramp, tf/500 on the fall
* and 10 ns from the bottom to the end, to read crossings to a few mV. They
* drive only their own resistors.
vgrid0 g0 0 pulse(0 1 1u 1n 1n 20n 100n 100)
rgrid0 g0 0 1meg
vgrid1 g1 0 pulse(0 1 {t2} 1n 1n {tf/1000} {tf/250} 250)
rgrid1 g1 0 1meg
vgrid2 g2 0 pulse(0 1 {t3} 1n 1n 8n 40n {floor((t6-t3)/40n)})
rgrid2 g2 0 1meg

.control
set num_threads=1
save v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
tran 1u 27.051m 0 10u uic
write brownout_slow.raw v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
.endc
.end
