* perrail_reset_hv bench harness

* Drive vdd and vdd2 through 10 ohm
* The deck supplies vs on node src and vs2 on node src2, and its own
* por_in_b. Every schedule opens with 1 us at 0 V because ngspice drops the
* t = 0 point of a uic transient.
rs src vdd 10
rs2 src2 vdd2 10
xdut vdd 0 vdd2 sel1 sel0 por_in_b por2_out_b perrail_reset_hv

* Tie the straps for the code
* code 0 to 3 is sel1 sel0 = 0 0 to 1 1. An open strap resistor is 1e15 ohm.
.param code=3
.param sel1v={floor(code/2)} sel0v={code-2*floor(code/2)}
.param rail={code < 0.5 ? 1.8 : code < 1.5 ? 2.5 : code < 2.5 ? 3.0 : 3.3}
.param top={vdd2*rail/3.3}
rsel1h sel1 vdd2 {10+(1-sel1v)*1e15}
rsel1l sel1 0 {10+sel1v*1e15}
rsel0h sel0 vdd2 {10+(1-sel0v)*1e15}
rsel0l sel0 0 {10+sel0v*1e15}

* Load with four sg13g2_inv_4 on vdd
* The load has its own source, a copy of src, to keep its current out of the
* vdd pin.
eload vload 0 src 0 1
xload1 y1 por2_out_b vload 0 sg13g2_inv_4
xload2 y2 por2_out_b vload 0 sg13g2_inv_4
xload3 y3 por2_out_b vload 0 sg13g2_inv_4
xload4 y4 por2_out_b vload 0 sg13g2_inv_4

* Save the pins and every device net
.save v(vdd) v(vdd2) v(por2_out_b) v(por_in_b) v(xdut.bo) v(xdut.cap_vdd) i(vs) i(vs2)
.include hv_nets.inc

* Set the integrator
* As in the 1.2 V benches: chgtol 1e-17 C so that nodes of a few fF limit the
* step, and rshunt 100 Gohm. idle_hv raises rshunt for its currents.
.options method=gear reltol=1e-3 trtol=1 chgtol=1e-17 vntol=5e-5 abstol=1e-11 rshunt=1e11
