* droop: a 200 mV, 20 ns droop at 1.08 V after 10 ms at 1.32 V
* VDD from 0 V to 1.32 V in 10 us, 10 ms held (C1 charges to the highest rail
* of the supply range), a step to vdd (the row sets 1.08 V) in 10 us, 1 ms
* held, then a 200 mV droop: 2 ns fall, 20 ns low, 2 ns rise, 300 ns held.
* Figure: min_ratio, the lowest por_out_b / VDD from the droop's start to 200
* ns after its end (pormeas.post droop). Schedule mirrored in
* pormeas/schedules.py.
.include ../spice/perrail_reset.sp
.include harness.inc
.param vhigh=1.32 vdip=0.2
.param t1=11u t2={t1+10m} t3={t2+10u} t4={t3+1m} t5={t4+2n} t6={t5+20n} t7={t6+2n} t8={t7+300n}
vs src 0 pwl(0 0 1u 0 {t1} {vhigh} {t2} {vhigh} {t3} {vdd} {t4} {vdd} {t5} {vdd-vdip} {t6} {vdd-vdip} {t7} {vdd} {t8} {vdd})
* Time grids: breakpoints every 25 ns on the first ramp and every 0.25 ns
* through the droop and its 300 ns tail; they drive only their own resistors.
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
