* perrail_reset bench harness, shared by every deck in benches/.
* The deck gives the supply source vs (node src) with its PWL schedule.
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
* Integration: gear, reltol 1e-3, trtol 1, chgtol 1e-17 C, vntol 50 uV,
* abstol 10 pA, rshunt 100 Gohm. chgtol's default (1e-14 C) is more charge
* than a node of a few fF ever holds, so those nodes never limited the step:
* the integrator stepped over whole trips (16 to 27 ns steps across the
* release) and stopped with "timestep too small ... node vdd" in the ff
* ripple run and a tt mismatch sample (design notes, "The integrator stepped
* over the whole release"). rshunt adds about 10 pA a node at 1.2 V: it can
* only raise the idle figure.
.options method=gear reltol=1e-3 trtol=1 chgtol=1e-17 vntol=5e-5 abstol=1e-11 rshunt=1e11
