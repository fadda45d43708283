v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=vgain}
C {opin.sym} -200 -60 0 0 {name=p2 lab=prep}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p4 lab=vgain}
C {lab_pin.sym} 0 30 0 0 {name=p5 lab=prep}
T {Rprep 500 Ohm, 14 ns with the 200 Ohm source} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=p6 lab=prep}
C {lab_pin.sym} 0 170 0 0 {name=p7 lab=vss}
T {Cprep 4 x 5 pF, 50x the hold cap; unit under the 5625 um2 MIM limit} 30 130 0 0 0.2 0.2 {}
