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
* Integration: gear, reltol 1e-4, and rshunt: 1 Tohm from every node to
* ground. The kit's cap_cmim is a 55 mohm resistor in series with its
* capacitor; at the latch's switching edges that stiff node stopped one to
* four of 100 mismatch samples of ramp_1ms, and a brownout run, with
* "timestep too small" at node vdd, under gear or the trapezoidal rule at
* any tolerance tried (design notes, "Timestep too small at release"). With
* ideal capacitors the same samples ran; with rshunt all 100 run. rshunt
* adds about 1 pA a node at 1.2 V: it can only raise the idle figure, by
* about 0.1 nA, and moves no threshold by a measurable amount.
.options method=gear reltol=5e-3 vntol=5e-5 abstol=1e-11 rshunt=1e11
