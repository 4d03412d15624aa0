* por_bod_hv brown-out detector on vdd2
.subckt por_bod_hv vdd2 vss cap_vdd bo

* M4 rail diode, 0.3/10 um
* M4 and M5 sit in one n-well on cap_vdd, so that C1 cannot empty into a
* falling rail through a source-well diode.
xm4 vdd2 cap_vdd cap_vdd cap_vdd sg13_hv_pmos w=0.3u l=10u

* C1 storage, nine 26.7 um units
* Each unit is its own instance because the generator clamps at 30 um and
* MIM.g allows 5,625 um2 a device.
xc1a cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1b cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1c cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1d cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1e cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1f cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1g cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1h cap_vdd vss cap_cmim w=26.7u l=26.7u
xc1i cap_vdd vss cap_cmim w=26.7u l=26.7u

* M5 sense, 0.3/5 um
xm5 bo vdd2 cap_vdd cap_vdd sg13_hv_pmos w=0.3u l=5u

* M6a, M6b pull-down pair
* The pair holds bo low against M5 down to a vdd2 of about 0.9 V with C1 at
* 2.7 V, so a droop to 0.73 of the rail cannot raise bo, and bo clears before
* the lowest code releases on a recovery.
xm6a bo vdd2 s1 vss sg13_hv_nmos w=0.3u l=0.6u
xm6b s1 vdd2 vss vss sg13_hv_nmos w=0.3u l=0.6u

* Wire loads, estimates until the block is drawn
cw_cvdd cap_vdd vss 4f     $ M4 and M5 n-well, about 20 um2, and 20 um to C1
cw_bo bo vss 2f            $ bo to M6a and the port, 20 um
cw_s1 s1 vss 0.2f          $ M6a to M6b, 2 um
.ends por_bod_hv
