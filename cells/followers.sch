v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_d lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_s lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_b lab=vss}
T {wide for a low gate-source drop: output common mode 0.25 V at slow_hot} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_M2_d lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l_M2_g lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l_M2_s lab=outn}
C {lab_pin.sym} 320 0 0 0 {name=l_M2_b lab=vss}
T {as M1} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.3u w=2.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_M3_d lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l_M3_g lab=nsink}
C {lab_pin.sym} 620 30 0 0 {name=l_M3_s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_b lab=vss}
T {sink, small drain cap} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.3u w=2.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_M4_d lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l_M4_g lab=nsink}
C {lab_pin.sym} 920 30 0 0 {name=l_M4_s lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l_M4_b lab=vss}
T {sink, small drain cap} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M5_d lab=nsink}
C {lab_pin.sym} 1180 0 0 0 {name=l_M5_g lab=nsink}
C {lab_pin.sym} 1220 30 0 0 {name=l_M5_s lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_M5_b lab=vss}
T {sink reference} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l_M6_s lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l_M6_g lab=pmir}
C {lab_pin.sym} 20 280 0 0 {name=l_M6_d lab=nsink}
C {lab_pin.sym} 20 250 0 0 {name=l_M6_b lab=vdd}
T {1:1 copy of M8 current} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l_M7_s lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l_M7_g lab=pmir}
C {lab_pin.sym} 320 280 0 0 {name=l_M7_d lab=pmir}
C {lab_pin.sym} 320 250 0 0 {name=l_M7_b lab=vdd}
T {diode for the copy} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M8 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l_M8_d lab=pmir}
C {lab_pin.sym} 580 250 0 0 {name=l_M8_g lab=nbias}
C {lab_pin.sym} 620 280 0 0 {name=l_M8_s lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l_M8_b lab=vss}
T {MN1 copy of the reference} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M9 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l_M9_s lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l_M9_g lab=vss}
C {lab_pin.sym} 920 280 0 0 {name=l_M9_d lab=pmir}
C {lab_pin.sym} 920 250 0 0 {name=l_M9_b lab=vdd}
T {about 1 uA; holds pmir at vdd in pd} 940 190 0 0 0.2 0.2 {}
