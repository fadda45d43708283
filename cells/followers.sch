v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=inn}
C {opin.sym} 1100 0 0 0 {name=p3 lab=outp}
C {opin.sym} 1100 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -320 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 1 {name=p7 lab=vss}
T {followers and sinks} 500 -420 0 0 0.4 0.4 {}
T {sink bias} -340 -125 0 0 0.4 0.4 {}
N -400 -320 580 -320 {lab=vdd}
N 580 -320 880 -320 {lab=vdd}
N -400 360 40 360 {lab=vss}
N 40 360 240 360 {lab=vss}
N 240 360 580 360 {lab=vss}
N 580 360 880 360 {lab=vss}
N -400 -180 540 -180 {lab=inp}
N 580 -320 580 -210 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for a low gate-source drop,
output common mode 0.25 V at slow_hot} 620 -290 0 0 0.2 0.2 {}
N 580 -180 620 -180 {lab=vss}
N 620 -180 620 240 {lab=vss}
N 580 -150 580 0 {lab=outp}
N 580 0 580 210 {lab=outp}
N 580 0 1100 0 {lab=outp}
N -400 -140 800 -140 {lab=inn}
N 800 -140 800 -180 {lab=inn}
N 800 -180 840 -180 {lab=inn}
N 880 -320 880 -210 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1} 960 -200 0 0 0.2 0.2 {}
N 880 -180 920 -180 {lab=vss}
N 920 -180 920 240 {lab=vss}
N 880 -150 880 60 {lab=outn}
N 880 60 880 210 {lab=outn}
N 880 60 1100 60 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=M3 l=0.3u w=2.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {sink, small drain cap} 660 180 0 0 0.2 0.2 {}
N 580 240 620 240 {lab=vss}
N 620 240 620 300 {lab=vss}
N 620 300 580 300 {lab=vss}
N 580 270 580 300 {lab=vss}
N 580 300 580 360 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 240 0 0 {name=M4 l=0.3u w=2.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {as M3} 960 180 0 0 0.2 0.2 {}
N 880 240 920 240 {lab=vss}
N 920 240 920 300 {lab=vss}
N 920 300 880 300 {lab=vss}
N 880 270 880 300 {lab=vss}
N 880 300 880 360 {lab=vss}
N -340 -80 -260 -80 {lab=vdd}
N -260 -80 40 -80 {lab=vdd}
N 40 -80 240 -80 {lab=vdd}
C {lab_pin.sym} -340 -80 0 0 {name=l1 lab=vdd}
N -260 -80 -260 -60 {lab=vdd}
N -260 -60 -260 -30 {lab=vdd}
N -260 0 -300 0 {lab=vdd}
N -300 0 -300 -60 {lab=vdd}
N -300 -60 -260 -60 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 0 0 1 {name=M9 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 1 uA, holds
pmir at vdd in pd} -380 40 0 0 0.2 0.2 {}
N -220 0 -160 0 {lab=vss}
C {lab_pin.sym} -160 0 0 1 {name=l2 lab=vss}
N -260 30 -260 100 {lab=pmir}
N -260 100 40 100 {lab=pmir}
N 40 -80 40 -60 {lab=vdd}
N 40 -60 40 -30 {lab=vdd}
N 40 0 0 0 {lab=vdd}
N 0 0 0 -60 {lab=vdd}
N 0 -60 40 -60 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 1 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode for the copy} 60 -60 0 0 0.2 0.2 {}
N 80 0 120 0 {lab=pmir}
N 120 0 200 0 {lab=pmir}
N 120 0 120 60 {lab=pmir}
N 120 60 40 60 {lab=pmir}
N 40 30 40 60 {lab=pmir}
N 40 60 40 100 {lab=pmir}
N 40 100 40 210 {lab=pmir}
C {lab_wire.sym} 40 160 0 0 {name=l3 lab=pmir}
N 240 -80 240 -60 {lab=vdd}
N 240 -60 240 -30 {lab=vdd}
N 240 0 280 0 {lab=vdd}
N 280 0 280 -60 {lab=vdd}
N 280 -60 240 -60 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 copy of M8's current} 320 -60 0 0 0.2 0.2 {}
N -400 240 0 240 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 240 0 0 {name=M8 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the bias
reference MN1} -200 270 0 0 0.2 0.2 {}
N 40 240 80 240 {lab=vss}
N 80 240 80 300 {lab=vss}
N 80 300 40 300 {lab=vss}
N 40 270 40 300 {lab=vss}
N 40 300 40 360 {lab=vss}
N 240 30 240 160 {lab=nsink}
N 240 160 240 210 {lab=nsink}
C {lab_wire.sym} 240 100 0 0 {name=l4 lab=nsink}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 1 {name=M5 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink reference} 340 280 0 0 0.2 0.2 {}
N 240 240 200 240 {lab=vss}
N 200 240 200 300 {lab=vss}
N 200 300 240 300 {lab=vss}
N 240 270 240 300 {lab=vss}
N 240 300 240 360 {lab=vss}
N 280 240 320 240 {lab=nsink}
N 320 240 480 240 {lab=nsink}
N 320 240 320 160 {lab=nsink}
N 320 160 240 160 {lab=nsink}
N 480 240 540 240 {lab=nsink}
N 480 240 480 330 {lab=nsink}
N 480 330 800 330 {lab=nsink}
N 800 330 800 240 {lab=nsink}
N 800 240 840 240 {lab=nsink}
