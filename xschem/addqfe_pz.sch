v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pre}
C {ipin.sym} -300 40 0 0 {name=p5 lab=pref}
C {opin.sym} -300 80 0 0 {name=p2 lab=sum}
C {ipin.sym} -300 120 0 0 {name=p3 lab=vg_fb}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPZ l=20u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pre}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg_fb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sum}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {eight fingers of the 0.75u/20u mfb, stays on pre, w scaled so that its mismatch scales with area} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CPZ1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=pref}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CPZ2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=pref}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CPZ3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=pref}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CPZ4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l11 lab=pref}
C {lab_pin.sym} 1600 30 0 1 {name=l12 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 1640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CPZ5 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l13 lab=pref}
C {lab_pin.sym} 2000 30 0 1 {name=l14 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 2040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CPZ6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l15 lab=pref}
C {lab_pin.sym} 0 330 0 1 {name=l16 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CPZ7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l17 lab=pref}
C {lab_pin.sym} 400 330 0 1 {name=l18 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CPZ8 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l19 lab=pref}
C {lab_pin.sym} 800 330 0 1 {name=l20 lab=sum}
T {one cf unit, eight in parallel, driven by the follower} 840 220 0 0 0.2 0.2 {}
