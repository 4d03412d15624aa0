* droop testbench
.include ../spice/perrail_reset.sp
.include harness.inc

* Droop 200 mV for 20 ns at vdd
* The rail is held at 1.32 V for 10 ms first, to charge C1 to the top of the
* supply range. The row sets vdd to 1.08 V. Mirror any schedule change in
* pormeas/schedules.py.
.param vhigh=1.32 vdip=0.2
.param t1=11u t2={t1+10m} t3={t2+10u} t4={t3+1m} t5={t4+2n} t6={t5+20n} t7={t6+2n} t8={t7+300n}
vs src 0 pwl(0 0 1u 0 {t1} {vhigh} {t2} {vhigh} {t3} {vdd} {t4} {vdd} {t5} {vdd-vdip} {t6} {vdd-vdip} {t7} {vdd} {t8} {vdd})

* Grid the ramp and the droop
* The breakpoints fall every 25 ns on the first ramp and every 0.25 ns through
* the droop and its 300 ns tail. They drive only their own resistors.
vgrid0 g0 0 pulse(0 1 1u 1n 1n 20n 100n 100)
rgrid0 g0 0 1meg
vgrid1 g1 0 pulse(0 1 {t4} 0.1n 0.1n 0.4n 1n 324)
rgrid1 g1 0 1meg

.control
set num_threads=1
save v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
tran 1u 11.021324m 0 10u uic
write droop.raw v(vdd) v(por_out_b) v(xdut.bo) v(xdut.cap_vdd)
.endc
.end
