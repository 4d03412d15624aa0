por_detector_hv release per code, DC
* corner models: drop this group when the sign-off tool supplies them
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../spice/por_detector_hv.sp

.options method=gear reltol=1e-3 trtol=1 chgtol=1e-17 vntol=5e-5 abstol=1e-11 rshunt=1e11

* one detector a code on a common sweep
vsup sup 0 0
r0 sup vdd2_c0 10
r1 sup vdd2_c1 10
r2 sup vdd2_c2 10
r3 sup vdd2_c3 10
ren0 en0 0 10
ren1 en1 0 10
ren2 en2 0 10
ren3 en3 0 10
x0 vdd2_c0 0 en0 0 0 out0 por_detector_hv
x1 vdd2_c1 0 en1 0 vdd2_c1 out1 por_detector_hv
x2 vdd2_c2 0 en2 vdd2_c2 0 out2 por_detector_hv
x3 vdd2_c3 0 en3 vdd2_c3 vdd2_c3 out3 por_detector_hv

.control
set num_threads=1
let vtrip = vector(12)
let ronmax = 0
let ronunit = 0
let imax = 0
let k = 0
foreach t 0 27 70
  option temp=$t
  echo sweep at $t C
  dc vsup 0.3 3.63 5m

  * crossings
  let h0 = v(out0) - v(vdd2_c0)/2
  let h1 = v(out1) - v(vdd2_c1)/2
  let h2 = v(out2) - v(vdd2_c2)/2
  let h3 = v(out3) - v(vdd2_c3)/2
  meas dc s0 when h0=0 rise=1
  meas dc s1 when h1=0 rise=1
  meas dc s2 when h2=0 rise=1
  meas dc s3 when h3=0 rise=1
  meas dc p0 find v(vdd2_c0) at=s0
  meas dc p1 find v(vdd2_c1) at=s1
  meas dc p2 find v(vdd2_c2) at=s2
  meas dc p3 find v(vdd2_c3) at=s3
  let vtrip[k] = p0
  let vtrip[k+1] = p1
  let vtrip[k+2] = p2
  let vtrip[k+3] = p3

  * detector current, largest over the sweep
  let idet = (v(sup) - v(vdd2_c0))/10
  meas dc i0 max idet
  let idet = (v(sup) - v(vdd2_c1))/10
  meas dc i1 max idet
  let idet = (v(sup) - v(vdd2_c2))/10
  meas dc i2 max idet
  let idet = (v(sup) - v(vdd2_c3))/10
  meas dc i3 max idet
  let ipk = vecmax(i0)
  let ipk = (ipk ge i1)*ipk + (ipk lt i1)*i1
  let ipk = (ipk ge i2)*ipk + (ipk lt i2)*i2
  let ipk = (ipk ge i3)*ipk + (ipk lt i3)*i3
  let imax = (imax ge ipk)*imax + (imax lt ipk)*ipk

  * switch voltage over one unit's voltage, at each release
  let ratio = (v(x0.rep2) - v(en0))/(v(x0.sr) - v(x0.g))
  meas dc q0 find ratio at=s0
  let ratio = (v(x1.rb2) - v(x1.md))/(v(x1.ra) - v(x1.r2a_1))
  meas dc q1 find ratio at=s1
  let ratio = (v(x1.rb) - v(x1.rep2))/(v(x1.rr1) - v(x1.rr2))
  meas dc q2 find ratio at=s1
  let ratio = (v(x2.ra) - v(x2.rb2))/(v(x2.rb2) - v(x2.r2b_1))
  meas dc q3 find ratio at=s2
  let ratio = (v(x2.rb) - v(x2.rep2))/(v(x2.rr1) - v(x2.rr2))
  meas dc q4 find ratio at=s2
  let ratio = (v(x3.rb2) - v(x3.md))/(v(x3.r2_1) - v(x3.r2_2))
  meas dc q5 find ratio at=s3
  let ratio = (v(x3.ra) - v(x3.rb2))/(v(x3.r2_1) - v(x3.r2_2))
  meas dc q6 find ratio at=s3
  let ratio = (v(x3.rb) - v(x3.rep2))/(v(x3.rr1) - v(x3.rr2))
  meas dc q7 find ratio at=s3

  * as a share of the segment (n units) and of one unit
  let seg = vector(8)
  let seg[0] = q0
  let seg[1] = q1/(2 - q1)
  let seg[2] = q2/(10 - q2)
  let seg[3] = q3/(10 - q3)
  let seg[4] = q4/(10 - q4)
  let seg[5] = q5/(2 - q5)
  let seg[6] = q6/(10 - q6)
  let seg[7] = q7/(10 - q7)
  let one = vector(8)
  let one[0] = q0
  let one[1] = q1/(1 - q1/2)
  let one[2] = q2/(1 - q2/10)
  let one[3] = q3/(1 - q3/10)
  let one[4] = q4/(1 - q4/10)
  let one[5] = q5/(1 - q5/2)
  let one[6] = q6/(1 - q6/10)
  let one[7] = q7/(1 - q7/10)
  echo switch shares at $t C: $&seg
  echo unit shares at $t C: $&one
  let top = vecmax(seg)
  let ronmax = (ronmax ge top)*ronmax + (ronmax lt top)*top
  let top = vecmax(one)
  let ronunit = (ronunit ge top)*ronunit + (ronunit lt top)*top
  let k = k + 4
end

let result = vtrip[4]
echo vtrip_c0 = $&result
let result = vtrip[5]
echo vtrip_c1 = $&result
let result = vtrip[6]
echo vtrip_c2 = $&result
let result = vtrip[7]
echo vtrip_c3 = $&result
let result = (vtrip[8] - vtrip[0])/70*1000
echo drift_c0 = $&result
let result = (vtrip[9] - vtrip[1])/70*1000
echo drift_c1 = $&result
let result = (vtrip[10] - vtrip[2])/70*1000
echo drift_c2 = $&result
let result = (vtrip[11] - vtrip[3])/70*1000
echo drift_c3 = $&result
let result = ronmax*100
echo ron_pct = $&result
let result = ronunit*100
echo ron_unit_pct = $&result
let result = imax*1e6
echo idet_max_ua = $&result
.endc
.end
