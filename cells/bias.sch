v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {opin.sym} -400 40 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 80 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN1_d lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l_MN1_g lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MN1_b lab=vss}
T {mirror reference, 34 uA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.5u w=10u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_MN2_d lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l_MN2_g lab=nbias}
C {lab_pin.sym} 320 30 0 0 {name=l_MN2_s lab=nr}
C {lab_pin.sym} 320 0 0 0 {name=l_MN2_b lab=vss}
T {8x MN1: gm of MN1 set by R1} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l_R1_p lab=nr}
C {lab_pin.sym} 600 30 0 0 {name=l_R1_m lab=vss}
T {gm reference, 34 uA} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l_MP1_g lab=pbias}
C {lab_pin.sym} 920 30 0 0 {name=l_MP1_d lab=nbias}
C {lab_pin.sym} 920 0 0 0 {name=l_MP1_b lab=vdd}
T {L 1u for mirror match} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l_MP2_g lab=pbias}
C {lab_pin.sym} 1220 30 0 0 {name=l_MP2_d lab=pbias}
C {lab_pin.sym} 1220 0 0 0 {name=l_MP2_b lab=vdd}
T {L 1u for mirror match} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP3 l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l_MP3_s lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l_MP3_g lab=pd}
C {lab_pin.sym} 20 280 0 0 {name=l_MP3_d lab=kick}
C {lab_pin.sym} 20 250 0 0 {name=l_MP3_b lab=vdd}
T {weak pull-up, a few uA} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MN4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l_MN4_d lab=kick}
C {lab_pin.sym} 280 250 0 0 {name=l_MN4_g lab=nbias}
C {lab_pin.sym} 320 280 0 0 {name=l_MN4_s lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l_MN4_b lab=vss}
T {sinks up to 34 uA, holds kick low} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l_MN5_d lab=pbias}
C {lab_pin.sym} 580 250 0 0 {name=l_MN5_g lab=kick}
C {lab_pin.sym} 620 280 0 0 {name=l_MN5_s lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l_MN5_b lab=vss}
T {start-up pull on pbias} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l_MP6_s lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l_MP6_g lab=pd}
C {lab_pin.sym} 920 280 0 0 {name=l_MP6_d lab=pdb}
C {lab_pin.sym} 920 250 0 0 {name=l_MP6_b lab=vdd}
T {pd inverter} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l_MN6_d lab=pdb}
C {lab_pin.sym} 1180 250 0 0 {name=l_MN6_g lab=pd}
C {lab_pin.sym} 1220 280 0 0 {name=l_MN6_s lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l_MN6_b lab=vss}
T {pd inverter} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l_MN7_d lab=nbias}
C {lab_pin.sym} -20 500 0 0 {name=l_MN7_g lab=pd}
C {lab_pin.sym} 20 530 0 0 {name=l_MN7_s lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l_MN7_b lab=vss}
T {parks nbias at vss} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l_MN8_d lab=kick}
C {lab_pin.sym} 280 500 0 0 {name=l_MN8_g lab=pd}
C {lab_pin.sym} 320 530 0 0 {name=l_MN8_s lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l_MN8_b lab=vss}
T {no start-up kick in pd} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l_MP7_s lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l_MP7_g lab=pdb}
C {lab_pin.sym} 620 530 0 0 {name=l_MP7_d lab=pbias}
C {lab_pin.sym} 620 500 0 0 {name=l_MP7_b lab=vdd}
T {parks pbias at vdd} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l_C1_p lab=nbias}
C {lab_pin.sym} 900 530 0 0 {name=l_C1_m lab=vss}
T {nbias decoupling, small for wake-up} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l_C2_p lab=vdd}
C {lab_pin.sym} 1200 530 0 0 {name=l_C2_m lab=pbias}
T {pbias decoupling, small for wake-up} 1240 440 0 0 0.2 0.2 {}
