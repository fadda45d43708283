v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=start}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=track}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -180 0 0 {name=p4 lab=pulse}
C {opin.sym} -400 -140 0 0 {name=p5 lab=pulse_b}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pd_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pd inverter, static} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=pd_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {pd inverter, static} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=start}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=dly_rc}
T {delay R, 4 kOhm; sets the pulse width} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=dly_rc}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {delay C, 97 fF} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=dly_b}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=dly_rc}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {strong PMOS: trip point tracks vdd-Vtp, offsets slow-corner gate delay} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=dly_b}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=dly_rc}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {strong PMOS: trip point tracks vdd-Vtp} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=dly_c}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=dly_b}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
T {restores the slow edge, light load} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=dly_c}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=dly_b}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
T {restores the slow edge, light load} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=start_dly_b}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=dly_c}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
T {drives M12 and M16} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l33 lab=start_dly_b}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=dly_c}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
T {drives M12 and M16} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=pd_b}
C {lab_pin.sym} 1620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l40 lab=vss}
T {3-high stack, bottom: static input} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=hold_b}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=track}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vss}
T {track path, not timed} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=hold_b}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=start}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
T {3-high stack, start on top for speed} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=start_dly_b}
C {lab_pin.sym} 420 630 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vss}
T {3-high stack} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l53 lab=hold_b}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=pd_b}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=vdd}
T {pd pull-up, not timed} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l57 lab=p1}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=track}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=vdd}
T {2-high stack, top: static input} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l61 lab=hold_b}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=start}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=p1}
C {lab_pin.sym} 1620 600 0 0 {name=l64 lab=vdd}
T {2-high stack} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l65 lab=hold_b}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=start_dly_b}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=p1}
C {lab_pin.sym} 2020 600 0 0 {name=l68 lab=vdd}
T {2-high stack, ends pulse} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=hold}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=hold_b}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vss}
T {pulse_b branch inverter} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l73 lab=hold}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=hold_b}
C {lab_pin.sym} 420 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l76 lab=vdd}
T {pulse_b branch inverter} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l77 lab=hold_b}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 820 930 0 0 {name=l79 lab=hold_d}
C {lab_pin.sym} 820 900 0 0 {name=l80 lab=vss}
T {pass gate, matches M17/M18 delay} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M20 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l81 lab=hold_d}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l83 lab=hold_b}
C {lab_pin.sym} 1220 900 0 0 {name=l84 lab=vdd}
T {pass gate, matches M17/M18 delay} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l85 lab=pulse}
C {lab_pin.sym} 1580 900 0 0 {name=l86 lab=hold_d}
C {lab_pin.sym} 1620 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l88 lab=vss}
T {drives switch gate, 20 fF} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M22 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l89 lab=pulse}
C {lab_pin.sym} 1980 900 0 0 {name=l90 lab=hold_d}
C {lab_pin.sym} 2020 870 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l92 lab=vdd}
T {drives switch gate, 20 fF} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=pulse_b}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
T {drives switch gate, 20 fF} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l97 lab=pulse_b}
C {lab_pin.sym} 380 1200 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 420 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l100 lab=vdd}
T {drives switch gate, 20 fF} 460 1140 0 0 0.2 0.2 {}
