v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=sum}
C {opin.sym} -400 40 0 0 {name=p2 lab=sh}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vin_ref}
C {opin.sym} -400 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib_sh}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {bias} -100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBC l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_sh}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_sh}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bias_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {stacked diode gives the nmos cascode gate} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNB l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=bias_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=bias_n}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {7 ua diode at sink unit density} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNP l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vbp_n}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {14 ua for the fold bias} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNPC l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ib_sh}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vbp_n}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {keeps mnp at the diode drain voltage} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=bias_fold}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {one fold finger, 4u at 14 ua} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPBC l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=bias_fold}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vcg}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {holds mpb at the fold drain voltage} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNC l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=vcg_n}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=bias_n}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {7 ua for the cascode bias} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MNCC l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=vcg}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=ib_sh}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=vcg_n}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {keeps mnc at the diode drain voltage} 2200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MPC l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l33 lab=cas_source}
C {lab_pin.sym} 2540 0 0 0 {name=l34 lab=vcg}
C {lab_pin.sym} 2580 30 0 1 {name=l35 lab=vcg}
C {lab_pin.sym} 2580 0 0 1 {name=l36 lab=vdd}
T {cascode density, 3.5 ua per 2u} 2520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=RCAS w=0.5e-6 l=67.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2880 30 0 1 {name=l38 lab=cas_source}
T {puts the fold node 0.24 v below vdd} 2840 50 0 0 0.2 0.2 {}
T {integrator, sizes in preamp units} -100 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI1 l=0.4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=fold_int}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=sum}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=vss}
T {two preamp input units, 50 ua} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MIF l=1u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 340 430 0 1 {name=l45 lab=fold_int}
C {lab_pin.sym} 340 400 0 1 {name=l46 lab=vdd}
T {seven fold fingers feed m1 and the branch} 280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MIC l=0.3u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l47 lab=fold_int}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vcg}
C {lab_pin.sym} 660 430 0 1 {name=l49 lab=int}
C {lab_pin.sym} 660 400 0 1 {name=l50 lab=vdd}
T {14 cascode units, 49 ua} 600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MIS l=2u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l51 lab=int}
C {lab_pin.sym} 940 400 0 0 {name=l52 lab=bias_n}
C {lab_pin.sym} 980 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l54 lab=vss}
T {14 sink units so int can sink 49 ua} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=RS w=0.5e-6 l=20.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 1 {name=l55 lab=int}
C {lab_pin.sym} 1280 430 0 1 {name=l56 lab=sum}
T {integrator pole, 38 ns with cs} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CS model=cap_cmim w=47.5e-6 l=47.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l57 lab=sum}
C {lab_pin.sym} 1600 430 0 1 {name=l58 lab=int}
T {3.4 pf sets the charge gain} 1560 450 0 0 0.2 0.2 {}
T {reference copy, one preamp unit} -100 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MR1 l=0.4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l59 lab=fold_ref}
C {lab_pin.sym} -20 800 0 0 {name=l60 lab=ref}
C {lab_pin.sym} 20 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l62 lab=vss}
T {one preamp input unit} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MRF l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 300 800 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 340 830 0 1 {name=l65 lab=fold_ref}
C {lab_pin.sym} 340 800 0 1 {name=l66 lab=vdd}
T {one preamp fold unit} 280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MRC l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l67 lab=fold_ref}
C {lab_pin.sym} 620 800 0 0 {name=l68 lab=vcg}
C {lab_pin.sym} 660 830 0 1 {name=l69 lab=ref}
C {lab_pin.sym} 660 800 0 1 {name=l70 lab=vdd}
T {one preamp cascode unit} 600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MRS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l71 lab=ref}
C {lab_pin.sym} 940 800 0 0 {name=l72 lab=bias_n}
C {lab_pin.sym} 980 830 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l74 lab=vss}
T {one preamp sink unit} 920 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=CREF model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l75 lab=ref}
C {lab_pin.sym} 1280 830 0 1 {name=l76 lab=vss}
T {dominant pole of the copy loop} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=R1REF w=0.5e-6 l=80.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 1 {name=l77 lab=ref}
C {lab_pin.sym} 1600 830 0 1 {name=l78 lab=vp}
T {copy of r1} 1560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 800 0 0 {name=R2REF w=0.5e-6 l=716e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 770 0 1 {name=l79 lab=vp}
C {lab_pin.sym} 1920 830 0 1 {name=l80 lab=vmid}
T {copy of r2, sets the g:1 ratio} 1880 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 800 0 0 {name=CVP model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 770 0 1 {name=l81 lab=vp}
C {lab_pin.sym} 2240 830 0 1 {name=l82 lab=vss}
T {filters divider noise on vp} 2200 850 0 0 0.2 0.2 {}
T {vmid divider} -100 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RMID1 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 0 1230 0 1 {name=l84 lab=vmid}
T {shorter to offset the level shift load} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RMID2 w=0.5e-6 l=71.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 1 {name=l85 lab=vmid}
C {lab_pin.sym} 320 1230 0 1 {name=l86 lab=vss}
T {40 kohm lower half} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1200 0 0 {name=CMID model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l87 lab=vmid}
C {lab_pin.sym} 640 1230 0 1 {name=l88 lab=vss}
T {decouples vmid} 600 1250 0 0 0.2 0.2 {}
T {mfb network} -100 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R1 w=0.5e-6 l=80.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l89 lab=int}
C {lab_pin.sym} 0 1630 0 1 {name=l90 lab=node_a}
T {45 kohm, light load on int} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1600 0 0 {name=R2 w=0.5e-6 l=716e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1570 0 1 {name=l91 lab=node_a}
C {lab_pin.sym} 320 1630 0 1 {name=l92 lab=sh}
T {405 kohm, gain 9 with r1} 280 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1600 0 0 {name=R3 w=0.5e-6 l=72.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1570 0 1 {name=l93 lab=node_a}
C {lab_pin.sym} 640 1630 0 1 {name=l94 lab=vm}
T {sets q with c1 and c2} 600 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1600 0 0 {name=C1 model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1570 0 1 {name=l95 lab=node_a}
C {lab_pin.sym} 960 1630 0 1 {name=l96 lab=vss}
T {sets q near 0.55} 920 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1600 0 0 {name=C2 model=cap_cmim w=6.9e-6 l=6.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l97 lab=vm}
C {lab_pin.sym} 1280 1630 0 1 {name=l98 lab=sh}
T {small, sets q near 0.55} 1240 1650 0 0 0.2 0.2 {}
T {biquad amplifier} -100 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MBT l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l100 lab=vbp}
C {lab_pin.sym} 20 2030 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 20 2000 0 1 {name=l102 lab=vdd}
T {pair tail, 43 ua} -40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2000 0 0 {name=MBP1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1970 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 300 2000 0 0 {name=l104 lab=vm}
C {lab_pin.sym} 340 2030 0 1 {name=l105 lab=n1}
C {lab_pin.sym} 340 2000 0 1 {name=l106 lab=tail}
T {inverting input, body to tail} 280 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2000 0 0 {name=MBP2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1970 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 620 2000 0 0 {name=l108 lab=vp}
C {lab_pin.sym} 660 2030 0 1 {name=l109 lab=n2}
C {lab_pin.sym} 660 2000 0 1 {name=l110 lab=tail}
T {non-inverting input, body to tail} 600 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MBL1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l111 lab=n1}
C {lab_pin.sym} 940 2000 0 0 {name=l112 lab=n1}
C {lab_pin.sym} 980 2030 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 980 2000 0 1 {name=l114 lab=vss}
T {mirror load} 920 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2000 0 0 {name=MBL2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l115 lab=n2}
C {lab_pin.sym} 1260 2000 0 0 {name=l116 lab=n1}
C {lab_pin.sym} 1300 2030 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1300 2000 0 1 {name=l118 lab=vss}
T {mirror load} 1240 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MBO l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l119 lab=sh}
C {lab_pin.sym} 1580 2000 0 0 {name=l120 lab=n2}
C {lab_pin.sym} 1620 2030 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1620 2000 0 1 {name=l122 lab=vss}
T {four times the load density} 1560 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2000 0 0 {name=MBOL l=1u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1970 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1900 2000 0 0 {name=l124 lab=vbp}
C {lab_pin.sym} 1940 2030 0 1 {name=l125 lab=sh}
C {lab_pin.sym} 1940 2000 0 1 {name=l126 lab=vdd}
T {86 ua output current} 1880 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 2000 0 0 {name=RZ w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1970 0 1 {name=l127 lab=n2}
C {lab_pin.sym} 2240 2030 0 1 {name=l128 lab=comp}
T {pushes the miller zero out} 2200 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 2000 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 1970 0 1 {name=l129 lab=comp}
C {lab_pin.sym} 2560 2030 0 1 {name=l130 lab=sh}
T {miller compensation} 2520 2050 0 0 0.2 0.2 {}
