v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=pre}
C {opin.sym} -300 80 0 0 {name=p9 lab=pref}
C {opin.sym} -300 120 0 0 {name=p3 lab=vg_fb}
C {opin.sym} -300 160 0 0 {name=p4 lab=vin_ref}
C {ipin.sym} -300 200 0 0 {name=p5 lab=ib_pre}
C {ipin.sym} -300 240 0 0 {name=p6 lab=ib_fb}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.2u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {40 units of 10u/0.2u at 16 ua, near weak inversion, short l raises v_in} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNCAS l=0.4u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=fold}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=drain1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {40 units of 5u/0.4u, m1 alone has gm/gds near 15 and would shunt the fold} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MFOLD l=2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=fold}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {40 units of 8u/2u at 18 ua, strong inversion keeps its gm and noise low} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCAS l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=pre}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vcg}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=fold}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {40 units of 8u/0.5u at 2 ua, wide and short for gm against the fold node load} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSCAS l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=pre}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbnc}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=sink}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {40 units of 5u/0.5u, gate driven by mboost because the stack has only v_in} 1640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSINK l=2u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=sink}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {40 units of 10u/2u at 2 ua, 80 ua slews cpz} 2040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=in}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=pre}
T {cf 0.6 pf, the mim unit shared with cpz} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MFB l=20u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=pre}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=vg_fb}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=in}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vss}
T {0.75u/20u in moderate inversion carries a 63 fc train at 400 khz, 15 um2 of gate for matching to mpz} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M1R l=0.2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=drain1_ref}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=vin_ref}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=vss}
T {one input unit} 840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNCASR l=0.4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l35 lab=fold_ref}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=vcn}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=drain1_ref}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=vss}
T {one input cascode unit} 1240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MFOLDR l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=fold_ref}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=vdd}
T {one fold unit} 1640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MCASR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l43 lab=vin_ref}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=vcg}
C {lab_pin.sym} 2020 330 0 1 {name=l45 lab=fold_ref}
C {lab_pin.sym} 2020 300 0 1 {name=l46 lab=vdd}
T {one cascode unit} 2040 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSCASR l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=vin_ref}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=vbnc}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=sink_ref}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vss}
T {one sink cascode unit} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MSINKR l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l51 lab=sink_ref}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=vss}
T {one sink unit} 440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CREF model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l55 lab=vin_ref}
C {lab_pin.sym} 800 630 0 1 {name=l56 lab=vss}
T {2 pf keeps the replica loop stable and soaks up the vg_fb release} 840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MFD l=20u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l57 lab=vg_fb}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=vg_fb}
C {lab_pin.sym} 1220 630 0 1 {name=l59 lab=fb_source}
C {lab_pin.sym} 1220 600 0 1 {name=l60 lab=vss}
T {exact copy of mfb at i_fb, sets vg_fb} 1240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l61 lab=fb_source}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=por_b}
C {lab_pin.sym} 1620 630 0 1 {name=l63 lab=vin_ref}
C {lab_pin.sym} 1620 600 0 1 {name=l64 lab=vss}
T {open during reset so vg_fb does not drag vin_ref up} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPFB l=4u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=fb_gate}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=vg_fb}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=vdd}
T {three fingers of the mpfd unit, i_fb about 45 na} 2040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPFD l=4u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=fb_gate}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=fb_gate}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vdd}
T {150 na diode, ten 0.5u fingers so that the ratio to mpfb holds over corners} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNFB l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l73 lab=fb_gate}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=ib_fb}
C {lab_pin.sym} 420 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l76 lab=vss}
T {one finger of the mnfd unit, 1/10 of mnfd} 440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNFD l=4u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l77 lab=ib_fb}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=ib_fb}
C {lab_pin.sym} 820 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=vss}
T {takes ib_fb of 1.5 ua, ten 0.5u fingers so that the ratio to mnfb holds over corners} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MBN l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l81 lab=ib_pre}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=ib_pre}
C {lab_pin.sym} 1220 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l84 lab=vss}
T {two sink units, ib_pre is 4 ua} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RBN w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 1 {name=l85 lab=ib_pre}
C {lab_pin.sym} 1600 930 0 1 {name=l86 lab=vbn}
T {200 kohm, sink gate filter} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CBN model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 2000 930 0 1 {name=l88 lab=vss}
T {3.8 pf, with the sink gates the corner is near 80 khz} 2040 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=ib_pre}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=por}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vss}
T {shorts rbn during reset for a fast start} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MBP l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l93 lab=vbp_diode}
C {lab_pin.sym} 380 1200 0 0 {name=l94 lab=ib_pre}
C {lab_pin.sym} 420 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l96 lab=vss}
T {two sink units} 440 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l98 lab=vbp_diode}
C {lab_pin.sym} 820 1230 0 1 {name=l99 lab=vbp_diode}
C {lab_pin.sym} 820 1200 0 1 {name=l100 lab=vdd}
T {quarter fold unit at 4 ua, sets 18 ua per fold unit} 840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RBP w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l101 lab=vbp_diode}
C {lab_pin.sym} 1200 1230 0 1 {name=l102 lab=vbp}
T {200 kohm, the mirror ratio is 180 so the diode noise is filtered} 1240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l103 lab=vbp_diode}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=por}
C {lab_pin.sym} 1620 1230 0 1 {name=l105 lab=vbp}
C {lab_pin.sym} 1620 1200 0 1 {name=l106 lab=vss}
T {shorts rbp during reset} 1640 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CBP1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 2000 1230 0 1 {name=l108 lab=vss}
T {fold gate filter, tied to vss so that the diode charges it quickly at start-up} 2040 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CBP2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l109 lab=vbp}
C {lab_pin.sym} 0 1530 0 1 {name=l110 lab=vss}
T {fold gate filter, second half} 40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MBC l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l111 lab=vcg_diode}
C {lab_pin.sym} 380 1500 0 0 {name=l112 lab=ib_pre}
C {lab_pin.sym} 420 1530 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l114 lab=vss}
T {one sink unit, 2 ua} 440 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l115 lab=vcg_diode}
C {lab_pin.sym} 780 1500 0 0 {name=l116 lab=vcg_diode}
C {lab_pin.sym} 820 1530 0 1 {name=l117 lab=cas_source}
C {lab_pin.sym} 820 1500 0 1 {name=l118 lab=vdd}
T {one cascode unit, same density as mcas} 840 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RCG w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l119 lab=vcg_diode}
C {lab_pin.sym} 1200 1530 0 1 {name=l120 lab=vcg}
T {the fold node is not a low impedance, so cascode gate noise counts} 1240 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=CCG model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l121 lab=vcg}
C {lab_pin.sym} 1600 1530 0 1 {name=l122 lab=vdd}
T {cascode gate filter} 1640 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MSPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l123 lab=vcg_diode}
C {lab_pin.sym} 1980 1500 0 0 {name=l124 lab=por}
C {lab_pin.sym} 2020 1530 0 1 {name=l125 lab=vcg}
C {lab_pin.sym} 2020 1500 0 1 {name=l126 lab=vss}
T {shorts rcg during reset} 2040 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RCAS w=0.5u l=384u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 0 1830 0 1 {name=l128 lab=cas_source}
T {200 kohm at 2 ua puts 0.4 v across mfold} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MBOOST l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l129 lab=vbnc}
C {lab_pin.sym} 380 1800 0 0 {name=l130 lab=sink}
C {lab_pin.sym} 420 1830 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l132 lab=vss}
T {two sink units at 2 ua, so the sink drain sits 25 mv below the sink vgs} 440 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPBOOST l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l134 lab=vbp_diode}
C {lab_pin.sym} 820 1830 0 1 {name=l135 lab=vbnc}
C {lab_pin.sym} 820 1800 0 1 {name=l136 lab=vdd}
T {half of mpd, 2 ua booster load} 840 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPBN l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l138 lab=vbp_diode}
C {lab_pin.sym} 1220 1830 0 1 {name=l139 lab=vcn_diode}
C {lab_pin.sym} 1220 1800 0 1 {name=l140 lab=vdd}
T {half of mpd, 2 ua into the input cascode bias} 1240 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNCD l=0.4u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l141 lab=vcn_diode}
C {lab_pin.sym} 1580 1800 0 0 {name=l142 lab=vcn_diode}
C {lab_pin.sym} 1620 1830 0 1 {name=l143 lab=drain1_source}
C {lab_pin.sym} 1620 1800 0 1 {name=l144 lab=vss}
T {input cascode unit scaled to 2 ua} 1640 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=RCN w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l145 lab=drain1_source}
C {lab_pin.sym} 2000 1830 0 1 {name=l146 lab=vss}
T {125 kohm at 2 ua, with the body effect of mncd the m1 drain sits near 0.35 v} 2040 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RCNF w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l147 lab=vcn_diode}
C {lab_pin.sym} 0 2130 0 1 {name=l148 lab=vcn}
T {200 kohm, m1 has a low ro, so cascode gate noise reaches the input} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CCN model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 1 {name=l149 lab=vcn}
C {lab_pin.sym} 400 2130 0 1 {name=l150 lab=vss}
T {3.8 pf, filter corner near 200 khz} 440 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2100 0 0 {name=CPOR model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 800 2130 0 1 {name=l152 lab=por_rc}
T {3.8 pf, with rpor about 2.3 us} 840 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=RPOR w=0.5u l=1200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2070 0 1 {name=l153 lab=por_rc}
C {lab_pin.sym} 1200 2130 0 1 {name=l154 lab=vss}
T {624 kohm, release about 2 us after the ramp} 1240 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MPI l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1580 2100 0 0 {name=l156 lab=por_rc}
C {lab_pin.sym} 1620 2130 0 1 {name=l157 lab=por_b}
C {lab_pin.sym} 1620 2100 0 1 {name=l158 lab=vdd}
T {weak side, late release} 1640 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MNI l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l159 lab=por_b}
C {lab_pin.sym} 1980 2100 0 0 {name=l160 lab=por_rc}
C {lab_pin.sym} 2020 2130 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=l162 lab=vss}
T {strong side, low threshold} 2040 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MCL l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l_MCL_d lab=vss}
C {lab_pin.sym} 2380 2100 0 0 {name=l_MCL_g lab=vss}
C {lab_pin.sym} 2420 2130 0 1 {name=l_MCL_s lab=por_rc}
C {lab_pin.sym} 2420 2100 0 1 {name=l_MCL_b lab=vss}
T {10 um clamp: a falling supply drives por_rc below vss, and this diode then empties cpor, so that a return after a short power-down still gives nearly a full pulse} 2440 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l164 lab=por_b}
C {lab_pin.sym} 20 2430 0 1 {name=l165 lab=vg_fb}
C {lab_pin.sym} 20 2400 0 1 {name=l166 lab=vdd}
T {pulls vg_fb to vdd during reset} 40 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l168 lab=por_b}
C {lab_pin.sym} 420 2430 0 1 {name=l169 lab=por}
C {lab_pin.sym} 420 2400 0 1 {name=l170 lab=vdd}
T {active-high reset for the filter switches} 440 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l171 lab=por}
C {lab_pin.sym} 780 2400 0 0 {name=l172 lab=por_b}
C {lab_pin.sym} 820 2430 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l174 lab=vss}
T {active-high reset for the filter switches} 840 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l175 lab=pre}
C {lab_pin.sym} 1180 2400 0 0 {name=l176 lab=por}
C {lab_pin.sym} 1220 2430 0 1 {name=l177 lab=in}
C {lab_pin.sym} 1220 2400 0 1 {name=l178 lab=vss}
T {shorts cf and charges the input during reset, because the long mf alone takes about 17 us to start up} 1240 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MSF l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=lmsfd lab=pref}
C {lab_pin.sym} 1580 2400 0 0 {name=lmsfg lab=pre}
C {lab_pin.sym} 1620 2430 0 1 {name=lmsfs lab=follow_drain}
C {lab_pin.sym} 1620 2400 0 1 {name=lmsfb lab=pref}
T {follower, own well on pref so there is no body effect, wide for a low vsg at ss_cold} 1640 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MSD l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=lmsdd lab=follow_drain}
C {lab_pin.sym} 1980 2400 0 0 {name=lmsdg lab=follow_drain}
C {lab_pin.sym} 2020 2430 0 1 {name=lmsds lab=vss}
C {lab_pin.sym} 2020 2400 0 1 {name=lmsdb lab=vss}
T {follower drain diode, its voltage swings the pull-up gate} 2040 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MST l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=lmstd lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=lmstg lab=follow_gate}
C {lab_pin.sym} 20 2730 0 1 {name=lmsts lab=pref}
C {lab_pin.sym} 20 2700 0 1 {name=lmstb lab=vdd}
T {pull-up, eight units of mstd at 32 ua, 1u long to keep its output resistance off the follower's gain} 40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=CQ model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 1 {name=lcqa lab=follow_drain}
C {lab_pin.sym} 400 2730 0 1 {name=lcqb lab=follow_gate}
T {2 pf couples the drain diode to the pull-up gate, so the pull-up sources more than its bias while pref catches up with pre} 440 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=RQ w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2670 0 1 {name=lrqa lab=follow_bias}
C {lab_pin.sym} 800 2730 0 1 {name=lrqb lab=follow_gate}
T {200 kohm with cq holds the pull-up bias and filters the diode noise above 400 khz} 840 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MSTD l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=lmstdd lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=lmstdg lab=follow_bias}
C {lab_pin.sym} 1220 2730 0 1 {name=lmstds lab=follow_bias}
C {lab_pin.sym} 1220 2700 0 1 {name=lmstdb lab=vdd}
T {pull-up bias diode, one unit} 1240 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MSTN l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=lmstnd lab=follow_bias}
C {lab_pin.sym} 1580 2700 0 0 {name=lmstng lab=ib_pre}
C {lab_pin.sym} 1620 2730 0 1 {name=lmstns lab=vss}
C {lab_pin.sym} 1620 2700 0 1 {name=lmstnb lab=vss}
T {two sink units, 4 ua into the pull-up bias diode} 1640 2620 0 0 0.2 0.2 {}
