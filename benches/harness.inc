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
* Integration: the tolerances that the kit's maintainers advise against
* "timestep too small" (gear, reltol 5e-3, vntol 50 uV, abstol 10 pA,
* rshunt 100 Gohm). Tighter settings stopped one to five of about 150 runs
* of a sign-off where a trip or the latch switches (design notes, "Timestep
* too small at release and at assertion"). rshunt adds about 10 pA a node at
* 1.2 V: it can only raise the idle figure.
.options method=gear reltol=5e-3 vntol=5e-5 abstol=1e-11 rshunt=1e11
