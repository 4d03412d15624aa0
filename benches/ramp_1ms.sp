* perrail_reset bench: ramp_1ms, the mismatch bench. VDD from 0 V to vdd in
* 1 ms, then 20 us held: the whole ramp is simulated, so a sample that
* re-asserts after release has no value. Figure: vrel; diagnostics: edge_ns
* (det_out 10 % to 90 %) and set_margin_mv (pl4 less INV3's trip when pl3
* closes M2), design review R12, R13 (pormeas.post ramp_1ms).
* Every schedule opens with 1 us at 0 V: ngspice drops the t = 0 point of a
* uic transient, and the windows must be covered from their start.
.include ../spice/perrail_reset.sp
.include harness.inc
* Tighter step control here than the harness (reltol 1e-3, trtol 1, chgtol
* 1e-17 C): with the defaults the integrator took one 16 to 27 ns step across
* the whole release (det_out's pulse, the latch's set) and the diagnostics had
* nothing to read; chgtol's default of 1e-14 C is more charge than a few-fF
* node ever holds. About 5 s a sample at tt.
.options reltol=1e-3 trtol=1 chgtol=1e-17
vs src 0 pwl(0 0 1u 0 1.001m {vdd} 1.021m {vdd})
.control
set num_threads=1
save v(vdd) v(por_out_b) v(xdut.det_out) v(xdut.xlat.pl3) v(xdut.xlat.pl4) v(xdut.xlat.pl5)
tran 200n 1.021m 0 200n uic
write ramp_1ms.raw v(vdd) v(por_out_b) v(xdut.det_out) v(xdut.xlat.pl3) v(xdut.xlat.pl4) v(xdut.xlat.pl5)
.endc
.end
