* bench harness

* Drive the vdd pin through 10 ohm
* The deck supplies vs on node src. Every schedule must open with 1 us at 0 V
* because ngspice drops the t = 0 point of a uic transient, and the windows
* must be covered from their start.
rs src vdd 10
xdut vdd 0 por_out_b perrail_reset

* Load with four sg13g2_inv_4
* The load has its own source, a copy of src, to keep its current out of the
* vdd pin.
eload vload 0 src 0 1
xload1 y1 por_out_b vload 0 sg13g2_inv_4
xload2 y2 por_out_b vload 0 sg13g2_inv_4
xload3 y3 por_out_b vload 0 sg13g2_inv_4
xload4 y4 por_out_b vload 0 sg13g2_inv_4

* Set the integrator
* chgtol is 1e-17 C so that nodes of a few fF limit the step, because the
* default stepped over whole trips. rshunt 100 Gohm can only raise the idle
* current.
.options method=gear reltol=1e-3 trtol=1 chgtol=1e-17 vntol=5e-5 abstol=1e-11 rshunt=1e11
