* idle: steady-state current after release
* 1 us at 0 V, VDD from 0 V to vdd in 10 us, then held to 5.211 ms. Figure:
* i_na, the mean current into the vdd pin (through vs) over 4.211 to 5.211 ms,
* at least 4 ms after release, in nA (pormeas.post idle). Schedule mirrored in
* pormeas/schedules.py.
.include ../spice/perrail_reset.sp
.include harness.inc
vs src 0 pwl(0 0 1u 0 11u {vdd} 5.211m {vdd})
vgrid0 g0 0 pulse(0 1 1u 1n 1n 20n 100n 100)
rgrid0 g0 0 1meg
.control
set num_threads=1
save v(vdd) v(por_out_b) i(vs)
tran 1u 5.211m 0 10u uic
write idle.raw v(vdd) v(por_out_b) i(vs)
.endc
.end
