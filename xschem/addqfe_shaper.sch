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
C {ipin.sym} -400 280 0 0 {name=p8 lab=tp1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=tp0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib_sh}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {bias} -100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBN l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_sh}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_sh}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, 3.5 ua at 0.5 ua/um} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RBN w=0.5e-6 l=191.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ib_sh}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vbn}
T {bias filter, keeps diode noise out of the sinks} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CBN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=vss}
T {bias filter, corner near 700 khz} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MBP l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=vbp_diode}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vss}
T {copies 3.5 ua to the pmos diode} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPD l=2u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=vbp_diode}
C {lab_pin.sym} 1300 30 0 1 {name=l15 lab=vbp_diode}
C {lab_pin.sym} 1300 0 0 1 {name=l16 lab=vdd}
T {pmos diode, 1 ua/um} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RBP w=0.5e-6 l=191.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=vbp_diode}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=vbp}
T {bias filter} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=CBP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l19 lab=vbp}
C {lab_pin.sym} 1920 30 0 1 {name=l20 lab=vdd}
T {bias filter, returned to vdd} 1880 50 0 0 0.2 0.2 {}
T {vin_ref filter} -100 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RVF w=0.5e-6 l=382.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l21 lab=vin_ref}
C {lab_pin.sym} 0 430 0 1 {name=l22 lab=vin_filt}
T {filters replica noise, carries no dc current} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CVF model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=vin_filt}
C {lab_pin.sym} 320 430 0 1 {name=l24 lab=vss}
T {large for low kt/c, corner near 40 khz} 280 450 0 0 0.2 0.2 {}
T {integrator} -100 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MI1 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=d_int}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=sum}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {inverting input, l=2u for 1/f and matching, 43 ua at v_in} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MI2 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l29 lab=x_int}
C {lab_pin.sym} 300 800 0 0 {name=l30 lab=vin_filt}
C {lab_pin.sym} 340 830 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l32 lab=vss}
T {matched to mi1, gate on filtered vin_ref} 280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MIL1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l34 lab=d_int}
C {lab_pin.sym} 660 830 0 1 {name=l35 lab=d_int}
C {lab_pin.sym} 660 800 0 1 {name=l36 lab=vdd}
T {mirror load, sized for 0.6 v vsg} 600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MIL2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l38 lab=d_int}
C {lab_pin.sym} 980 830 0 1 {name=l39 lab=x_int}
C {lab_pin.sym} 980 800 0 1 {name=l40 lab=vdd}
T {mirror load} 920 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MIO l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l42 lab=x_int}
C {lab_pin.sym} 1300 830 0 1 {name=l43 lab=int}
C {lab_pin.sym} 1300 800 0 1 {name=l44 lab=vdd}
T {output stage at the load density} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MIOS l=2u w=100u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l45 lab=int}
C {lab_pin.sym} 1580 800 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1620 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l48 lab=vss}
T {50 ua nominal, pulls int down through rs and r1} 1560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 800 0 0 {name=RZI w=0.5e-6 l=2.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 770 0 1 {name=l49 lab=x_int}
C {lab_pin.sym} 1920 830 0 1 {name=l50 lab=comp_int}
T {moves the miller zero} 1880 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 800 0 0 {name=CCI model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 770 0 1 {name=l51 lab=comp_int}
C {lab_pin.sym} 2240 830 0 1 {name=l52 lab=int}
T {miller compensation} 2200 850 0 0 0.2 0.2 {}
T {reference copy} -100 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MR1 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=d_ref}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 20 1230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=vss}
T {long for matching, w/l of 2 keeps the quarter current at v_in, gate on the output} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MR2 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l61 lab=x_ref}
C {lab_pin.sym} 300 1200 0 0 {name=l62 lab=sum_filt}
C {lab_pin.sym} 340 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 340 1200 0 1 {name=l64 lab=vss}
T {matched to mr1, gate on the filtered virtual ground so that ref follows int} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MRL1 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l66 lab=d_ref}
C {lab_pin.sym} 660 1230 0 1 {name=l67 lab=d_ref}
C {lab_pin.sym} 660 1200 0 1 {name=l68 lab=vdd}
T {mirror load at the density of mil1, 64 um2 for matching} 600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MRL2 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l70 lab=d_ref}
C {lab_pin.sym} 980 1230 0 1 {name=l71 lab=x_ref}
C {lab_pin.sym} 980 1200 0 1 {name=l72 lab=vdd}
T {mirror load, matched to mrl1} 920 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MRO l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=l74 lab=x_ref}
C {lab_pin.sym} 1300 1230 0 1 {name=l75 lab=ref}
C {lab_pin.sym} 1300 1200 0 1 {name=l76 lab=vdd}
T {quarter of mio} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MROS l=2u w=25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l77 lab=ref}
C {lab_pin.sym} 1580 1200 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1620 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l80 lab=vss}
T {quarter of mios} 1560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1200 0 0 {name=RZR w=0.5e-6 l=19.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1170 0 1 {name=l81 lab=x_ref}
C {lab_pin.sym} 1920 1230 0 1 {name=l82 lab=comp_ref}
T {moves the miller zero} 1880 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1200 0 0 {name=CCR model=cap_cmim w=73.02e-6 l=73.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1170 0 1 {name=l83 lab=comp_ref}
C {lab_pin.sym} 2240 1230 0 1 {name=l84 lab=ref}
T {8 pf, slow on purpose because the copy carries only dc and its long devices add poles} 2200 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 1200 0 0 {name=RSF w=0.5e-6 l=382.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 1170 0 1 {name=l161 lab=sum}
C {lab_pin.sym} 2560 1230 0 1 {name=l162 lab=sum_filt}
T {200 kohm, keeps the gate of mr2 off the virtual ground, carries no dc current} 2520 1250 0 0 0.2 0.2 {}
T {level shift to vmid} -100 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R1REF w=0.5e-6 l=484.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l85 lab=ref}
C {lab_pin.sym} 0 1630 0 1 {name=l86 lab=vp}
T {one part, r2ref over r2/r1 of the biquad with the end resistance of its short r1} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1600 0 0 {name=R2REF w=0.5e-6 l=2231.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1570 0 1 {name=l87 lab=vp}
C {lab_pin.sym} 320 1630 0 1 {name=l88 lab=vmid}
T {4.67 parts, sets the g:1 ratio} 280 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1600 0 0 {name=CVP model=cap_cmim w=136.63e-6 l=136.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l89 lab=vp}
C {lab_pin.sym} 640 1630 0 1 {name=l90 lab=vss}
T {large for low kt/c noise on vp} 600 1650 0 0 0.2 0.2 {}
T {vmid divider and follower} -100 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RDIV1 w=0.5e-6 l=149.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 0 2030 0 1 {name=l92 lab=mid_div}
T {7.7 ua divider} -40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2000 0 0 {name=RDIV2 w=0.5e-6 l=149.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1970 0 1 {name=l93 lab=mid_div}
C {lab_pin.sym} 320 2030 0 1 {name=l94 lab=vss}
T {lower half} 280 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2000 0 0 {name=CDIV model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1970 0 1 {name=l95 lab=mid_div}
C {lab_pin.sym} 640 2030 0 1 {name=l96 lab=vss}
T {filters divider noise} 600 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MMT l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l97 lab=mid_tail}
C {lab_pin.sym} 940 2000 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 980 2030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 980 2000 0 1 {name=l100 lab=vss}
T {follower tail} 920 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2000 0 0 {name=MM1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l101 lab=mid_x}
C {lab_pin.sym} 1260 2000 0 0 {name=l102 lab=mid_div}
C {lab_pin.sym} 1300 2030 0 1 {name=l103 lab=mid_tail}
C {lab_pin.sym} 1300 2000 0 1 {name=l104 lab=vss}
T {follower pair} 1240 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MM2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l105 lab=vmid}
C {lab_pin.sym} 1580 2000 0 0 {name=l106 lab=vmid}
C {lab_pin.sym} 1620 2030 0 1 {name=l107 lab=mid_tail}
C {lab_pin.sym} 1620 2000 0 1 {name=l108 lab=vss}
T {output side, gate on vmid} 1560 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2000 0 0 {name=MML1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1970 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1900 2000 0 0 {name=l110 lab=mid_x}
C {lab_pin.sym} 1940 2030 0 1 {name=l111 lab=mid_x}
C {lab_pin.sym} 1940 2000 0 1 {name=l112 lab=vdd}
T {mirror load} 1880 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2000 0 0 {name=MML2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1970 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2220 2000 0 0 {name=l114 lab=mid_x}
C {lab_pin.sym} 2260 2030 0 1 {name=l115 lab=vmid}
C {lab_pin.sym} 2260 2000 0 1 {name=l116 lab=vdd}
T {mirror load} 2200 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 2000 0 0 {name=CMID model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 1970 0 1 {name=l117 lab=vmid}
C {lab_pin.sym} 2560 2030 0 1 {name=l118 lab=vss}
T {dominant pole, holds vmid at high frequency} 2520 2050 0 0 0.2 0.2 {}
T {mfb network} -100 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R1 w=0.5e-6 l=15.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l119 lab=int}
C {lab_pin.sym} 0 2430 0 1 {name=l120 lab=node_a}
T {8 kohm, low for noise, int drives it} -40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2400 0 0 {name=R2 w=0.5e-6 l=71.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2370 0 1 {name=l121 lab=node_a}
C {lab_pin.sym} 320 2430 0 1 {name=l122 lab=sh}
T {gain 4.67 with r1} 280 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2400 0 0 {name=R3 w=0.5e-6 l=11.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2370 0 1 {name=l123 lab=node_a}
C {lab_pin.sym} 640 2430 0 1 {name=l124 lab=vm}
T {low value keeps its noise down} 600 2450 0 0 0.2 0.2 {}
T {biquad amplifier} -100 2680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MBT l=2u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 20 2830 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 20 2800 0 1 {name=l132 lab=vdd}
T {60 ua tail} -40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2800 0 0 {name=MBP1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2770 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 300 2800 0 0 {name=l134 lab=vm}
C {lab_pin.sym} 340 2830 0 1 {name=l135 lab=n1}
C {lab_pin.sym} 340 2800 0 1 {name=l136 lab=tail}
T {inverting input, body to tail} 280 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2800 0 0 {name=MBP2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2770 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 620 2800 0 0 {name=l138 lab=vp}
C {lab_pin.sym} 660 2830 0 1 {name=l139 lab=n2}
C {lab_pin.sym} 660 2800 0 1 {name=l140 lab=tail}
T {non-inverting input, body to tail} 600 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2800 0 0 {name=MBL1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 1 {name=l141 lab=n1}
C {lab_pin.sym} 940 2800 0 0 {name=l142 lab=n1}
C {lab_pin.sym} 980 2830 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 980 2800 0 1 {name=l144 lab=vss}
T {mirror load, 32 um2 for matching, w/l of 8 keeps n1 low for the pair} 920 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2800 0 0 {name=MBL2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 1260 2800 0 0 {name=l146 lab=n1}
C {lab_pin.sym} 1300 2830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1300 2800 0 1 {name=l148 lab=vss}
T {mirror load, matched to mbl1} 1240 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MBO l=2u w=37.34u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=l149 lab=sh}
C {lab_pin.sym} 1580 2800 0 0 {name=l150 lab=n2}
C {lab_pin.sym} 1620 2830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1620 2800 0 1 {name=l152 lab=vss}
T {output stage at the load density, which is low so that sh reaches 0.15 v for holes at 1.08 v} 1560 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2800 0 0 {name=MBOL l=2u w=70u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1900 2800 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 1940 2830 0 1 {name=l155 lab=sh}
C {lab_pin.sym} 1940 2800 0 1 {name=l156 lab=vdd}
T {70 ua output current} 1880 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 2800 0 0 {name=RZB w=0.5e-6 l=1.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 2770 0 1 {name=l157 lab=n2}
C {lab_pin.sym} 2240 2830 0 1 {name=l158 lab=comp_bq}
T {moves the miller zero} 2200 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 2800 0 0 {name=CCB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 2770 0 1 {name=l159 lab=comp_bq}
C {lab_pin.sym} 2560 2830 0 1 {name=l160 lab=sh}
T {miller compensation} 2520 2850 0 0 0.2 0.2 {}
T {power-on speed-up of the slow reference filters} 0 3150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CPOR model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l_CPOR_p lab=vdd}
C {lab_pin.sym} 0 3330 0 0 {name=l_CPOR_m lab=por_rc}
T {3.8 pf, with rpor about 5 us, releasing after the preamplifier's vin_ref has settled} 40 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3300 0 0 {name=RPOR w=0.5e-6 l=2600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3270 0 0 {name=l_RPOR_p lab=por_rc}
C {lab_pin.sym} 320 3330 0 0 {name=l_RPOR_m lab=vss}
T {1.35 mohm} 360 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3300 0 0 {name=MPI l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3270 0 1 {name=l_MPI_s lab=vdd}
C {lab_pin.sym} 620 3300 0 0 {name=l_MPI_g lab=por_rc}
C {lab_pin.sym} 660 3330 0 1 {name=l_MPI_d lab=por_b}
C {lab_pin.sym} 660 3300 0 1 {name=l_MPI_b lab=vdd}
T {weak side, late release} 680 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3300 0 0 {name=MNI l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3270 0 1 {name=l_MNI_d lab=por_b}
C {lab_pin.sym} 940 3300 0 0 {name=l_MNI_g lab=por_rc}
C {lab_pin.sym} 980 3330 0 1 {name=l_MNI_s lab=vss}
C {lab_pin.sym} 980 3300 0 1 {name=l_MNI_b lab=vss}
T {strong side, low threshold} 1000 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3300 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3270 0 1 {name=l_MPI2_s lab=vdd}
C {lab_pin.sym} 1260 3300 0 0 {name=l_MPI2_g lab=por_b}
C {lab_pin.sym} 1300 3330 0 1 {name=l_MPI2_d lab=por}
C {lab_pin.sym} 1300 3300 0 1 {name=l_MPI2_b lab=vdd}
T {active-high reset} 1320 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l_MNI2_d lab=por}
C {lab_pin.sym} 1580 3300 0 0 {name=l_MNI2_g lab=por_b}
C {lab_pin.sym} 1620 3330 0 1 {name=l_MNI2_s lab=vss}
C {lab_pin.sym} 1620 3300 0 1 {name=l_MNI2_b lab=vss}
T {active-high reset} 1640 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3300 0 0 {name=MCL l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3270 0 1 {name=l_MCL_d lab=vss}
C {lab_pin.sym} 1900 3300 0 0 {name=l_MCL_g lab=vss}
C {lab_pin.sym} 1940 3330 0 1 {name=l_MCL_s lab=por_rc}
C {lab_pin.sym} 1940 3300 0 1 {name=l_MCL_b lab=vss}
T {10 um clamp: a falling supply drives por_rc below vss, and this diode then empties cpor, so that a return after a short power-down still gives nearly a full pulse} 1960 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MSVF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l_MSVF_d lab=vin_ref}
C {lab_pin.sym} -20 3700 0 0 {name=l_MSVF_g lab=por}
C {lab_pin.sym} 20 3730 0 1 {name=l_MSVF_s lab=vin_filt}
C {lab_pin.sym} 20 3700 0 1 {name=l_MSVF_b lab=vss}
T {shorts rvf during reset, vin_filt starts at vin_ref} 40 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3700 0 0 {name=R1F w=0.5e-6 l=24.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3670 0 0 {name=l_R1F_p lab=ref}
C {lab_pin.sym} 320 3730 0 0 {name=l_R1F_m lab=vp_fast}
T {r1ref over 20, a fast copy of the level-shift divider} 360 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3700 0 0 {name=MSV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3670 0 1 {name=l_MSV1_d lab=vp_fast}
C {lab_pin.sym} 620 3700 0 0 {name=l_MSV1_g lab=por}
C {lab_pin.sym} 660 3730 0 1 {name=l_MSV1_s lab=vp}
C {lab_pin.sym} 660 3700 0 1 {name=l_MSV1_b lab=vss}
T {puts the fast divider on cvp during reset, carries no current after} 680 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3700 0 0 {name=R2F w=0.5e-6 l=112.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3670 0 0 {name=l_R2F_p lab=vp_fast}
C {lab_pin.sym} 960 3730 0 0 {name=l_R2F_m lab=vmid}
T {r2ref over 20, length matched to the ratio with end resistance} 1000 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3700 0 0 {name=MSV2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3670 0 1 {name=l_MSV2_s lab=vp_fast}
C {lab_pin.sym} 1260 3700 0 0 {name=l_MSV2_g lab=por_b}
C {lab_pin.sym} 1300 3730 0 1 {name=l_MSV2_d lab=vp}
C {lab_pin.sym} 1300 3700 0 1 {name=l_MSV2_b lab=vdd}
T {pmos half, vp sits mid-rail at ss_cold} 1320 3650 0 0 0.2 0.2 {}
T {integrator feedback, one branch a mode} -100 3980 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4100 0 0 {name=CS model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4070 0 1 {name=l_CS_p lab=sum}
C {lab_pin.sym} 0 4130 0 1 {name=l_CS_m lab=int}
T {common part of cs, every mode} -40 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 4100 0 0 {name=RS25 w=0.5e-6 l=11.01e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 4070 0 1 {name=l_RS25_p lab=int}
C {lab_pin.sym} 320 4130 0 1 {name=l_RS25_m lab=rs25}
T {rs of the 25 ns mode} 280 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 4100 0 0 {name=CS25 model=cap_cmim w=22.22e-6 l=22.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 4070 0 1 {name=l_CS25_p lab=int}
C {lab_pin.sym} 640 4130 0 1 {name=l_CS25_m lab=rs25}
T {adds to cs in the 25 ns mode, sets its gain} 600 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4100 0 0 {name=MS25 l=0.13u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4070 0 1 {name=l_MS25_d lab=rs25}
C {lab_pin.sym} 940 4100 0 0 {name=l_MS25_g lab=m25}
C {lab_pin.sym} 980 4130 0 1 {name=l_MS25_s lab=sum}
C {lab_pin.sym} 980 4100 0 1 {name=l_MS25_b lab=vss}
T {on the virtual ground, wide for 1% of its branch at ss_cold} 920 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 4100 0 0 {name=RS50 w=0.5e-6 l=25.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 4070 0 1 {name=l_RS50_p lab=int}
C {lab_pin.sym} 1280 4130 0 1 {name=l_RS50_m lab=rs50}
T {rs of the 50 ns mode} 1240 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 4100 0 0 {name=CS50 model=cap_cmim w=20.84e-6 l=20.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 4070 0 1 {name=l_CS50_p lab=int}
C {lab_pin.sym} 1600 4130 0 1 {name=l_CS50_m lab=rs50}
T {adds to cs in the 50 ns mode, sets its gain} 1560 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4100 0 0 {name=MS50 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 4070 0 1 {name=l_MS50_d lab=rs50}
C {lab_pin.sym} 1900 4100 0 0 {name=l_MS50_g lab=m50}
C {lab_pin.sym} 1940 4130 0 1 {name=l_MS50_s lab=sum}
C {lab_pin.sym} 1940 4100 0 1 {name=l_MS50_b lab=vss}
T {1% of its branch at ss_cold} 1880 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 4100 0 0 {name=RS75 w=0.5e-6 l=37.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 4070 0 1 {name=l_RS75_p lab=int}
C {lab_pin.sym} 2240 4130 0 1 {name=l_RS75_m lab=rs75}
T {rs of the 75 ns mode} 2200 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 4100 0 0 {name=CS75 model=cap_cmim w=22.64e-6 l=22.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 4070 0 1 {name=l_CS75_p lab=int}
C {lab_pin.sym} 2560 4130 0 1 {name=l_CS75_m lab=rs75}
T {adds to cs in the 75 ns mode, sets its gain} 2520 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 4100 0 0 {name=MS75 l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 4070 0 1 {name=l_MS75_d lab=rs75}
C {lab_pin.sym} 2860 4100 0 0 {name=l_MS75_g lab=m75}
C {lab_pin.sym} 2900 4130 0 1 {name=l_MS75_s lab=sum}
C {lab_pin.sym} 2900 4100 0 1 {name=l_MS75_b lab=vss}
T {1% of its branch at ss_cold} 2840 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 4100 0 0 {name=RS100 w=0.5e-6 l=48.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 4070 0 1 {name=l_RS100_p lab=int}
C {lab_pin.sym} 3200 4130 0 1 {name=l_RS100_m lab=rs100}
T {rs of the 100 ns mode} 3160 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 4100 0 0 {name=CS100 model=cap_cmim w=23.05e-6 l=23.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 4070 0 1 {name=l_CS100_p lab=int}
C {lab_pin.sym} 3520 4130 0 1 {name=l_CS100_m lab=rs100}
T {adds to cs in the 100 ns mode, sets its gain} 3480 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 4100 0 0 {name=MS100 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 4070 0 1 {name=l_MS100_d lab=rs100}
C {lab_pin.sym} 3820 4100 0 0 {name=l_MS100_g lab=m100}
C {lab_pin.sym} 3860 4130 0 1 {name=l_MS100_s lab=sum}
C {lab_pin.sym} 3860 4100 0 1 {name=l_MS100_b lab=vss}
T {1% of its branch at ss_cold} 3800 4150 0 0 0.2 0.2 {}
T {mfb capacitors, segments added with the mode} -100 4380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4500 0 0 {name=C1A model=cap_cmim w=33.09e-6 l=33.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 1 {name=l_C1A_p lab=node_a}
C {lab_pin.sym} 0 4530 0 1 {name=l_C1A_m lab=vss}
T {25 ns part of c1, pole pair q 0.54} -40 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 4500 0 0 {name=C2A model=cap_cmim w=13.06e-6 l=13.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 4470 0 1 {name=l_C2A_p lab=vm}
C {lab_pin.sym} 320 4530 0 1 {name=l_C2A_m lab=sh}
T {25 ns part of c2, c1 over c2 kept in every segment} 280 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4500 0 0 {name=MC1B l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4470 0 1 {name=l_MC1B_d lab=node_a}
C {lab_pin.sym} 620 4500 0 0 {name=l_MC1B_g lab=ge50}
C {lab_pin.sym} 660 4530 0 1 {name=l_MC1B_s lab=c1b}
C {lab_pin.sym} 660 4500 0 1 {name=l_MC1B_b lab=vss}
T {top side, so that the off segment's node stays quiet} 600 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 4500 0 0 {name=C1B model=cap_cmim w=36.84e-6 l=36.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 4470 0 1 {name=l_C1B_p lab=c1b}
C {lab_pin.sym} 960 4530 0 1 {name=l_C1B_m lab=vss}
T {added to c1 from the 50 ns mode up} 920 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 4500 0 0 {name=C2B model=cap_cmim w=14.48e-6 l=14.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 4470 0 1 {name=l_C2B_p lab=c2b}
C {lab_pin.sym} 1280 4530 0 1 {name=l_C2B_m lab=sh}
T {same ratio to c1 as the segments below} 1240 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4500 0 0 {name=MC2B l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4470 0 1 {name=l_MC2B_d lab=c2b}
C {lab_pin.sym} 1580 4500 0 0 {name=l_MC2B_g lab=ge50}
C {lab_pin.sym} 1620 4530 0 1 {name=l_MC2B_s lab=vm}
C {lab_pin.sym} 1620 4500 0 1 {name=l_MC2B_b lab=vss}
T {on the low side at vm, a few hundred ohm} 1560 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4500 0 0 {name=MT2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 4470 0 1 {name=l_MT2B_d lab=c2b}
C {lab_pin.sym} 1900 4500 0 0 {name=l_MT2B_g lab=m25}
C {lab_pin.sym} 1940 4530 0 1 {name=l_MT2B_s lab=vss}
C {lab_pin.sym} 1940 4500 0 1 {name=l_MT2B_b lab=vss}
T {holds the off segment at vss, else sh pulls its node below vss} 1880 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 4500 0 0 {name=MC1C l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 4470 0 1 {name=l_MC1C_d lab=node_a}
C {lab_pin.sym} 2220 4500 0 0 {name=l_MC1C_g lab=ge75}
C {lab_pin.sym} 2260 4530 0 1 {name=l_MC1C_s lab=c1c}
C {lab_pin.sym} 2260 4500 0 1 {name=l_MC1C_b lab=vss}
T {top side, so that the off segment's node stays quiet} 2200 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 4500 0 0 {name=C1C model=cap_cmim w=34.58e-6 l=34.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 4470 0 1 {name=l_C1C_p lab=c1c}
C {lab_pin.sym} 2560 4530 0 1 {name=l_C1C_m lab=vss}
T {added to c1 from the 75 ns mode up} 2520 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 4500 0 0 {name=C2C model=cap_cmim w=13.61e-6 l=13.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 4470 0 1 {name=l_C2C_p lab=c2c}
C {lab_pin.sym} 2880 4530 0 1 {name=l_C2C_m lab=sh}
T {same ratio to c1 as the segments below} 2840 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 4500 0 0 {name=MC2C l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 4470 0 1 {name=l_MC2C_d lab=c2c}
C {lab_pin.sym} 3180 4500 0 0 {name=l_MC2C_g lab=ge75}
C {lab_pin.sym} 3220 4530 0 1 {name=l_MC2C_s lab=vm}
C {lab_pin.sym} 3220 4500 0 1 {name=l_MC2C_b lab=vss}
T {on the low side at vm, a few hundred ohm} 3160 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 4500 0 0 {name=MT2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 4470 0 1 {name=l_MT2C_d lab=c2c}
C {lab_pin.sym} 3500 4500 0 0 {name=l_MT2C_g lab=tp1_b}
C {lab_pin.sym} 3540 4530 0 1 {name=l_MT2C_s lab=vss}
C {lab_pin.sym} 3540 4500 0 1 {name=l_MT2C_b lab=vss}
T {holds the off segment at vss, else sh pulls its node below vss} 3480 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 4500 0 0 {name=MC1D l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 4470 0 1 {name=l_MC1D_d lab=node_a}
C {lab_pin.sym} 3820 4500 0 0 {name=l_MC1D_g lab=m100}
C {lab_pin.sym} 3860 4530 0 1 {name=l_MC1D_s lab=c1d}
C {lab_pin.sym} 3860 4500 0 1 {name=l_MC1D_b lab=vss}
T {top side, so that the off segment's node stays quiet} 3800 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4160 4500 0 0 {name=C1D model=cap_cmim w=36.49e-6 l=36.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4160 4470 0 1 {name=l_C1D_p lab=c1d}
C {lab_pin.sym} 4160 4530 0 1 {name=l_C1D_m lab=vss}
T {added to c1 from the 100 ns mode up} 4120 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4480 4500 0 0 {name=C2D model=cap_cmim w=14.29e-6 l=14.29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4480 4470 0 1 {name=l_C2D_p lab=c2d}
C {lab_pin.sym} 4480 4530 0 1 {name=l_C2D_m lab=sh}
T {same ratio to c1 as the segments below} 4440 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 4500 0 0 {name=MC2D l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 4470 0 1 {name=l_MC2D_d lab=c2d}
C {lab_pin.sym} 4780 4500 0 0 {name=l_MC2D_g lab=m100}
C {lab_pin.sym} 4820 4530 0 1 {name=l_MC2D_s lab=vm}
C {lab_pin.sym} 4820 4500 0 1 {name=l_MC2D_b lab=vss}
T {on the low side at vm, a few hundred ohm} 4760 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 4500 0 0 {name=MT2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 4470 0 1 {name=l_MT2D_d lab=c2d}
C {lab_pin.sym} 5100 4500 0 0 {name=l_MT2D_g lab=m100_b}
C {lab_pin.sym} 5140 4530 0 1 {name=l_MT2D_s lab=vss}
C {lab_pin.sym} 5140 4500 0 1 {name=l_MT2D_b lab=vss}
T {holds the off segment at vss, else sh pulls its node below vss} 5080 4550 0 0 0.2 0.2 {}
T {mode decoder} -100 4780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4900 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4870 0 1 {name=l_MIP1_d lab=tp1_b}
C {lab_pin.sym} -20 4900 0 0 {name=l_MIP1_g lab=tp1}
C {lab_pin.sym} 20 4930 0 1 {name=l_MIP1_s lab=vdd}
C {lab_pin.sym} 20 4900 0 1 {name=l_MIP1_b lab=vdd}
T {tp1 inverter} -40 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4900 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4870 0 1 {name=l_MIN1_d lab=tp1_b}
C {lab_pin.sym} 300 4900 0 0 {name=l_MIN1_g lab=tp1}
C {lab_pin.sym} 340 4930 0 1 {name=l_MIN1_s lab=vss}
C {lab_pin.sym} 340 4900 0 1 {name=l_MIN1_b lab=vss}
T {tp1 inverter} 280 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4900 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4870 0 1 {name=l_MIP0_d lab=tp0_b}
C {lab_pin.sym} 620 4900 0 0 {name=l_MIP0_g lab=tp0}
C {lab_pin.sym} 660 4930 0 1 {name=l_MIP0_s lab=vdd}
C {lab_pin.sym} 660 4900 0 1 {name=l_MIP0_b lab=vdd}
T {tp0 inverter} 600 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4900 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4870 0 1 {name=l_MIN0_d lab=tp0_b}
C {lab_pin.sym} 940 4900 0 0 {name=l_MIN0_g lab=tp0}
C {lab_pin.sym} 980 4930 0 1 {name=l_MIN0_s lab=vss}
C {lab_pin.sym} 980 4900 0 1 {name=l_MIN0_b lab=vss}
T {tp0 inverter} 920 4950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5300 0 0 {name=MNP25A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5270 0 1 {name=l_MNP25A_d lab=nor25}
C {lab_pin.sym} -20 5300 0 0 {name=l_MNP25A_g lab=tp1}
C {lab_pin.sym} 20 5330 0 1 {name=l_MNP25A_s lab=vdd}
C {lab_pin.sym} 20 5300 0 1 {name=l_MNP25A_b lab=vdd}
T {nor for m25, series pair} -40 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 5300 0 0 {name=MNP25B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 5270 0 1 {name=l_MNP25B_d lab=m25}
C {lab_pin.sym} 300 5300 0 0 {name=l_MNP25B_g lab=tp0}
C {lab_pin.sym} 340 5330 0 1 {name=l_MNP25B_s lab=nor25}
C {lab_pin.sym} 340 5300 0 1 {name=l_MNP25B_b lab=vdd}
T {series pair} 280 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5300 0 0 {name=MNN25A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 5270 0 1 {name=l_MNN25A_d lab=m25}
C {lab_pin.sym} 620 5300 0 0 {name=l_MNN25A_g lab=tp1}
C {lab_pin.sym} 660 5330 0 1 {name=l_MNN25A_s lab=vss}
C {lab_pin.sym} 660 5300 0 1 {name=l_MNN25A_b lab=vss}
T {pull-down} 600 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5300 0 0 {name=MNN25B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5270 0 1 {name=l_MNN25B_d lab=m25}
C {lab_pin.sym} 940 5300 0 0 {name=l_MNN25B_g lab=tp0}
C {lab_pin.sym} 980 5330 0 1 {name=l_MNN25B_s lab=vss}
C {lab_pin.sym} 980 5300 0 1 {name=l_MNN25B_b lab=vss}
T {pull-down} 920 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 5300 0 0 {name=MNP50A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 5270 0 1 {name=l_MNP50A_d lab=nor50}
C {lab_pin.sym} 1260 5300 0 0 {name=l_MNP50A_g lab=tp1}
C {lab_pin.sym} 1300 5330 0 1 {name=l_MNP50A_s lab=vdd}
C {lab_pin.sym} 1300 5300 0 1 {name=l_MNP50A_b lab=vdd}
T {nor for m50, series pair} 1240 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 5300 0 0 {name=MNP50B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 5270 0 1 {name=l_MNP50B_d lab=m50}
C {lab_pin.sym} 1580 5300 0 0 {name=l_MNP50B_g lab=tp0_b}
C {lab_pin.sym} 1620 5330 0 1 {name=l_MNP50B_s lab=nor50}
C {lab_pin.sym} 1620 5300 0 1 {name=l_MNP50B_b lab=vdd}
T {series pair} 1560 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 5300 0 0 {name=MNN50A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 5270 0 1 {name=l_MNN50A_d lab=m50}
C {lab_pin.sym} 1900 5300 0 0 {name=l_MNN50A_g lab=tp1}
C {lab_pin.sym} 1940 5330 0 1 {name=l_MNN50A_s lab=vss}
C {lab_pin.sym} 1940 5300 0 1 {name=l_MNN50A_b lab=vss}
T {pull-down} 1880 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 5300 0 0 {name=MNN50B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 5270 0 1 {name=l_MNN50B_d lab=m50}
C {lab_pin.sym} 2220 5300 0 0 {name=l_MNN50B_g lab=tp0_b}
C {lab_pin.sym} 2260 5330 0 1 {name=l_MNN50B_s lab=vss}
C {lab_pin.sym} 2260 5300 0 1 {name=l_MNN50B_b lab=vss}
T {pull-down} 2200 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 5300 0 0 {name=MNP75A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 5270 0 1 {name=l_MNP75A_d lab=nor75}
C {lab_pin.sym} 2540 5300 0 0 {name=l_MNP75A_g lab=tp1_b}
C {lab_pin.sym} 2580 5330 0 1 {name=l_MNP75A_s lab=vdd}
C {lab_pin.sym} 2580 5300 0 1 {name=l_MNP75A_b lab=vdd}
T {nor for m75, series pair} 2520 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 5300 0 0 {name=MNP75B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 5270 0 1 {name=l_MNP75B_d lab=m75}
C {lab_pin.sym} 2860 5300 0 0 {name=l_MNP75B_g lab=tp0}
C {lab_pin.sym} 2900 5330 0 1 {name=l_MNP75B_s lab=nor75}
C {lab_pin.sym} 2900 5300 0 1 {name=l_MNP75B_b lab=vdd}
T {series pair} 2840 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 5300 0 0 {name=MNN75A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 5270 0 1 {name=l_MNN75A_d lab=m75}
C {lab_pin.sym} 3180 5300 0 0 {name=l_MNN75A_g lab=tp1_b}
C {lab_pin.sym} 3220 5330 0 1 {name=l_MNN75A_s lab=vss}
C {lab_pin.sym} 3220 5300 0 1 {name=l_MNN75A_b lab=vss}
T {pull-down} 3160 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 5300 0 0 {name=MNN75B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 5270 0 1 {name=l_MNN75B_d lab=m75}
C {lab_pin.sym} 3500 5300 0 0 {name=l_MNN75B_g lab=tp0}
C {lab_pin.sym} 3540 5330 0 1 {name=l_MNN75B_s lab=vss}
C {lab_pin.sym} 3540 5300 0 1 {name=l_MNN75B_b lab=vss}
T {pull-down} 3480 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 5300 0 0 {name=MNP100A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 5270 0 1 {name=l_MNP100A_d lab=nor100}
C {lab_pin.sym} 3820 5300 0 0 {name=l_MNP100A_g lab=tp1_b}
C {lab_pin.sym} 3860 5330 0 1 {name=l_MNP100A_s lab=vdd}
C {lab_pin.sym} 3860 5300 0 1 {name=l_MNP100A_b lab=vdd}
T {nor for m100, series pair} 3800 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 5300 0 0 {name=MNP100B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 5270 0 1 {name=l_MNP100B_d lab=m100}
C {lab_pin.sym} 4140 5300 0 0 {name=l_MNP100B_g lab=tp0_b}
C {lab_pin.sym} 4180 5330 0 1 {name=l_MNP100B_s lab=nor100}
C {lab_pin.sym} 4180 5300 0 1 {name=l_MNP100B_b lab=vdd}
T {series pair} 4120 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 5300 0 0 {name=MNN100A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 5270 0 1 {name=l_MNN100A_d lab=m100}
C {lab_pin.sym} 4460 5300 0 0 {name=l_MNN100A_g lab=tp1_b}
C {lab_pin.sym} 4500 5330 0 1 {name=l_MNN100A_s lab=vss}
C {lab_pin.sym} 4500 5300 0 1 {name=l_MNN100A_b lab=vss}
T {pull-down} 4440 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 5300 0 0 {name=MNN100B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 5270 0 1 {name=l_MNN100B_d lab=m100}
C {lab_pin.sym} 4780 5300 0 0 {name=l_MNN100B_g lab=tp0_b}
C {lab_pin.sym} 4820 5330 0 1 {name=l_MNN100B_s lab=vss}
C {lab_pin.sym} 4820 5300 0 1 {name=l_MNN100B_b lab=vss}
T {pull-down} 4760 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=MGP50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 1 {name=l_MGP50_d lab=ge50}
C {lab_pin.sym} -20 5700 0 0 {name=l_MGP50_g lab=m25}
C {lab_pin.sym} 20 5730 0 1 {name=l_MGP50_s lab=vdd}
C {lab_pin.sym} 20 5700 0 1 {name=l_MGP50_b lab=vdd}
T {ge50, every mode from 50 ns up} -40 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 5700 0 0 {name=MGN50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 5670 0 1 {name=l_MGN50_d lab=ge50}
C {lab_pin.sym} 300 5700 0 0 {name=l_MGN50_g lab=m25}
C {lab_pin.sym} 340 5730 0 1 {name=l_MGN50_s lab=vss}
C {lab_pin.sym} 340 5700 0 1 {name=l_MGN50_b lab=vss}
T {ge50 inverter} 280 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 5700 0 0 {name=MGP75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 5670 0 1 {name=l_MGP75_d lab=ge75}
C {lab_pin.sym} 620 5700 0 0 {name=l_MGP75_g lab=tp1_b}
C {lab_pin.sym} 660 5730 0 1 {name=l_MGP75_s lab=vdd}
C {lab_pin.sym} 660 5700 0 1 {name=l_MGP75_b lab=vdd}
T {ge75, every mode from 75 ns up} 600 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5700 0 0 {name=MGN75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5670 0 1 {name=l_MGN75_d lab=ge75}
C {lab_pin.sym} 940 5700 0 0 {name=l_MGN75_g lab=tp1_b}
C {lab_pin.sym} 980 5730 0 1 {name=l_MGN75_s lab=vss}
C {lab_pin.sym} 980 5700 0 1 {name=l_MGN75_b lab=vss}
T {ge75 inverter} 920 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 5700 0 0 {name=MGP100 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 5670 0 1 {name=l_MGP100_d lab=m100_b}
C {lab_pin.sym} 1260 5700 0 0 {name=l_MGP100_g lab=m100}
C {lab_pin.sym} 1300 5730 0 1 {name=l_MGP100_s lab=vdd}
C {lab_pin.sym} 1300 5700 0 1 {name=l_MGP100_b lab=vdd}
T {m100 inverted for the off ties} 1240 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5700 0 0 {name=MGN100 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5670 0 1 {name=l_MGN100_d lab=m100_b}
C {lab_pin.sym} 1580 5700 0 0 {name=l_MGN100_g lab=m100}
C {lab_pin.sym} 1620 5730 0 1 {name=l_MGN100_s lab=vss}
C {lab_pin.sym} 1620 5700 0 1 {name=l_MGN100_b lab=vss}
T {m100_b inverter} 1560 5750 0 0 0.2 0.2 {}
