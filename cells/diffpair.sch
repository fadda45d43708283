v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 0 0 0 {name=p2 lab=inn}
C {opin.sym} 800 -160 0 0 {name=p3 lab=outp}
C {opin.sym} 800 -120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p5 lab=nbias}
C {iopin.sym} -200 -320 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p7 lab=vss}
N -200 -320 160 -320 {lab=vdd}
N 160 -320 560 -320 {lab=vdd}
N 160 -320 160 -270 {lab=vdd}
N 560 -320 560 -270 {lab=vdd}
C {sg13g2_pr/rppd.sym} 160 -240 0 0 {name=R1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.0k}
C {sg13g2_pr/rppd.sym} 560 -240 0 0 {name=R2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.0k}
T {as R1} 480 -260 0 0 0.2 0.2 {}
T {2.0 kOhm,
gm RL = 2.9} 40 -260 0 0 0.2 0.2 {}
N 160 -210 160 -160 {lab=outp}
N 160 -160 160 -90 {lab=outp}
N 160 -160 800 -160 {lab=outp}
N 560 -210 560 -120 {lab=outn}
N 560 -120 560 -90 {lab=outn}
N 560 -120 800 -120 {lab=outn}
N -200 -60 120 -60 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {current density of the bias cell's MN1,
width sets Cin against gm} -180 -130 0 0 0.2 0.2 {}
N 160 -60 200 -60 {lab=vss}
N 200 -60 200 240 {lab=vss}
N -200 0 480 0 {lab=inn}
N 480 0 480 -60 {lab=inn}
N 480 -60 520 -60 {lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -60 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1} 640 -40 0 0 0.2 0.2 {}
N 560 -60 600 -60 {lab=vss}
N 600 -60 600 240 {lab=vss}
N 160 -30 160 40 {lab=tail}
N 560 -30 560 40 {lab=tail}
N 160 40 360 40 {lab=tail}
N 360 40 560 40 {lab=tail}
N 360 40 360 90 {lab=tail}
C {lab_wire.sym} 460 40 0 0 {name=l1 lab=tail}
N -200 120 320 120 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 120 0 0 {name=M3 l=0.5u w=10u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
T {tail, 8 copies of the bias cell's MN1} 420 140 0 0 0.2 0.2 {}
N 360 120 400 120 {lab=vss}
N 400 120 400 180 {lab=vss}
N 400 180 360 180 {lab=vss}
N 360 150 360 180 {lab=vss}
N 360 180 360 240 {lab=vss}
N -200 240 200 240 {lab=vss}
N 200 240 360 240 {lab=vss}
N 360 240 600 240 {lab=vss}
