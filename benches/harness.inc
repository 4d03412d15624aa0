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
* Integration: gear, reltol 1e-4, abstol 10 fA, vntol 0.1 uV. With gear or
* the trapezoidal rule at the default tolerances, one to three of the 100
* mismatch samples of ramp_1ms stopped at release with "timestep too small"
* at node vdd; these tolerances ran all 100 through (design notes, "Timestep
* too small at release"). The 10 fA current floor also serves the nA idle
* figure.
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7
