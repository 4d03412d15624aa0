* por_bod: capacitor-stored brown-out detector of perrail_reset.
* C1 stores the rail through diode-connected M4 (cap_vdd ~ VDD - |Vtp|,
* creeping up in subthreshold). Sense PMOS M5 (gate vdd, source cap_vdd)
* raises bo once VDD falls about |Vtp5| below cap_vdd and the pull-down stack
* M6a..M6d (gate vdd) has gone weak with the rail. bo drives M7/M8 (latch,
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
* >= 0.22 V at every corner.
xm5 bo vdd cap_vdd cap_vdd sg13_lv_pmos w=0.15u l=5u
* M6a..M6d: pull-down of bo, gates on vdd, four minimum short NMOS in series.
* Short L keeps the high threshold (0.28 V ff .. 0.47 V ss) so the stack dies
* with the rail; the series stack cuts its subthreshold current ~4x so M5 wins
* at a higher VDD on a slow fall (ff, 1 ms: 0.23 V against 0.16 V with one).
* At VDD >= 0.88 V it is in strong inversion and pins bo against M5 (R4).
xm6a bo vdd s1 vss sg13_lv_nmos w=0.15u l=0.13u
xm6b s1 vdd s2 vss sg13_lv_nmos w=0.15u l=0.13u
xm6c s2 vdd s3 vss sg13_lv_nmos w=0.15u l=0.13u
xm6d s3 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u
* M10: off NMOS (gate vss) from cap_vdd to bo, a bleed whose leakage rises
* ~40x from tt 27 C to ff 70 C: ~1 nA at ff 70 C holds cap_vdd at 1.03 V
* after 10 ms at 1.32 V and 1 ms at 1.08 V (bench droop, ff; 1.14 V at sf,
* 0 C, where it barely leaks), ~25 pA at tt, <1 pA at
* ss 0 C (floor untouched). Its source is bo, not vss: once bo is asserted
* (bo ~ cap_vdd) its Vds collapses and it stops draining C1.
xm10 cap_vdd vss bo vss sg13_lv_nmos w=1u l=0.13u
.ends por_bod
