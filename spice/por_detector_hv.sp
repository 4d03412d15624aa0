* por_detector_hv ratio-set detector on vdd2
.subckt por_detector_hv vdd2 vss det_en sel1 sel0 det_out

* MR degeneration, 14 units
* MR, M1 and MP each see the same drop in their sources (units scaled
* inversely to current), about 0.16 V at code 0 0 and 0.31 V at code 1 1,
* which divides the mirror's Vt mismatch by about 1 + gm Rs.
xrdr1 vdd2 dr1 vss rhigh w=0.5u l=5u b=0
xrdr2 dr1 dr2 vss rhigh w=0.5u l=5u b=0
xrdr3 dr2 dr3 vss rhigh w=0.5u l=5u b=0
xrdr4 dr3 dr4 vss rhigh w=0.5u l=5u b=0
xrdr5 dr4 dr5 vss rhigh w=0.5u l=5u b=0
xrdr6 dr5 dr6 vss rhigh w=0.5u l=5u b=0
xrdr7 dr6 dr7 vss rhigh w=0.5u l=5u b=0
xrdr8 dr7 dr8 vss rhigh w=0.5u l=5u b=0
xrdr9 dr8 dr9 vss rhigh w=0.5u l=5u b=0
xrdr10 dr9 dr10 vss rhigh w=0.5u l=5u b=0
xrdr11 dr10 dr11 vss rhigh w=0.5u l=5u b=0
xrdr12 dr11 dr12 vss rhigh w=0.5u l=5u b=0
xrdr13 dr12 dr13 vss rhigh w=0.5u l=5u b=0
xrdr14 dr13 sr vss rhigh w=0.5u l=5u b=0

* MR replica diode, 8 fingers of 10/2 um, n-well on its source
* Weak inversion, so Vsg falls about 1.2 mV/K against the ratio term.
* 2 um rather than 1 um raises the zero-drift point by about 40 mV (two
* diodes); 4 um gave nothing more.
xmr1 g g sr sr sg13_hv_pmos w=10u l=2u ng=1
xmr2 g g sr sr sg13_hv_pmos w=10u l=2u ng=1
xmr3 g g sr sr sg13_hv_pmos w=10u l=2u ng=1
xmr4 g g sr sr sg13_hv_pmos w=10u l=2u ng=1
xmr5 g g sr sr sg13_hv_pmos w=10u l=2u ng=1
xmr6 g g sr sr sg13_hv_pmos w=10u l=2u ng=1
xmr7 g g sr sr sg13_hv_pmos w=10u l=2u ng=1
xmr8 g g sr sr sg13_hv_pmos w=10u l=2u ng=1

* RR, 38 units from g to rb
xrrr1 g rr1 vss rhigh w=0.5u l=5u b=0
xrrr2 rr1 rr2 vss rhigh w=0.5u l=5u b=0
xrrr3 rr2 rr3 vss rhigh w=0.5u l=5u b=0
xrrr4 rr3 rr4 vss rhigh w=0.5u l=5u b=0
xrrr5 rr4 rr5 vss rhigh w=0.5u l=5u b=0
xrrr6 rr5 rr6 vss rhigh w=0.5u l=5u b=0
xrrr7 rr6 rr7 vss rhigh w=0.5u l=5u b=0
xrrr8 rr7 rr8 vss rhigh w=0.5u l=5u b=0
xrrr9 rr8 rr9 vss rhigh w=0.5u l=5u b=0
xrrr10 rr9 rr10 vss rhigh w=0.5u l=5u b=0
xrrr11 rr10 rr11 vss rhigh w=0.5u l=5u b=0
xrrr12 rr11 rr12 vss rhigh w=0.5u l=5u b=0
xrrr13 rr12 rr13 vss rhigh w=0.5u l=5u b=0
xrrr14 rr13 rr14 vss rhigh w=0.5u l=5u b=0
xrrr15 rr14 rr15 vss rhigh w=0.5u l=5u b=0
xrrr16 rr15 rr16 vss rhigh w=0.5u l=5u b=0
xrrr17 rr16 rr17 vss rhigh w=0.5u l=5u b=0
xrrr18 rr17 rr18 vss rhigh w=0.5u l=5u b=0
xrrr19 rr18 rr19 vss rhigh w=0.5u l=5u b=0
xrrr20 rr19 rr20 vss rhigh w=0.5u l=5u b=0
xrrr21 rr20 rr21 vss rhigh w=0.5u l=5u b=0
xrrr22 rr21 rr22 vss rhigh w=0.5u l=5u b=0
xrrr23 rr22 rr23 vss rhigh w=0.5u l=5u b=0
xrrr24 rr23 rr24 vss rhigh w=0.5u l=5u b=0
xrrr25 rr24 rr25 vss rhigh w=0.5u l=5u b=0
xrrr26 rr25 rr26 vss rhigh w=0.5u l=5u b=0
xrrr27 rr26 rr27 vss rhigh w=0.5u l=5u b=0
xrrr28 rr27 rr28 vss rhigh w=0.5u l=5u b=0
xrrr29 rr28 rr29 vss rhigh w=0.5u l=5u b=0
xrrr30 rr29 rr30 vss rhigh w=0.5u l=5u b=0
xrrr31 rr30 rr31 vss rhigh w=0.5u l=5u b=0
xrrr32 rr31 rr32 vss rhigh w=0.5u l=5u b=0
xrrr33 rr32 rr33 vss rhigh w=0.5u l=5u b=0
xrrr34 rr33 rr34 vss rhigh w=0.5u l=5u b=0
xrrr35 rr34 rr35 vss rhigh w=0.5u l=5u b=0
xrrr36 rr35 rr36 vss rhigh w=0.5u l=5u b=0
xrrr37 rr36 rr37 vss rhigh w=0.5u l=5u b=0
xrrr38 rr37 rb vss rhigh w=0.5u l=5u b=0

* MH hysteresis across RR's last unit
xmh rr37 det_out rb vss sg13_hv_nmos w=2u l=0.6u ng=1

* RZ, 10 units of RR kept for code 0 0 alone
xrrz1 rb rz1 vss rhigh w=0.5u l=5u b=0
xrrz2 rz1 rz2 vss rhigh w=0.5u l=5u b=0
xrrz3 rz2 rz3 vss rhigh w=0.5u l=5u b=0
xrrz4 rz3 rz4 vss rhigh w=0.5u l=5u b=0
xrrz5 rz4 rz5 vss rhigh w=0.5u l=5u b=0
xrrz6 rz5 rz6 vss rhigh w=0.5u l=5u b=0
xrrz7 rz6 rz7 vss rhigh w=0.5u l=5u b=0
xrrz8 rz7 rz8 vss rhigh w=0.5u l=5u b=0
xrrz9 rz8 rz9 vss rhigh w=0.5u l=5u b=0
xrrz10 rz9 rep2 vss rhigh w=0.5u l=5u b=0
* Either strap high shorts RZ. The sources sit on rep2, about 0.6 V above
* vss, so the gates on vdd2 have at least 0.9 V of drive at the release.
* Twelve fingers keep each switch under 1 % of one rhigh unit.
xswz1_1 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_2 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_3 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_4 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_5 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_6 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_7 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_8 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_9 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_10 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_11 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz1_12 rb sel1 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_1 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_2 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_3 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_4 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_5 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_6 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_7 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_8 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_9 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_10 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_11 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xswz0_12 rb sel0 rep2 vss sg13_hv_nmos w=10u l=0.6u ng=1

* MRB second replica diode at the foot, n-well on its source
xmrb1 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
xmrb2 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
xmrb3 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
xmrb4 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
xmrb5 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
xmrb6 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
xmrb7 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
xmrb8 det_en det_en rep2 rep2 sg13_hv_pmos w=10u l=2u ng=1
* MRB bypass for code 0 0, source on det_en for the full vdd2 of drive
xbyp1 rep2 z det_en vss sg13_hv_nmos w=10u l=0.6u ng=1
xbyp2 rep2 z det_en vss sg13_hv_nmos w=10u l=0.6u ng=1

* z, NOR of the straps
xnp1 zn sel1 vdd2 vdd2 sg13_hv_pmos w=1u l=0.5u ng=1
xnp0 z sel0 zn vdd2 sg13_hv_pmos w=1u l=0.5u ng=1
xnn1 z sel1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xnn0 z sel0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* M1 mirror, 4 MR fingers (1:2) over 28 units
xrd1_1 vdd2 d1_1 vss rhigh w=0.5u l=5u b=0
xrd1_2 d1_1 d1_2 vss rhigh w=0.5u l=5u b=0
xrd1_3 d1_2 d1_3 vss rhigh w=0.5u l=5u b=0
xrd1_4 d1_3 d1_4 vss rhigh w=0.5u l=5u b=0
xrd1_5 d1_4 d1_5 vss rhigh w=0.5u l=5u b=0
xrd1_6 d1_5 d1_6 vss rhigh w=0.5u l=5u b=0
xrd1_7 d1_6 d1_7 vss rhigh w=0.5u l=5u b=0
xrd1_8 d1_7 d1_8 vss rhigh w=0.5u l=5u b=0
xrd1_9 d1_8 d1_9 vss rhigh w=0.5u l=5u b=0
xrd1_10 d1_9 d1_10 vss rhigh w=0.5u l=5u b=0
xrd1_11 d1_10 d1_11 vss rhigh w=0.5u l=5u b=0
xrd1_12 d1_11 d1_12 vss rhigh w=0.5u l=5u b=0
xrd1_13 d1_12 d1_13 vss rhigh w=0.5u l=5u b=0
xrd1_14 d1_13 d1_14 vss rhigh w=0.5u l=5u b=0
xrd1_15 d1_14 d1_15 vss rhigh w=0.5u l=5u b=0
xrd1_16 d1_15 d1_16 vss rhigh w=0.5u l=5u b=0
xrd1_17 d1_16 d1_17 vss rhigh w=0.5u l=5u b=0
xrd1_18 d1_17 d1_18 vss rhigh w=0.5u l=5u b=0
xrd1_19 d1_18 d1_19 vss rhigh w=0.5u l=5u b=0
xrd1_20 d1_19 d1_20 vss rhigh w=0.5u l=5u b=0
xrd1_21 d1_20 d1_21 vss rhigh w=0.5u l=5u b=0
xrd1_22 d1_21 d1_22 vss rhigh w=0.5u l=5u b=0
xrd1_23 d1_22 d1_23 vss rhigh w=0.5u l=5u b=0
xrd1_24 d1_23 d1_24 vss rhigh w=0.5u l=5u b=0
xrd1_25 d1_24 d1_25 vss rhigh w=0.5u l=5u b=0
xrd1_26 d1_25 d1_26 vss rhigh w=0.5u l=5u b=0
xrd1_27 d1_26 d1_27 vss rhigh w=0.5u l=5u b=0
xrd1_28 d1_27 s1 vss rhigh w=0.5u l=5u b=0
xm1_1 d1 g s1 s1 sg13_hv_pmos w=10u l=2u ng=1
xm1_2 d1 g s1 s1 sg13_hv_pmos w=10u l=2u ng=1
xm1_3 d1 g s1 s1 sg13_hv_pmos w=10u l=2u ng=1
xm1_4 d1 g s1 s1 sg13_hv_pmos w=10u l=2u ng=1

* R2, 13 units from d1, then R2A (10) and R2B (2) to md
* The straps short R2A and R2B from below, where the sources sit at
* Vgs(MD), about 0.4 V.
xrr2_1 d1 r2_1 vss rhigh w=0.5u l=5u b=0
xrr2_2 r2_1 r2_2 vss rhigh w=0.5u l=5u b=0
xrr2_3 r2_2 r2_3 vss rhigh w=0.5u l=5u b=0
xrr2_4 r2_3 r2_4 vss rhigh w=0.5u l=5u b=0
xrr2_5 r2_4 r2_5 vss rhigh w=0.5u l=5u b=0
xrr2_6 r2_5 r2_6 vss rhigh w=0.5u l=5u b=0
xrr2_7 r2_6 r2_7 vss rhigh w=0.5u l=5u b=0
xrr2_8 r2_7 r2_8 vss rhigh w=0.5u l=5u b=0
xrr2_9 r2_8 r2_9 vss rhigh w=0.5u l=5u b=0
xrr2_10 r2_9 r2_10 vss rhigh w=0.5u l=5u b=0
xrr2_11 r2_10 r2_11 vss rhigh w=0.5u l=5u b=0
xrr2_12 r2_11 r2_12 vss rhigh w=0.5u l=5u b=0
xrr2_13 r2_12 ra vss rhigh w=0.5u l=5u b=0
xrr2a_1 ra r2a_1 vss rhigh w=0.5u l=5u b=0
xrr2a_2 r2a_1 r2a_2 vss rhigh w=0.5u l=5u b=0
xrr2a_3 r2a_2 r2a_3 vss rhigh w=0.5u l=5u b=0
xrr2a_4 r2a_3 r2a_4 vss rhigh w=0.5u l=5u b=0
xrr2a_5 r2a_4 r2a_5 vss rhigh w=0.5u l=5u b=0
xrr2a_6 r2a_5 r2a_6 vss rhigh w=0.5u l=5u b=0
xrr2a_7 r2a_6 r2a_7 vss rhigh w=0.5u l=5u b=0
xrr2a_8 r2a_7 r2a_8 vss rhigh w=0.5u l=5u b=0
xrr2a_9 r2a_8 r2a_9 vss rhigh w=0.5u l=5u b=0
xrr2a_10 r2a_9 rb2 vss rhigh w=0.5u l=5u b=0
xsw1_1 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw1_2 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw1_3 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw1_4 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw1_5 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw1_6 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw1_7 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw1_8 ra sel1 rb2 vss sg13_hv_nmos w=10u l=0.6u ng=1
xrr2b_1 rb2 r2b_1 vss rhigh w=0.5u l=5u b=0
xrr2b_2 r2b_1 md vss rhigh w=0.5u l=5u b=0
xsw0_1 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_2 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_3 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_4 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_5 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_6 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_7 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_8 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_9 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1
xsw0_10 rb2 sel0 md vss sg13_hv_nmos w=10u l=0.6u ng=1

* MD diode, 16 times MN's two fingers
* With MP at twice M1's current the density ratio is 32, so dVgs(MN, MD)
* is about 0.125 V. At 1 um the hot, fast off current stays far below
* MD's 3 nA/um at the release. Sixty-four fingers (with MN four) held md
* back on the 10 us ramp, which released code 0 0 120 mV late.
xmd1 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd2 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd3 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd4 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd5 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd6 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd7 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd8 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd9 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd10 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd11 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd12 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd13 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd14 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd15 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd16 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd17 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd18 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd19 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd20 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd21 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd22 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd23 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd24 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd25 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd26 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd27 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd28 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd29 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd30 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd31 md md vss vss sg13_hv_nmos w=10u l=1u ng=1
xmd32 md md vss vss sg13_hv_nmos w=10u l=1u ng=1

* INV1, MN against MP
xmn1 o1 d1 vss vss sg13_hv_nmos w=10u l=1u ng=1
xmn2 o1 d1 vss vss sg13_hv_nmos w=10u l=1u ng=1
* MP, 8 MR fingers over 14 units
xrdp1 vdd2 dp1 vss rhigh w=0.5u l=5u b=0
xrdp2 dp1 dp2 vss rhigh w=0.5u l=5u b=0
xrdp3 dp2 dp3 vss rhigh w=0.5u l=5u b=0
xrdp4 dp3 dp4 vss rhigh w=0.5u l=5u b=0
xrdp5 dp4 dp5 vss rhigh w=0.5u l=5u b=0
xrdp6 dp5 dp6 vss rhigh w=0.5u l=5u b=0
xrdp7 dp6 dp7 vss rhigh w=0.5u l=5u b=0
xrdp8 dp7 dp8 vss rhigh w=0.5u l=5u b=0
xrdp9 dp8 dp9 vss rhigh w=0.5u l=5u b=0
xrdp10 dp9 dp10 vss rhigh w=0.5u l=5u b=0
xrdp11 dp10 dp11 vss rhigh w=0.5u l=5u b=0
xrdp12 dp11 dp12 vss rhigh w=0.5u l=5u b=0
xrdp13 dp12 dp13 vss rhigh w=0.5u l=5u b=0
xrdp14 dp13 sp vss rhigh w=0.5u l=5u b=0
xmp1 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1
xmp2 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1
xmp3 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1
xmp4 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1
xmp5 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1
xmp6 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1
xmp7 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1
xmp8 o1 g sp sp sg13_hv_pmos w=10u l=2u ng=1

* INV2 and the hold pair, a NOR of o1 and det_en
* INV2 trips near vdd2 - |Vtp|, so o1 need fall only a few hundred mV at
* INV1's weak current. Skewed low, it delayed the 10 us ramp by 100 mV.
* HOLDP sits on det_out and is small, because a PMOS drain on det_out
* leaks into it from the n-well at vdd2 = 0.1 V, hot, and HOLDN must win.
xi2p i2s o1 vdd2 vdd2 sg13_hv_pmos w=4u l=0.5u ng=1
xholdp det_out det_en i2s vdd2 sg13_hv_pmos w=2u l=0.5u ng=1
xi2n det_out o1 vss vss sg13_hv_nmos w=0.3u l=1u ng=1
xholdn det_out det_en vss vss sg13_hv_nmos w=20u l=0.6u ng=2

* CF kicks d1 up as det_out rises
xcf det_out d1 cap_cmim w=3u l=3u
* CO holds det_out low at low vdd2
xco det_out vss cap_cmim w=3u l=3u

* wire loads
cw_g g vss 15f            $ M1 over MR, M1, MP gates and RR: 150 um
cw_sr sr vss 32f          $ MR n-well 300 um2, M1: 20 um
cw_s1 s1 vss 17f          $ M1 n-well 150 um2, M1: 20 um
cw_sp sp vss 32f          $ MP n-well 300 um2, M1: 20 um
cw_rep2 rep2 vss 35f      $ MRB n-well 300 um2, M1: 50 um
cw_rb rb vss 3f           $ RR, RZ, MH, switches: 30 um
cw_d1 d1 vss 6f           $ M1, R2, MN, CF: 60 um
cw_ra ra vss 2f           $ R2A switch: 20 um
cw_rb2 rb2 vss 2f         $ R2B switch: 20 um
cw_md md vss 6f           $ R2 to the MD row: 60 um
cw_o1 o1 vss 4f           $ MN, MP, INV2: 40 um
cw_i2s i2s vss 0.5f       $ INV2: 5 um
cw_z z vss 2f             $ NOR to bypass: 20 um
cw_zn zn vss 0.2f         $ NOR: 2 um
* links between resistor units, M1: 2 um each
cw_dr1 dr1 vss 0.2f        $ M1: 2 um
cw_dr2 dr2 vss 0.2f        $ M1: 2 um
cw_dr3 dr3 vss 0.2f        $ M1: 2 um
cw_dr4 dr4 vss 0.2f        $ M1: 2 um
cw_dr5 dr5 vss 0.2f        $ M1: 2 um
cw_dr6 dr6 vss 0.2f        $ M1: 2 um
cw_dr7 dr7 vss 0.2f        $ M1: 2 um
cw_dr8 dr8 vss 0.2f        $ M1: 2 um
cw_dr9 dr9 vss 0.2f        $ M1: 2 um
cw_dr10 dr10 vss 0.2f      $ M1: 2 um
cw_dr11 dr11 vss 0.2f      $ M1: 2 um
cw_dr12 dr12 vss 0.2f      $ M1: 2 um
cw_dr13 dr13 vss 0.2f      $ M1: 2 um
cw_rr1 rr1 vss 0.2f        $ M1: 2 um
cw_rr2 rr2 vss 0.2f        $ M1: 2 um
cw_rr3 rr3 vss 0.2f        $ M1: 2 um
cw_rr4 rr4 vss 0.2f        $ M1: 2 um
cw_rr5 rr5 vss 0.2f        $ M1: 2 um
cw_rr6 rr6 vss 0.2f        $ M1: 2 um
cw_rr7 rr7 vss 0.2f        $ M1: 2 um
cw_rr8 rr8 vss 0.2f        $ M1: 2 um
cw_rr9 rr9 vss 0.2f        $ M1: 2 um
cw_rr10 rr10 vss 0.2f      $ M1: 2 um
cw_rr11 rr11 vss 0.2f      $ M1: 2 um
cw_rr12 rr12 vss 0.2f      $ M1: 2 um
cw_rr13 rr13 vss 0.2f      $ M1: 2 um
cw_rr14 rr14 vss 0.2f      $ M1: 2 um
cw_rr15 rr15 vss 0.2f      $ M1: 2 um
cw_rr16 rr16 vss 0.2f      $ M1: 2 um
cw_rr17 rr17 vss 0.2f      $ M1: 2 um
cw_rr18 rr18 vss 0.2f      $ M1: 2 um
cw_rr19 rr19 vss 0.2f      $ M1: 2 um
cw_rr20 rr20 vss 0.2f      $ M1: 2 um
cw_rr21 rr21 vss 0.2f      $ M1: 2 um
cw_rr22 rr22 vss 0.2f      $ M1: 2 um
cw_rr23 rr23 vss 0.2f      $ M1: 2 um
cw_rr24 rr24 vss 0.2f      $ M1: 2 um
cw_rr25 rr25 vss 0.2f      $ M1: 2 um
cw_rr26 rr26 vss 0.2f      $ M1: 2 um
cw_rr27 rr27 vss 0.2f      $ M1: 2 um
cw_rr28 rr28 vss 0.2f      $ M1: 2 um
cw_rr29 rr29 vss 0.2f      $ M1: 2 um
cw_rr30 rr30 vss 0.2f      $ M1: 2 um
cw_rr31 rr31 vss 0.2f      $ M1: 2 um
cw_rr32 rr32 vss 0.2f      $ M1: 2 um
cw_rr33 rr33 vss 0.2f      $ M1: 2 um
cw_rr34 rr34 vss 0.2f      $ M1: 2 um
cw_rr35 rr35 vss 0.2f      $ M1: 2 um
cw_rr36 rr36 vss 0.2f      $ M1: 2 um
cw_rr37 rr37 vss 0.2f      $ M1: 2 um
cw_rz1 rz1 vss 0.2f        $ M1: 2 um
cw_rz2 rz2 vss 0.2f        $ M1: 2 um
cw_rz3 rz3 vss 0.2f        $ M1: 2 um
cw_rz4 rz4 vss 0.2f        $ M1: 2 um
cw_rz5 rz5 vss 0.2f        $ M1: 2 um
cw_rz6 rz6 vss 0.2f        $ M1: 2 um
cw_rz7 rz7 vss 0.2f        $ M1: 2 um
cw_rz8 rz8 vss 0.2f        $ M1: 2 um
cw_rz9 rz9 vss 0.2f        $ M1: 2 um
cw_d1_1 d1_1 vss 0.2f      $ M1: 2 um
cw_d1_2 d1_2 vss 0.2f      $ M1: 2 um
cw_d1_3 d1_3 vss 0.2f      $ M1: 2 um
cw_d1_4 d1_4 vss 0.2f      $ M1: 2 um
cw_d1_5 d1_5 vss 0.2f      $ M1: 2 um
cw_d1_6 d1_6 vss 0.2f      $ M1: 2 um
cw_d1_7 d1_7 vss 0.2f      $ M1: 2 um
cw_d1_8 d1_8 vss 0.2f      $ M1: 2 um
cw_d1_9 d1_9 vss 0.2f      $ M1: 2 um
cw_d1_10 d1_10 vss 0.2f    $ M1: 2 um
cw_d1_11 d1_11 vss 0.2f    $ M1: 2 um
cw_d1_12 d1_12 vss 0.2f    $ M1: 2 um
cw_d1_13 d1_13 vss 0.2f    $ M1: 2 um
cw_d1_14 d1_14 vss 0.2f    $ M1: 2 um
cw_d1_15 d1_15 vss 0.2f    $ M1: 2 um
cw_d1_16 d1_16 vss 0.2f    $ M1: 2 um
cw_d1_17 d1_17 vss 0.2f    $ M1: 2 um
cw_d1_18 d1_18 vss 0.2f    $ M1: 2 um
cw_d1_19 d1_19 vss 0.2f    $ M1: 2 um
cw_d1_20 d1_20 vss 0.2f    $ M1: 2 um
cw_d1_21 d1_21 vss 0.2f    $ M1: 2 um
cw_d1_22 d1_22 vss 0.2f    $ M1: 2 um
cw_d1_23 d1_23 vss 0.2f    $ M1: 2 um
cw_d1_24 d1_24 vss 0.2f    $ M1: 2 um
cw_d1_25 d1_25 vss 0.2f    $ M1: 2 um
cw_d1_26 d1_26 vss 0.2f    $ M1: 2 um
cw_d1_27 d1_27 vss 0.2f    $ M1: 2 um
cw_r2_1 r2_1 vss 0.2f      $ M1: 2 um
cw_r2_2 r2_2 vss 0.2f      $ M1: 2 um
cw_r2_3 r2_3 vss 0.2f      $ M1: 2 um
cw_r2_4 r2_4 vss 0.2f      $ M1: 2 um
cw_r2_5 r2_5 vss 0.2f      $ M1: 2 um
cw_r2_6 r2_6 vss 0.2f      $ M1: 2 um
cw_r2_7 r2_7 vss 0.2f      $ M1: 2 um
cw_r2_8 r2_8 vss 0.2f      $ M1: 2 um
cw_r2_9 r2_9 vss 0.2f      $ M1: 2 um
cw_r2_10 r2_10 vss 0.2f    $ M1: 2 um
cw_r2_11 r2_11 vss 0.2f    $ M1: 2 um
cw_r2_12 r2_12 vss 0.2f    $ M1: 2 um
cw_r2a_1 r2a_1 vss 0.2f    $ M1: 2 um
cw_r2a_2 r2a_2 vss 0.2f    $ M1: 2 um
cw_r2a_3 r2a_3 vss 0.2f    $ M1: 2 um
cw_r2a_4 r2a_4 vss 0.2f    $ M1: 2 um
cw_r2a_5 r2a_5 vss 0.2f    $ M1: 2 um
cw_r2a_6 r2a_6 vss 0.2f    $ M1: 2 um
cw_r2a_7 r2a_7 vss 0.2f    $ M1: 2 um
cw_r2a_8 r2a_8 vss 0.2f    $ M1: 2 um
cw_r2a_9 r2a_9 vss 0.2f    $ M1: 2 um
cw_r2b_1 r2b_1 vss 0.2f    $ M1: 2 um
cw_dp1 dp1 vss 0.2f        $ M1: 2 um
cw_dp2 dp2 vss 0.2f        $ M1: 2 um
cw_dp3 dp3 vss 0.2f        $ M1: 2 um
cw_dp4 dp4 vss 0.2f        $ M1: 2 um
cw_dp5 dp5 vss 0.2f        $ M1: 2 um
cw_dp6 dp6 vss 0.2f        $ M1: 2 um
cw_dp7 dp7 vss 0.2f        $ M1: 2 um
cw_dp8 dp8 vss 0.2f        $ M1: 2 um
cw_dp9 dp9 vss 0.2f        $ M1: 2 um
cw_dp10 dp10 vss 0.2f      $ M1: 2 um
cw_dp11 dp11 vss 0.2f      $ M1: 2 um
cw_dp12 dp12 vss 0.2f      $ M1: 2 um
cw_dp13 dp13 vss 0.2f      $ M1: 2 um
.ends por_detector_hv
