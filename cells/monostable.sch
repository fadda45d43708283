v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -240 0 0 {name=p1 lab=start}
C {ipin.sym} -900 -380 0 0 {name=p2 lab=track}
C {ipin.sym} -900 1000 0 0 {name=p3 lab=pd}
C {opin.sym} 1500 320 0 0 {name=p4 lab=pulse}
C {opin.sym} 1500 -140 0 0 {name=p5 lab=pulse_b}
C {iopin.sym} -900 -480 0 1 {name=p6 lab=vdd}
C {iopin.sym} -900 1300 0 1 {name=p7 lab=vss}
T {pulse gate} -300 -600 0 0 0.4 0.4 {}
T {matched outputs} 620 -600 0 0 0.4 0.4 {}
T {pd inverter} -900 620 0 0 0.4 0.4 {}
T {delay} -540 620 0 0 0.4 0.4 {}
N -900 -480 -200 -480 {lab=vdd}
N -200 -480 60 -480 {lab=vdd}
N 60 -480 300 -480 {lab=vdd}
N 300 -480 460 -480 {lab=vdd}
N 460 -480 720 -480 {lab=vdd}
N 720 -480 1120 -480 {lab=vdd}
N 1120 -480 1320 -480 {lab=vdd}
N -400 560 -160 560 {lab=vss}
N -160 560 20 560 {lab=vss}
N 20 560 120 560 {lab=vss}
N 120 560 720 560 {lab=vss}
N 720 560 780 560 {lab=vss}
N 780 560 1000 560 {lab=vss}
N 1000 560 1120 560 {lab=vss}
N 1120 560 1320 560 {lab=vss}
C {lab_pin.sym} -400 560 0 0 {name=l1 lab=vss}
N -900 -380 -280 -380 {lab=track}
N -280 -380 -240 -380 {lab=track}
N -280 -380 -280 80 {lab=track}
N -280 80 -240 80 {lab=track}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -380 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2-high stack top,
static input} -140 -430 0 0 0.2 0.2 {}
N -200 -480 -200 -440 {lab=vdd}
N -200 -440 -200 -410 {lab=vdd}
N -200 -380 -160 -380 {lab=vdd}
N -160 -380 -160 -440 {lab=vdd}
N -160 -440 -200 -440 {lab=vdd}
N -200 -350 -200 -300 {lab=p1}
N -200 -300 20 -300 {lab=p1}
N 20 -300 260 -300 {lab=p1}
C {lab_wire.sym} 140 -300 0 0 {name=l2 lab=p1}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 80 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track path,
not timed} -380 120 0 0 0.2 0.2 {}
N -200 80 -160 80 {lab=vss}
N -160 80 -160 560 {lab=vss}
N -200 50 -200 -140 {lab=gate_b}
N -200 -140 20 -140 {lab=gate_b}
N 20 -140 260 -140 {lab=gate_b}
N 260 -140 460 -140 {lab=gate_b}
N 460 -140 560 -140 {lab=gate_b}
C {lab_wire.sym} 360 -140 0 0 {name=l3 lab=gate_b}
N -200 110 -200 200 {lab=n1}
N -200 200 20 200 {lab=n1}
C {lab_wire.sym} -100 200 0 0 {name=l4 lab=n1}
N -900 -240 -560 -240 {lab=start}
N -560 -240 -40 -240 {lab=start}
N -40 -240 -20 -240 {lab=start}
N -40 -240 -40 -40 {lab=start}
N -40 -40 -20 -40 {lab=start}
N -560 -240 -560 770 {lab=start}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2-high stack} 80 -200 0 0 0.2 0.2 {}
N 20 -240 60 -240 {lab=vdd}
N 60 -240 60 -480 {lab=vdd}
N 20 -300 20 -270 {lab=p1}
N 20 -210 20 -140 {lab=gate_b}
N 20 -140 20 -70 {lab=gate_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack,
start on top for speed} 200 -100 0 0 0.2 0.2 {}
N 20 -40 120 -40 {lab=vss}
N 120 -40 120 560 {lab=vss}
N 20 -10 20 50 {lab=n2}
C {lab_wire.sym} 20 20 0 0 {name=l5 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 80 0 1 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack} 200 40 0 0 0.2 0.2 {}
N 20 80 -160 80 {lab=vss}
N 20 110 20 200 {lab=n1}
N 20 200 20 270 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3-high stack,
bottom: static input} 200 300 0 0 0.2 0.2 {}
N -20 300 -80 300 {lab=pd_b}
C {lab_pin.sym} -80 300 0 0 {name=l6 lab=pd_b}
N 20 300 60 300 {lab=vss}
N 60 300 60 360 {lab=vss}
N 60 360 20 360 {lab=vss}
N 20 330 20 360 {lab=vss}
N 20 360 20 560 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -240 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2-high stack,
ends the pulse} 320 -320 0 0 0.2 0.2 {}
N 260 -300 260 -270 {lab=p1}
N 260 -210 260 -140 {lab=gate_b}
N 260 -240 300 -240 {lab=vdd}
N 300 -240 300 -480 {lab=vdd}
N 180 -240 220 -240 {lab=start_dly_b}
N 180 -240 180 80 {lab=start_dly_b}
N 180 80 60 80 {lab=start_dly_b}
N 180 80 180 640 {lab=start_dly_b}
C {lab_wire.sym} 180 440 0 0 {name=l7 lab=start_dly_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -240 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd pull-up,
not timed} 330 -440 0 0 0.2 0.2 {}
N 420 -240 380 -240 {lab=pd_b}
C {lab_pin.sym} 380 -240 0 0 {name=l8 lab=pd_b}
N 460 -480 460 -300 {lab=vdd}
N 460 -300 460 -270 {lab=vdd}
N 460 -240 500 -240 {lab=vdd}
N 500 -240 500 -300 {lab=vdd}
N 500 -300 460 -300 {lab=vdd}
N 460 -210 460 -140 {lab=gate_b}
N 560 -140 640 -140 {lab=gate_b}
N 640 -240 640 -140 {lab=gate_b}
N 640 -140 640 -40 {lab=gate_b}
N 640 -240 680 -240 {lab=gate_b}
N 640 -40 680 -40 {lab=gate_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -240 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M17, M18: pulse_b
branch inverter} 600 60 0 0 0.2 0.2 {}
N 720 -480 720 -300 {lab=vdd}
N 720 -300 720 -270 {lab=vdd}
N 720 -240 760 -240 {lab=vdd}
N 760 -240 760 -300 {lab=vdd}
N 760 -300 720 -300 {lab=vdd}
N 720 -210 720 -140 {lab=gate}
N 720 -140 720 -70 {lab=gate}
N 720 -40 760 -40 {lab=vss}
N 760 -40 760 20 {lab=vss}
N 760 20 720 20 {lab=vss}
N 720 -10 720 20 {lab=vss}
N 720 20 720 560 {lab=vss}
N 720 -140 1040 -140 {lab=gate}
C {lab_wire.sym} 960 -140 0 0 {name=l9 lab=gate}
N 560 -140 560 200 {lab=gate_b}
N 560 200 840 200 {lab=gate_b}
N 840 200 840 230 {lab=gate_b}
N 840 200 960 200 {lab=gate_b}
N 960 200 960 230 {lab=gate_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 260 0 0 {name=M20 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M19, M20: pass gate,
matches the M17, M18 delay} 800 380 0 0 0.2 0.2 {}
N 840 260 880 260 {lab=vdd}
N 880 260 920 260 {lab=vdd}
C {lab_wire.sym} 880 260 0 0 {name=l10 lab=vdd}
N 800 260 780 260 {lab=vss}
N 780 260 780 560 {lab=vss}
N 960 260 1000 260 {lab=vss}
N 1000 260 1000 560 {lab=vss}
N 840 290 840 320 {lab=gate_d}
N 840 320 960 320 {lab=gate_d}
N 960 290 960 320 {lab=gate_d}
N 960 320 1240 320 {lab=gate_d}
C {lab_wire.sym} 1080 320 0 0 {name=l11 lab=gate_d}
N 1040 -240 1040 -140 {lab=gate}
N 1040 -140 1040 -40 {lab=gate}
N 1040 -240 1080 -240 {lab=gate}
N 1040 -40 1080 -40 {lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=M24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -40 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M23, M24: drive
the switch gate, 20 fF} 1160 -380 0 0 0.2 0.2 {}
N 1120 -480 1120 -300 {lab=vdd}
N 1120 -300 1120 -270 {lab=vdd}
N 1120 -240 1160 -240 {lab=vdd}
N 1160 -240 1160 -300 {lab=vdd}
N 1160 -300 1120 -300 {lab=vdd}
N 1120 -210 1120 -140 {lab=pulse_b}
N 1120 -140 1120 -70 {lab=pulse_b}
N 1120 -140 1500 -140 {lab=pulse_b}
N 1120 -40 1160 -40 {lab=vss}
N 1160 -40 1160 20 {lab=vss}
N 1160 20 1120 20 {lab=vss}
N 1120 -10 1120 20 {lab=vss}
N 1120 20 1120 560 {lab=vss}
N 1240 220 1240 320 {lab=gate_d}
N 1240 320 1240 420 {lab=gate_d}
N 1240 220 1280 220 {lab=gate_d}
N 1240 420 1280 420 {lab=gate_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M22 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M21, M22: drive
the switch gate, 20 fF} 1380 440 0 0 0.2 0.2 {}
N 1320 -480 1320 160 {lab=vdd}
N 1320 160 1320 190 {lab=vdd}
N 1320 220 1360 220 {lab=vdd}
N 1360 220 1360 160 {lab=vdd}
N 1360 160 1320 160 {lab=vdd}
N 1320 250 1320 320 {lab=pulse}
N 1320 320 1320 390 {lab=pulse}
N 1320 320 1500 320 {lab=pulse}
N 1320 420 1360 420 {lab=vss}
N 1360 420 1360 480 {lab=vss}
N 1360 480 1320 480 {lab=vss}
N 1320 450 1320 480 {lab=vss}
N 1320 480 1320 560 {lab=vss}
N -800 720 -740 720 {lab=vdd}
C {lab_pin.sym} -800 720 0 0 {name=l12 lab=vdd}
N -900 1300 -740 1300 {lab=vss}
N -740 1300 -560 1300 {lab=vss}
N -560 1300 -220 1300 {lab=vss}
N -220 1300 80 1300 {lab=vss}
N 80 1300 380 1300 {lab=vss}
N -900 1000 -820 1000 {lab=pd}
N -820 900 -820 1000 {lab=pd}
N -820 1000 -820 1100 {lab=pd}
N -820 900 -780 900 {lab=pd}
N -820 1100 -780 1100 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 900 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 1100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1, M2: pd
inverter, static} -900 1180 0 0 0.2 0.2 {}
N -740 720 -740 840 {lab=vdd}
N -740 840 -740 870 {lab=vdd}
N -740 900 -700 900 {lab=vdd}
N -700 900 -700 840 {lab=vdd}
N -700 840 -740 840 {lab=vdd}
N -740 930 -740 1000 {lab=pd_b}
N -740 1000 -740 1070 {lab=pd_b}
N -740 1000 -660 1000 {lab=pd_b}
C {lab_pin.sym} -660 1000 0 1 {name=l13 lab=pd_b}
N -740 1100 -700 1100 {lab=vss}
N -700 1100 -700 1160 {lab=vss}
N -700 1160 -740 1160 {lab=vss}
N -740 1130 -740 1160 {lab=vss}
N -740 1160 -740 1300 {lab=vss}
N -500 720 -220 720 {lab=vdd}
N -220 720 80 720 {lab=vdd}
N 80 720 380 720 {lab=vdd}
C {lab_pin.sym} -500 720 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/rppd.sym} -560 800 0 0 {name=R1 w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=4.0k}
T {4 kOhm, sets
the pulse width} -700 760 0 0 0.2 0.2 {}
N -560 830 -560 1000 {lab=dly_rc}
N -560 1000 -560 1030 {lab=dly_rc}
N -560 1000 -300 1000 {lab=dly_rc}
C {lab_wire.sym} -440 1000 0 0 {name=l15 lab=dly_rc}
C {sg13g2_pr/cap_cmim.sym} -560 1060 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {delay C,
97 fF} -660 1040 0 0 0.2 0.2 {}
N -560 1090 -560 1300 {lab=vss}
N -300 900 -300 1000 {lab=dly_rc}
N -300 1000 -300 1100 {lab=dly_rc}
N -300 900 -260 900 {lab=dly_rc}
N -300 1100 -260 1100 {lab=dly_rc}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 900 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5, M6: strong PMOS, trip
point tracks vdd - Vtp to
offset the slow-corner delay} -200 1190 0 0 0.2 0.2 {}
N -220 720 -220 840 {lab=vdd}
N -220 840 -220 870 {lab=vdd}
N -220 900 -180 900 {lab=vdd}
N -180 900 -180 840 {lab=vdd}
N -180 840 -220 840 {lab=vdd}
N -220 930 -220 1000 {lab=dly_b}
N -220 1000 -220 1070 {lab=dly_b}
N -220 1000 0 1000 {lab=dly_b}
C {lab_wire.sym} -100 1000 0 0 {name=l16 lab=dly_b}
N -220 1100 -180 1100 {lab=vss}
N -180 1100 -180 1160 {lab=vss}
N -180 1160 -220 1160 {lab=vss}
N -220 1130 -220 1160 {lab=vss}
N -220 1160 -220 1300 {lab=vss}
N 0 900 0 1000 {lab=dly_b}
N 0 1000 0 1100 {lab=dly_b}
N 0 900 40 900 {lab=dly_b}
N 0 1100 40 1100 {lab=dly_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 900 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1100 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M7, M8: restore the
slow edge, light load} 100 1190 0 0 0.2 0.2 {}
N 80 720 80 840 {lab=vdd}
N 80 840 80 870 {lab=vdd}
N 80 900 120 900 {lab=vdd}
N 120 900 120 840 {lab=vdd}
N 120 840 80 840 {lab=vdd}
N 80 930 80 1000 {lab=dly_c}
N 80 1000 80 1070 {lab=dly_c}
N 80 1000 300 1000 {lab=dly_c}
C {lab_wire.sym} 200 1000 0 0 {name=l17 lab=dly_c}
N 80 1100 120 1100 {lab=vss}
N 120 1100 120 1160 {lab=vss}
N 120 1160 80 1160 {lab=vss}
N 80 1130 80 1160 {lab=vss}
N 80 1160 80 1300 {lab=vss}
N 300 900 300 1000 {lab=dly_c}
N 300 1000 300 1100 {lab=dly_c}
N 300 900 340 900 {lab=dly_c}
N 300 1100 340 1100 {lab=dly_c}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 900 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M25, M26: drive
M12 and M16} 400 1190 0 0 0.2 0.2 {}
N 380 720 380 840 {lab=vdd}
N 380 840 380 870 {lab=vdd}
N 380 900 420 900 {lab=vdd}
N 420 900 420 840 {lab=vdd}
N 420 840 380 840 {lab=vdd}
N 380 930 380 1000 {lab=start_dly_b}
N 380 1000 380 1070 {lab=start_dly_b}
N 380 1000 480 1000 {lab=start_dly_b}
N 480 1000 480 640 {lab=start_dly_b}
N 480 640 180 640 {lab=start_dly_b}
N 380 1100 420 1100 {lab=vss}
N 420 1100 420 1160 {lab=vss}
N 420 1160 380 1160 {lab=vss}
N 380 1130 380 1160 {lab=vss}
N 380 1160 380 1300 {lab=vss}
