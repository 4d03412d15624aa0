* por_bod: brown-out detector
* C1 stores the rail through diode M4; sense PMOS M5 (gate vdd, source
* cap_vdd) lifts bo once VDD falls about |Vtp5| below cap_vdd and the M6
* stack has gone weak with the rail. M4, M5 n-well on cap_vdd, so C1 cannot
* empty into a falling rail. Narrative: datasheet, "How it works"; design
* notes, "The 25 ms fall".
.subckt por_bod vdd vss cap_vdd bo
* M4: 0.15/10 um, the longest in the model's range; longer stacks stopped
* transients (design notes); charges C1 fast enough after power-up (R9)
xm4 vdd cap_vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=10u
* C1: nine 26.7 um cmim units, 9.7 pF (budget 10 pF), each its own instance
* (R19: the generator clamps at 30 um; MIM.g 5,625 um2)
xc1a cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1b cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1c cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1d cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1e cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1f cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1g cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1h cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1i cap_vdd vss cap_cmim w=26.7u l=26.7u
* M5: L 5 um: longer drains less of C1 on a 1 ms fall (ff) but charges bo
* too slowly on a 1 us fall at ss
xm5 bo vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=5u
* M6a..M6l: bo's pull-down, twelve minimum NMOS in series, gates on vdd:
* short for a high Vt so the stack dies with the rail; twelve sink 0.12 nA
* at VDD 0.25 V (tt), under the 0.37 nA that C1 gives bo on a 25 ms fall;
* at VDD 0.88 V they sink 1.6 to 3.5 uA and pin bo against M5 (R4)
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
* M10: off NMOS bleed, cap_vdd to bo: about 1 nA at ff, 70 C sets cap_vdd's
* ceiling (1.03 V after the droop bench's history), 25 pA at tt, under 1 pA
* at ss, 0 C; source on bo, so it stops once bo is asserted
xm10 cap_vdd vss bo vss sg13_lv_nmos w=1u l=0.13u
.ends por_bod
