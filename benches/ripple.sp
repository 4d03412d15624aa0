* ripple testbench
.include ../spice/perrail_reset.sp
.include harness.inc

* Hold 1.32 V for 10 ms, then step to vdd
* The hold charges C1 to the top of the supply range, and the row sets vdd to
* 1.08 V. Mirror any schedule change in pormeas/schedules.py.
.param vhigh=1.32 vpk=0.05 fr=250meg
.param t1=11u t2={t1+10m} t3={t2+10u} t4={t3+1m} t5={t4+2u} t6={t5+300n}
vs s0 0 pwl(0 0 1u 0 {t1} {vhigh} {t2} {vhigh} {t3} {vdd} {t4} {vdd} {t5} {vdd} {t6} {vdd})

* Add 100 mV p-p at 250 MHz for 2 us
* The ripple source is in series with the PWL source and runs 500 whole
* periods from phase 0.
bripple src s0 v = (time >= {t4} && time <= {t5}) ? {vpk}*sin(2*pi*{fr}*(time-{t4})) : 0

* Grid the ramp and the ripple
* The breakpoints fall every 25 ns on the first ramp and every 0.5 ns (an
* eighth of a ripple period) from t4 to the end.
vgrid0 g0 0 pulse(0 1 1u 1n 1n 20n 100n 100)
rgrid0 g0 0 1meg
vgrid1 g1 0 pulse(0 1 {t4} 0.2n 0.2n 0.8n 2n 1150)
rgrid1 g1 0 1meg

.control
set num_threads=1
save v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
tran 1u 11.0233m 0 10u uic
write ripple.raw v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
.endc
.end
