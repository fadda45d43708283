v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {opin.sym} 1240 40 0 0 {name=p2 lab=nbias}
C {opin.sym} 1240 -40 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -320 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 320 0 1 {name=p5 lab=vss}
T {pd inverter} -320 -420 0 0 0.4 0.4 {}
T {start-up} 40 -420 0 0 0.4 0.4 {}
T {constant-gm loop} 440 -420 0 0 0.4 0.4 {}
T {power-down and decoupling} 840 -420 0 0 0.4 0.4 {}
N -400 -320 -200 -320 {lab=vdd}
N -200 -320 200 -320 {lab=vdd}
N 200 -320 500 -320 {lab=vdd}
N 500 -320 700 -320 {lab=vdd}
N 700 -320 900 -320 {lab=vdd}
N 900 -320 1080 -320 {lab=vdd}
N -400 320 -200 320 {lab=vss}
N -200 320 60 320 {lab=vss}
N 60 320 200 320 {lab=vss}
N 200 320 320 320 {lab=vss}
N 320 320 500 320 {lab=vss}
N 500 320 700 320 {lab=vss}
N 700 320 740 320 {lab=vss}
N 740 320 900 320 {lab=vss}
N 900 320 1080 320 {lab=vss}
N -400 0 -280 0 {lab=pd}
N -280 0 -280 -100 {lab=pd}
N -280 -100 -240 -100 {lab=pd}
N -280 0 -280 100 {lab=pd}
N -280 100 -240 100 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -100 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -320 -200 -160 {lab=vdd}
N -200 -160 -200 -130 {lab=vdd}
N -200 -100 -160 -100 {lab=vdd}
N -160 -100 -160 -160 {lab=vdd}
N -160 -160 -200 -160 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MP6, MN6: pd inverter} -380 200 0 0 0.2 0.2 {}
N -200 100 -160 100 {lab=vss}
N -160 100 -160 160 {lab=vss}
N -160 160 -200 160 {lab=vss}
N -200 130 -200 160 {lab=vss}
N -200 160 -200 320 {lab=vss}
N -200 -70 -200 0 {lab=pdb}
N -200 0 -200 70 {lab=pdb}
N -200 0 -100 0 {lab=pdb}
C {lab_pin.sym} -100 0 0 1 {name=l1 lab=pdb}
N -40 -160 0 -160 {lab=pd}
C {lab_pin.sym} -40 -160 0 0 {name=l2 lab=pd}
N 0 -160 160 -160 {lab=pd}
N 0 -160 0 100 {lab=pd}
N 0 100 20 100 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -160 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, well under
MN4's sink at fast_hot} 260 -280 0 0 0.2 0.2 {}
N 200 -320 200 -220 {lab=vdd}
N 200 -220 200 -190 {lab=vdd}
N 200 -160 240 -160 {lab=vdd}
N 240 -160 240 -220 {lab=vdd}
N 240 -220 200 -220 {lab=vdd}
N 200 -130 200 -20 {lab=kick}
N 200 -20 200 0 {lab=kick}
N 200 0 200 70 {lab=kick}
C {lab_wire.sym} 200 -80 0 0 {name=l3 lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {no start-up
kick in pd} -60 200 0 0 0.2 0.2 {}
N 60 70 60 0 {lab=kick}
N 60 0 200 0 {lab=kick}
N 60 100 100 100 {lab=vss}
N 100 100 100 160 {lab=vss}
N 100 160 60 160 {lab=vss}
N 60 130 60 160 {lab=vss}
N 60 160 60 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 1 {name=MN4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks up to 34 uA,
holds kick low} 210 180 0 0 0.2 0.2 {}
N 200 100 160 100 {lab=vss}
N 160 100 160 160 {lab=vss}
N 160 160 200 160 {lab=vss}
N 200 130 200 160 {lab=vss}
N 200 160 200 320 {lab=vss}
N 200 -20 280 -20 {lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up pull
on pbias} 340 -160 0 0 0.2 0.2 {}
N 320 -50 320 -100 {lab=pbias}
N 320 -100 600 -100 {lab=pbias}
N 320 -20 360 -20 {lab=vss}
N 360 -20 360 40 {lab=vss}
N 360 40 320 40 {lab=vss}
N 320 10 320 40 {lab=vss}
N 320 40 320 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -160 0 1 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 1 um for
mirror match} 540 -290 0 0 0.2 0.2 {}
N 500 -320 500 -220 {lab=vdd}
N 500 -220 500 -190 {lab=vdd}
N 500 -160 460 -160 {lab=vdd}
N 460 -160 460 -220 {lab=vdd}
N 460 -220 500 -220 {lab=vdd}
N 540 -160 600 -160 {lab=pbias}
N 600 -160 660 -160 {lab=pbias}
N 600 -160 600 -100 {lab=pbias}
N 600 -100 700 -100 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -160 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP1} 760 -280 0 0 0.2 0.2 {}
N 700 -320 700 -220 {lab=vdd}
N 700 -220 700 -190 {lab=vdd}
N 700 -160 740 -160 {lab=vdd}
N 740 -160 740 -220 {lab=vdd}
N 740 -220 700 -220 {lab=vdd}
N 700 -130 700 -100 {lab=pbias}
N 700 -100 700 -40 {lab=pbias}
N 700 -40 700 70 {lab=pbias}
N 500 -130 500 40 {lab=nbias}
N 500 40 500 70 {lab=nbias}
N 500 40 420 40 {lab=nbias}
N 420 40 420 100 {lab=nbias}
N 420 100 460 100 {lab=nbias}
N 420 100 240 100 {lab=nbias}
N 500 40 620 40 {lab=nbias}
N 620 40 620 100 {lab=nbias}
N 620 100 660 100 {lab=nbias}
N 620 40 900 40 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MN1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror reference, 34 uA} 520 180 0 0 0.2 0.2 {}
N 500 100 540 100 {lab=vss}
N 540 100 540 160 {lab=vss}
N 540 160 500 160 {lab=vss}
N 500 130 500 160 {lab=vss}
N 500 160 500 320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 100 0 0 {name=MN2 l=0.5u w=10u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
T {8x MN1: the gm of
MN1 set by R1} 540 220 0 0 0.2 0.2 {}
N 700 100 740 100 {lab=vss}
N 740 100 740 320 {lab=vss}
N 700 130 700 170 {lab=nr}
C {lab_wire.sym} 700 150 0 0 {name=l4 lab=nr}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R1 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.9k}
T {gm reference, 34 uA} 540 280 0 0 0.2 0.2 {}
N 700 230 700 320 {lab=vss}
N 700 -40 900 -40 {lab=pbias}
N 900 -40 1080 -40 {lab=pbias}
N 1080 -40 1240 -40 {lab=pbias}
N 900 -130 900 -40 {lab=pbias}
N 860 -160 820 -160 {lab=pdb}
C {lab_pin.sym} 820 -160 0 0 {name=l5 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -160 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks pbias at vdd} 940 -280 0 0 0.2 0.2 {}
N 900 -320 900 -220 {lab=vdd}
N 900 -220 900 -190 {lab=vdd}
N 900 -160 940 -160 {lab=vdd}
N 940 -160 940 -220 {lab=vdd}
N 940 -220 900 -220 {lab=vdd}
N 1080 -320 1080 -150 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 -120 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {pbias decoupling,
small for wake-up} 1120 -260 0 0 0.2 0.2 {}
N 1080 -90 1080 -40 {lab=pbias}
N 900 40 1080 40 {lab=nbias}
N 1080 40 1240 40 {lab=nbias}
N 900 40 900 130 {lab=nbias}
N 860 160 820 160 {lab=pd}
C {lab_pin.sym} 820 160 0 0 {name=l6 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks nbias at vss} 940 250 0 0 0.2 0.2 {}
N 900 160 940 160 {lab=vss}
N 940 160 940 220 {lab=vss}
N 940 220 900 220 {lab=vss}
N 900 190 900 220 {lab=vss}
N 900 220 900 320 {lab=vss}
N 1080 40 1080 90 {lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 1080 120 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {nbias decoupling,
small for wake-up} 1120 180 0 0 0.2 0.2 {}
N 1080 150 1080 320 {lab=vss}
