* por_detector threshold detector
.subckt por_detector vdd vss det_en det_out

* MR replica diode, eight 4/0.7 um fingers
* MR runs in weak inversion, so its Vsg falls with temperature against the
* rising MN-MD term and the drift stays under 0.6 mV/K. The 0.7 um length gives
* a higher |Vt| than a long device and enough area for the M1 ratio.
xmr1 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmr2 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmr3 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmr4 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmr5 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmr6 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmr7 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmr8 rep rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1

* M1 mirror, two MR fingers (1:4), off with det_en high
xm1a d1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xm1b d1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1

* RR, 22 units of 0.5 x 5 um to det_en
* RR and R2 share one unit, so the release rests on their ratio and not on the
* sheet resistance of rhigh.
xrr1 rep rr1 vss rhigh w=0.5u l=5u b=0
xrr2 rr1 rr2 vss rhigh w=0.5u l=5u b=0
xrr3 rr2 rr3 vss rhigh w=0.5u l=5u b=0
xrr4 rr3 rr4 vss rhigh w=0.5u l=5u b=0
xrr5 rr4 rr5 vss rhigh w=0.5u l=5u b=0
xrr6 rr5 rr6 vss rhigh w=0.5u l=5u b=0
xrr7 rr6 rr7 vss rhigh w=0.5u l=5u b=0
xrr8 rr7 rr8 vss rhigh w=0.5u l=5u b=0
xrr9 rr8 rr9 vss rhigh w=0.5u l=5u b=0
xrr10 rr9 rr10 vss rhigh w=0.5u l=5u b=0
xrr11 rr10 rr11 vss rhigh w=0.5u l=5u b=0
xrr12 rr11 rr12 vss rhigh w=0.5u l=5u b=0
xrr13 rr12 rr13 vss rhigh w=0.5u l=5u b=0
xrr14 rr13 rr14 vss rhigh w=0.5u l=5u b=0
xrr15 rr14 rr15 vss rhigh w=0.5u l=5u b=0
xrr16 rr15 rr16 vss rhigh w=0.5u l=5u b=0
xrr17 rr16 rr17 vss rhigh w=0.5u l=5u b=0
xrr18 rr17 rr18 vss rhigh w=0.5u l=5u b=0
xrr19 rr18 rr19 vss rhigh w=0.5u l=5u b=0
xrr20 rr19 rr20 vss rhigh w=0.5u l=5u b=0
xrr21 rr20 rr21 vss rhigh w=0.5u l=5u b=0
xrr22 rr21 det_en vss rhigh w=0.5u l=5u b=0

* MH hysteresis, across RR's last unit
* MH is off until det_out rises. Shorting the unit then raises I1 by 5 % and
* lifts d1, which makes the trip one decisive edge.
xmh rr21 det_out det_en vss sg13_lv_nmos w=1u l=0.13u ng=1

* R2, 28 units from d1 to MD
xr2_1 d1 r2_1 vss rhigh w=0.5u l=5u b=0
xr2_2 r2_1 r2_2 vss rhigh w=0.5u l=5u b=0
xr2_3 r2_2 r2_3 vss rhigh w=0.5u l=5u b=0
xr2_4 r2_3 r2_4 vss rhigh w=0.5u l=5u b=0
xr2_5 r2_4 r2_5 vss rhigh w=0.5u l=5u b=0
xr2_6 r2_5 r2_6 vss rhigh w=0.5u l=5u b=0
xr2_7 r2_6 r2_7 vss rhigh w=0.5u l=5u b=0
xr2_8 r2_7 r2_8 vss rhigh w=0.5u l=5u b=0
xr2_9 r2_8 r2_9 vss rhigh w=0.5u l=5u b=0
xr2_10 r2_9 r2_10 vss rhigh w=0.5u l=5u b=0
xr2_11 r2_10 r2_11 vss rhigh w=0.5u l=5u b=0
xr2_12 r2_11 r2_12 vss rhigh w=0.5u l=5u b=0
xr2_13 r2_12 r2_13 vss rhigh w=0.5u l=5u b=0
xr2_14 r2_13 r2_14 vss rhigh w=0.5u l=5u b=0
xr2_15 r2_14 r2_15 vss rhigh w=0.5u l=5u b=0
xr2_16 r2_15 r2_16 vss rhigh w=0.5u l=5u b=0
xr2_17 r2_16 r2_17 vss rhigh w=0.5u l=5u b=0
xr2_18 r2_17 r2_18 vss rhigh w=0.5u l=5u b=0
xr2_19 r2_18 r2_19 vss rhigh w=0.5u l=5u b=0
xr2_20 r2_19 r2_20 vss rhigh w=0.5u l=5u b=0
xr2_21 r2_20 r2_21 vss rhigh w=0.5u l=5u b=0
xr2_22 r2_21 r2_22 vss rhigh w=0.5u l=5u b=0
xr2_23 r2_22 r2_23 vss rhigh w=0.5u l=5u b=0
xr2_24 r2_23 r2_24 vss rhigh w=0.5u l=5u b=0
xr2_25 r2_24 r2_25 vss rhigh w=0.5u l=5u b=0
xr2_26 r2_25 r2_26 vss rhigh w=0.5u l=5u b=0
xr2_27 r2_26 r2_27 vss rhigh w=0.5u l=5u b=0
xr2_28 r2_27 md vss rhigh w=0.5u l=5u b=0

* MD diode, 64 fingers of MN's size
* INV1 trips where I1 R2 = Vgs(MN) - Vgs(MD), with an area ratio N of 32 (128
* with MP's 4:1 current). MD is 0.13 um long for the least leakage, because at
* 1 um the 25 ms ramp released at 0.40 V.
xmd1 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd2 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd3 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd4 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd5 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd6 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd7 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd8 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd9 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd10 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd11 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd12 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd13 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd14 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd15 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd16 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd17 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd18 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd19 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd20 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd21 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd22 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd23 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd24 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd25 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd26 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd27 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd28 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd29 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd30 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd31 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd32 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd33 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd34 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd35 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd36 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd37 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd38 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd39 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd40 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd41 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd42 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd43 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd44 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd45 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd46 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd47 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd48 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd49 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd50 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd51 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd52 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd53 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd54 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd55 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd56 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd57 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd58 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd59 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd60 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd61 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd62 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd63 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmd64 md md vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* INV1, MN two fingers against MD's offset
xmna o1 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmnb o1 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* MP, eight MR fingers at four times I1
xmp1 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmp2 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmp3 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmp4 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmp5 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmp6 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmp7 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
xmp8 o1 rep vdd vdd sg13_lv_pmos w=4u l=0.7u ng=1
* MK keeper, 0.15/10 um, holds o1 up below MP's threshold
xmk o1 det_out vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* CD drags o1 up on fast ramps at low VDD, 10 fF
xcd vdd o1 cap_cmim w=2.6u l=2.6u

* INV2 and the hold pair, a NOR of o1 and det_en
* With det_en high, HOLDN pulls det_out low and HOLDP opens the pull-up,
* leaving no DC path. det_out must not follow o1 below 0.4 V, where MN can
* out-leak the keeper at fast, hot corners once MP is off, to avoid a false
* release after a brown-out.
* HOLDP is short and twice as wide as INV2's PMOS, so the pull-up is still
* INV2's. INV2's PMOS is 1 um long (2 pA/um off) to avoid out-leaking the NMOS
* at 0.1 V.
xholdp i2s det_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2p det_out o1 i2s vdd sg13_lv_pmos w=0.3u l=1u ng=1
* INV2 NMOS, first-cut size
* HOLDN short for the least off current
xi2n det_out o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xholdn det_out det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CO, 13.5 fF, holds det_out low against n-well coupling below 0.35 V
xco det_out vss cap_cmim w=3u l=3u

* CF kicks d1 up, 13.5 fF
* As det_out rises, CF lifts d1 so that the fall of o1 cannot pull it back
* below the trip. The kick decays in nanoseconds and has no DC effect.
xcf det_out d1 cap_cmim w=3u l=3u
.ends por_detector
