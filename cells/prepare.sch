v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vgain}
C {opin.sym} 400 0 0 0 {name=p2 lab=prep}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vss}
N -200 0 -30 0 {lab=vgain}
C {sg13g2_pr/rppd.sym} 0 0 3 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=500}
T {500 Ohm, 14 ns with
the 200 Ohm source} -40 -140 0 0 0.2 0.2 {}
N 30 0 200 0 {lab=prep}
N 200 0 400 0 {lab=prep}
N 200 0 200 70 {lab=prep}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
T {4 x 5 pF, 50x the hold cap,
unit under the 5625 um2 MIM limit} 280 60 0 0 0.2 0.2 {}
N 200 130 200 200 {lab=vss}
N -200 200 200 200 {lab=vss}
