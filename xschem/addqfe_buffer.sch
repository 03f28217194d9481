v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=sh}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vmid}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ib_buf}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_buf}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_buf}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {mirror unit, 10 ua, long for matching} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MT1 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib_buf}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {eight units, 80 ua tail} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M1S l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=st_p}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=in_sh}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {wide, weak inversion for gm and low vgs at ss cold} 680 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M1M l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=st_n}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=in_mid}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {matched to m1s} 1000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=ML1 l=1u w=9.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=st_p}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pcm}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {l=1u lowers load gm and noise, 42 ua under cmfb, w balances the first stage so that the outputs rest on vmid} 1320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=ML2 l=1u w=9.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=st_n}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pcm}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {matched to ml1} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MK1 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=st_p}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ib_buf}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {quarter unit, start-up pull-down} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MK2 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=st_n}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=ib_buf}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=vss}
T {quarter unit, start-up pull-down} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MOP l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=st_p}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=vdd}
T {short for a high second pole} 680 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MON l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=st_n}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=vdd}
T {short for a high second pole} 1000 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MSP l=2u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=ib_buf}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=vss}
T {five units, 50 ua} 1320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MSN l=2u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=ib_buf}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=vss}
T {five units, 50 ua} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RZP w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l49 lab=st_p}
C {lab_pin.sym} 0 550 0 1 {name=l50 lab=zp}
T {about 1.5k, zero for phase margin} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=RZN w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 1 {name=l51 lab=st_n}
C {lab_pin.sym} 320 550 0 1 {name=l52 lab=zn}
T {about 1.5k, zero for phase margin} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l53 lab=zp}
C {lab_pin.sym} 640 550 0 1 {name=l54 lab=outp}
T {0.6 pf, sets the closed-loop bandwidth near 40 mhz} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=CCN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 1 {name=l55 lab=zn}
C {lab_pin.sym} 960 550 0 1 {name=l56 lab=outn}
T {0.6 pf, sets the closed-loop bandwidth near 40 mhz} 1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=RIS w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 1 {name=l57 lab=sh}
C {lab_pin.sym} 1280 550 0 1 {name=l58 lab=in_sh}
T {20k unit, sets the input resistance} 1320 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=RFS1 w=1e-6 l=78.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1600 550 0 1 {name=l60 lab=fs}
T {2.5% above two ris units, makes up for the loop gain} 1640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RFS2 w=1e-6 l=78.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l61 lab=fs}
C {lab_pin.sym} 0 810 0 1 {name=l62 lab=in_sh}
T {2.5% above two ris units, makes up for the loop gain} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=CFS model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 320 810 0 1 {name=l64 lab=in_sh}
T {0.39 pf, limits the noise band of ris and rfs} 360 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=CIS1 model=cap_cmim w=16.19e-6 l=16.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l65 lab=sh}
C {lab_pin.sym} 640 810 0 1 {name=l66 lab=in_sh}
T {with cis2, 2.05 times cfs like the resistor ratio} 680 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=CIS2 model=cap_cmim w=16.19e-6 l=16.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l67 lab=sh}
C {lab_pin.sym} 960 810 0 1 {name=l68 lab=in_sh}
T {with cis1, 2.05 times cfs like the resistor ratio} 1000 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=RIM1 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 1 {name=l69 lab=vmid}
C {lab_pin.sym} 1280 810 0 1 {name=l70 lab=im}
T {50k unit, keeps vmid current low} 1320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=RIM2 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 750 0 1 {name=l71 lab=im}
C {lab_pin.sym} 1600 810 0 1 {name=l72 lab=in_mid}
T {50k unit} 1640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RFM1 w=0.5e-6 l=99.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 0 1070 0 1 {name=l74 lab=fm1}
T {four units, same 2.5% trim as rfs} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=RFM2 w=0.5e-6 l=99.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 1 {name=l75 lab=fm1}
C {lab_pin.sym} 320 1070 0 1 {name=l76 lab=fm2}
T {four units, same 2.5% trim as rfs} 360 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=RFM3 w=0.5e-6 l=99.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1010 0 1 {name=l77 lab=fm2}
C {lab_pin.sym} 640 1070 0 1 {name=l78 lab=fm3}
T {four units, same 2.5% trim as rfs} 680 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=RFM4 w=0.5e-6 l=99.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1010 0 1 {name=l79 lab=fm3}
C {lab_pin.sym} 960 1070 0 1 {name=l80 lab=in_mid}
T {four units, same 2.5% trim as rfs} 1000 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=CFM model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1280 1070 0 1 {name=l82 lab=in_mid}
T {1.8 pf, keeps the vmid side noise small} 1320 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=CIM1 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 1 {name=l83 lab=vmid}
C {lab_pin.sym} 1600 1070 0 1 {name=l84 lab=in_mid}
T {same unit as cfm, beta stays 1/3} 1640 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CIM2 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l85 lab=vmid}
C {lab_pin.sym} 0 1330 0 1 {name=l86 lab=in_mid}
T {same unit as cfm, beta stays 1/3} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1300 0 0 {name=RCP w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1270 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 320 1330 0 1 {name=l88 lab=vcm}
T {78k cm sense, light load} 360 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1300 0 0 {name=RCN w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1270 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 640 1330 0 1 {name=l90 lab=vcm}
T {78k cm sense, light load} 680 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=CSP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 960 1330 0 1 {name=l92 lab=vcm}
T {cancels the sense pole} 1000 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1300 0 0 {name=CSN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 1280 1330 0 1 {name=l94 lab=vcm}
T {cancels the sense pole} 1320 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=ME1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l95 lab=pcm}
C {lab_pin.sym} 1580 1300 0 0 {name=l96 lab=vcm}
C {lab_pin.sym} 1620 1330 0 1 {name=l97 lab=es1}
C {lab_pin.sym} 1620 1300 0 1 {name=l98 lab=vss}
T {weak inversion for headroom at ss cold} 1640 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=ME2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=pmd}
C {lab_pin.sym} -20 1560 0 0 {name=l100 lab=vmid}
C {lab_pin.sym} 20 1590 0 1 {name=l101 lab=es2}
C {lab_pin.sym} 20 1560 0 1 {name=l102 lab=vss}
T {weak inversion for headroom at ss cold} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1560 0 0 {name=RED w=0.5e-6 l=310e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1530 0 1 {name=l103 lab=es1}
C {lab_pin.sym} 320 1590 0 1 {name=l104 lab=es2}
T {160k, holds the cm crossover near 9 mhz, well under the pcm and vcm poles} 360 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=ME3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1590 0 1 {name=l105 lab=pcm}
C {lab_pin.sym} 620 1560 0 0 {name=l106 lab=pcm}
C {lab_pin.sym} 660 1530 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 660 1560 0 1 {name=l108 lab=vdd}
T {diode, mirrors into ml1 ml2} 680 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1560 0 0 {name=ME4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1590 0 1 {name=l109 lab=pmd}
C {lab_pin.sym} 940 1560 0 0 {name=l110 lab=pmd}
C {lab_pin.sym} 980 1530 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 980 1560 0 1 {name=l112 lab=vdd}
T {matched to me3} 1000 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1560 0 0 {name=ME5 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l113 lab=es1}
C {lab_pin.sym} 1260 1560 0 0 {name=l114 lab=ib_buf}
C {lab_pin.sym} 1300 1590 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1300 1560 0 1 {name=l116 lab=vss}
T {one unit per side, 10 ua} 1320 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=ME6 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l117 lab=es2}
C {lab_pin.sym} 1580 1560 0 0 {name=l118 lab=ib_buf}
C {lab_pin.sym} 1620 1590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1560 0 1 {name=l120 lab=vss}
T {one unit per side, 10 ua} 1640 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RPS w=1e-6 l=315.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 0 1850 0 1 {name=l122 lab=in_sh}
T {twice rfs, lifts the input common mode by about 75 mv so that the pair's tail keeps its room at ss and -40 c} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=CPS model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 320 1850 0 1 {name=l124 lab=in_sh}
T {half of cfs, same time constant as the feedback} 360 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1820 0 0 {name=RPM w=0.5e-6 l=795.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1790 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 640 1850 0 1 {name=l126 lab=in_mid}
T {twice rfm, the same lift on the mid side} 680 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1820 0 0 {name=CPM model=cap_cmim w=24.73e-6 l=24.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1790 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 960 1850 0 1 {name=l128 lab=in_mid}
T {half of cfm} 1000 1750 0 0 0.2 0.2 {}
