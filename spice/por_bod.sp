* por_bod brown-out detector
.subckt por_bod vdd vss cap_vdd bo

* M4 rail diode, 0.15/10 um
* M4 and M5 have their n-well on cap_vdd to keep C1 from emptying into a
* falling rail. M4 is the longest single device in the model's range, because
* longer series stacks stopped the transient. It still charges C1 quickly
* enough after power-up (R9).
xm4 vdd cap_vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=10u

* C1 storage, nine 26.7 um units
* The nine units give 9.7 pF against a 10 pF budget. Each is its own instance
* because the generator clamps at 30 um (R19, MIM.g 5,625 um2).
xc1a cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1b cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1c cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1d cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1e cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1f cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1g cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1h cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1i cap_vdd vss cap_cmim w=26.7u l=26.7u

* M5 sense, 5 um long
* A longer M5 drains less of C1 on a 1 ms fall (ff) but charges bo too slowly
* on a 1 us fall (ss).
xm5 bo vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=5u

* M6a to M6l weak pull-down stack
* Minimum length gives a high Vt, so the stack dies with the rail. Twelve in
* series sink 0.12 nA at VDD 0.25 V (tt), under the 0.37 nA that C1 gives bo
* on a 25 ms fall. At VDD 0.88 V they sink 1.6 to 3.5 uA and pin bo against
* M5 (R4).
xm6a bo vdd s1 vss sg13_lv_nmos w=0.15u l=0.13u
xm6b s1 vdd s2 vss sg13_lv_nmos w=0.15u l=0.13u
xm6c s2 vdd s3 vss sg13_lv_nmos w=0.15u l=0.13u
xm6d s3 vdd s4 vss sg13_lv_nmos w=0.15u l=0.13u
xm6e s4 vdd s5 vss sg13_lv_nmos w=0.15u l=0.13u
xm6f s5 vdd s6 vss sg13_lv_nmos w=0.15u l=0.13u
xm6g s6 vdd s7 vss sg13_lv_nmos w=0.15u l=0.13u
xm6h s7 vdd s8 vss sg13_lv_nmos w=0.15u l=0.13u
xm6i s8 vdd s9 vss sg13_lv_nmos w=0.15u l=0.13u
xm6j s9 vdd s10 vss sg13_lv_nmos w=0.15u l=0.13u
xm6k s10 vdd s11 vss sg13_lv_nmos w=0.15u l=0.13u
xm6l s11 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u

* M10 bleed, cap_vdd to bo
* M10 is held off. Its leakage of about 1 nA at ff, 70 C sets the ceiling of
* cap_vdd (1.03 V after the droop bench's history), against 25 pA at tt and
* under 1 pA at ss, 0 C. The source is on bo, so the bleed stops once bo is
* asserted.
xm10 cap_vdd vss bo vss sg13_lv_nmos w=1u l=0.13u
.ends por_bod
