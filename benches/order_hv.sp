* order_hv testbench
.include ../spice/perrail_reset.sp
.include ../spice/perrail_reset_hv.sp
.include harness_hv.inc

* Take por_in_b from a perrail_reset on the same vdd
xpor vdd 0 por_in_b perrail_reset

* Ramp vdd2 first, then vdd; vdd falls to 0.10 V in 1 us and recovers, then vdd2 does
* Mirror any schedule change in pormeas/hv.py.
* perrail_reset's C1 needs about 0.5 ms after its release to reach 95 % of
* its level, so vdd falls 0.5 ms after its ramp.
vs src 0 pwl(0 0 101u 0 111u {vdd} 611u {vdd} 612u 0.1 622u 0.1 632u {vdd} 703u {vdd})
vs2 src2 0 pwl(0 0 1u 0 11u {top} 662u {top} 663u 0.1 673u 0.1 683u {top} 703u {top})

.control
set num_threads=1

tran 20n 703u 0 1u uic
write order_hv.raw
.endc
.end
