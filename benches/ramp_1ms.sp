* ramp_1ms: a 1 ms ramp, the mismatch bench
* VDD from 0 V to vdd in 1 ms, then 20 us held: the whole ramp is simulated,
* so a sample that re-asserts after release has no value. Figure: vrel;
* diagnostics: edge_ns (det_out 10 % to 90 %) and set_margin_mv (pl4 less
* INV3's trip when pl3 closes M2), design review R12, R13 (pormeas.post
* ramp_1ms).
.include ../spice/perrail_reset.sp
.include harness.inc

* First-order gear. Second-order gear stopped some samples at the trip's
* onset: every cut step after one failed step failed again.
.options maxord=1
vs src 0 pwl(0 0 1u 0 1.001m {vdd} 1.021m {vdd})
.control
set num_threads=1
save v(vdd) v(por_out_b) v(xdut.det_out) v(xdut.xlat.pl3) v(xdut.xlat.pl4) v(xdut.xlat.pl5)
* Cap the step at 50 ns. At 200 ns a single step reached from the trip's
* slow approach into its regeneration, and the run stopped at node vdd.
tran 200n 1.021m 0 50n uic
write ramp_1ms.raw v(vdd) v(por_out_b) v(xdut.det_out) v(xdut.xlat.pl3) v(xdut.xlat.pl4) v(xdut.xlat.pl5)
.endc
.end
