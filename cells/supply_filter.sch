v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} 280 0 0 0 {name=p2 lab=vtia}
C {iopin.sym} 720 0 0 0 {name=p4 lab=vlatch}
C {iopin.sym} 1160 0 0 0 {name=p5 lab=vgd}
C {iopin.sym} -120 160 0 1 {name=p3 lab=vss}
N -120 -140 0 -140 {lab=vdd}
N 0 -140 0 -90 {lab=vdd}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=RS w=5e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=66}
T {66 Ohm at typical, a small drop at the slow
corners, where the self-biased inverters draw least} 60 -110 0 0 0.2 0.2 {}
N 0 -30 0 0 {lab=vtia}
N 0 0 160 0 {lab=vtia}
N 160 0 280 0 {lab=vtia}
N 160 0 160 30 {lab=vtia}
C {sg13g2_pr/cap_cmim.sym} 160 60 0 0 {name=CS model=cap_cmim w=50e-6 l=50e-6 m=24 spiceprefix=X}
T {90 pF, corner near 27 MHz with RS,
ripple on vtia cut about 4x at 100 MHz} 280 50 0 0 0.2 0.2 {}
N 160 90 160 160 {lab=vss}
N -120 160 160 160 {lab=vss}
N 0 -140 440 -140 {lab=vdd}
N 440 -140 440 -90 {lab=vdd}
C {sg13g2_pr/rppd.sym} 440 -60 0 0 {name=RL w=4e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=290}
T {hold latch rail, no DC load,
corner near 27 MHz like vtia} 500 -110 0 0 0.2 0.2 {}
N 440 -30 440 0 {lab=vlatch}
N 440 0 600 0 {lab=vlatch}
N 600 0 720 0 {lab=vlatch}
N 600 0 600 30 {lab=vlatch}
C {sg13g2_pr/cap_cmim.sym} 600 60 0 0 {name=CL model=cap_cmim w=58e-6 l=58e-6 m=4 spiceprefix=X}
T {20 pF: the top-up after a transfer
droops it too little to slow the switch} 720 50 0 0 0.2 0.2 {}
N 600 90 600 160 {lab=vss}
N 160 160 600 160 {lab=vss}
N 440 -140 880 -140 {lab=vdd}
N 880 -140 880 -90 {lab=vdd}
C {sg13g2_pr/rppd.sym} 880 -60 0 0 {name=RG w=20e-6 l=1.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=20}
T {gain-drop rail: 0.2 mA at low gain at slow_cold,
so little droop when the loads turn on
that the switch keeps its time} 940 -110 0 0 0.2 0.2 {}
N 880 -30 880 0 {lab=vgd}
N 880 0 1040 0 {lab=vgd}
N 1040 0 1160 0 {lab=vgd}
N 1040 0 1040 30 {lab=vgd}
C {sg13g2_pr/cap_cmim.sym} 1040 60 0 0 {name=CG model=cap_cmim w=58e-6 l=58e-6 m=30 spiceprefix=X}
T {150 pF, corner near 53 MHz with RG,
the headers' ripple cut about 2x} 1160 50 0 0 0.2 0.2 {}
N 1040 90 1040 160 {lab=vss}
N 600 160 1040 160 {lab=vss}
