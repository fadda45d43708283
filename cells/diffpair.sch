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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_d lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_s lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_b lab=vss}
T {MN1 density, Cin vs gm} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_M2_d lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l_M2_g lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l_M2_s lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l_M2_b lab=vss}
T {MN1 density, Cin vs gm} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=10u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_M3_d lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l_M3_g lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l_M3_s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_b lab=vss}
T {MN1 copies, tail} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l_R1_p lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l_R1_m lab=outp}
T {gm RL = 2.9} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l_R2_p lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l_R2_m lab=outn}
T {gm RL = 2.9} 1240 -60 0 0 0.2 0.2 {}
