* por_bod: capacitor-stored brown-out detector of perrail_reset.
* C1 stores the rail through diode-connected M4 (cap_vdd ~ VDD - |Vtp|,
* creeping up in subthreshold). Sense PMOS M5 (gate vdd, source cap_vdd)
* raises bo once VDD falls about |Vtp5| below cap_vdd and the pull-down stack
* M6a..M6l (gate vdd) has gone weak with the rail. bo drives M7/M8 (latch,
* ~2 fF); cap_vdd also feeds latch PMOS M9, which draws from C1 only while
* the rail is down (a brown-out).
* M4, M5 n-wells on cap_vdd so C1 cannot empty into a falling rail.
* Leak M10 sets the ceiling of cap_vdd at hot, fast corners (see below).
* Sized on block-level decks that are not kept; the figures of the whole
* block are from the benches (README).
.subckt por_bod vdd vss cap_vdd bo
* M4: 0.15/10 um, the longest the kit's model is made for. A 0.15/100 um
* device (one, or ten in series) would hold the ceiling lower, but the one
* device lay outside the model and the series stack's floating inner nodes
* stopped transients with "timestep too small" (design notes). At 10 um the
* floor at ss rises and C1 charges faster after power-up (R9); the ceiling
* at ff rises with it, which the droop and ripple benches check (R4).
xm4 vdd cap_vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=10u
* C1: nine equal 26.7 x 26.7 um cmim units, 1.07 pF each, 9.7 pF in all
* (budget 10 pF); 3000x the bo load, so charge sharing onto bo costs < 1 mV.
* Units, not one 80 um plate: the kit's generator clamps cap_cmim at 30 um
* and its DRC deck allows 5,625 um2 a MIM device (design review R19); each
* unit its own instance, so each draws its own mismatch.
xc1a cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1b cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1c cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1d cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1e cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1f cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1g cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1h cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1i cap_vdd vss cap_cmim w=26.7u l=26.7u
* M5: L = 5 um. Longer drains less of C1 on a 1 ms fall (ff) but is too slow
* to charge bo on a 1 us fall at ss; 5 um keeps both falls asserting at VDD
* >= 0.27 V at every corner (bench brownout, schematic; extracted, the 1 us
* fall at ss asserts at 0.199 V).
xm5 bo vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=5u
* M6a..M6l: pull-down of bo, gates on vdd, twelve minimum short NMOS in
* series. Short L keeps the high threshold (0.28 V ff .. 0.47 V ss) so the
* stack dies with the rail. On a slow fall C1 can give bo no more than it
* loses while it follows the rail (9.7 pF x 38 mV/ms = 0.37 nA on the 25 ms
* fall, of which M5 gets about 0.2 nA at tt), so bo rises only once the
* stack sinks less than that: twelve in series sink 0.12 nA at VDD 0.25 V,
* tt (bo 0.3 V), a third of four (design notes, "The 25 ms fall"); the
* 1 ms fall at ff asserts at 0.272 V against 0.234 V with four (bench
* brownout, ff, schematic).
* At VDD 0.88 V it sinks 1.6 uA (ss) to 3.5 uA (ff) and pins bo against M5
* (R4).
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
* M10: off NMOS (gate vss) from cap_vdd to bo, a bleed whose leakage rises
* ~40x from tt 27 C to ff 70 C: ~1 nA at ff 70 C holds cap_vdd at 1.03 V
* after 10 ms at 1.32 V and 1 ms at 1.08 V (bench droop, ff; 1.14 V at sf,
* 0 C, where it barely leaks), ~25 pA at tt, <1 pA at
* ss 0 C (floor untouched). Its source is bo, not vss: once bo is asserted
* (bo ~ cap_vdd) its Vds collapses and it stops draining C1. The price: C1
* loses 122 mV in that 1 ms at 1.08 V, ff (plan: 50 mV), and at 70 C it
* cannot stay above a 25 ms fall (design notes, "The 25 ms fall").
xm10 cap_vdd vss bo vss sg13_lv_nmos w=1u l=0.13u
.ends por_bod
