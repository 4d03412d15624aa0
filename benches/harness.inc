* perrail_reset bench harness, shared by every deck in benches/.
* The deck gives the supply source vs (node src) with its PWL schedule. Every
* schedule opens with 1 us at 0 V: ngspice drops the t = 0 point of a uic
* transient, and the windows must be covered from their start.
* Source resistance: 10 ohm into the block's vdd pin (specification, section 4).
rs src vdd 10
xdut vdd 0 por_out_b perrail_reset
* Load: the A inputs of four sg13g2_inv_4, powered by a second source that
* follows the same waveform, so the vdd pin carries the block's own current.
eload vload 0 src 0 1
xload1 y1 por_out_b vload 0 sg13g2_inv_4
xload2 y2 por_out_b vload 0 sg13g2_inv_4
xload3 y3 por_out_b vload 0 sg13g2_inv_4
xload4 y4 por_out_b vload 0 sg13g2_inv_4
* Integration: gear; chgtol 1e-17 C so that nodes of a few fF limit the step
* (the default stepped over whole trips; design notes, "The integrator
* stepped over the whole release"); rshunt 100 Gohm can only raise idle.
.options method=gear reltol=1e-3 trtol=1 chgtol=1e-17 vntol=5e-5 abstol=1e-11 rshunt=1e11
