v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=iin}
C {opin.sym} 1500 -40 0 0 {name=p2 lab=tia_out}
C {opin.sym} 1500 1160 0 0 {name=p3 lab=tia_ref}
C {ipin.sym} -200 2000 0 0 {name=p4 lab=prep}
C {ipin.sym} -200 2060 0 0 {name=p5 lab=pulse}
C {ipin.sym} -200 1960 0 0 {name=p6 lab=pulse_b}
C {ipin.sym} -200 -520 0 0 {name=p7 lab=pd}
C {iopin.sym} 480 -480 0 0 {name=p8 lab=vtia}
C {iopin.sym} 1520 1950 0 1 {name=p11 lab=vlatch}
C {iopin.sym} -200 -560 0 1 {name=p12 lab=vgd}
C {iopin.sym} -200 -620 0 1 {name=p9 lab=vdd}
C {iopin.sym} 200 2440 0 1 {name=p10 lab=vss}
T {main TIA} -200 -660 0 0 0.4 0.4 {}
T {gain-drop load} 1000 -660 0 0 0.4 0.4 {}
N -200 -560 1020 -560 {lab=vgd}
N -200 -520 220 -520 {lab=pd}
N 220 -520 940 -520 {lab=pd}
N 220 -520 220 -300 {lab=pd}
N 220 -300 280 -300 {lab=pd}
N 320 -480 480 -480 {lab=vtia}
N 320 -480 320 -360 {lab=vtia}
N 320 -360 320 -330 {lab=vtia}
N 320 -300 360 -300 {lab=vtia}
N 360 -300 360 -360 {lab=vtia}
N 360 -360 320 -360 {lab=vtia}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPH l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {power-down header on the filtered supply,
30 mV drop at typical} 380 -340 0 0 0.2 0.2 {}
N 320 -270 320 -210 {lab=vdm}
N 320 -210 320 -170 {lab=vdm}
N 320 -140 360 -140 {lab=vdm}
N 360 -140 360 -210 {lab=vdm}
N 360 -210 320 -210 {lab=vdm}
C {lab_wire.sym} 320 -240 0 0 {name=l1 lab=vdm}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=MP1 l=0.13u w=68u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
T {self-biased inverter,
gm 17 mS at 1.2 mA} 380 -180 0 0 0.2 0.2 {}
N 320 -110 320 -40 {lab=tia_out}
N 320 -40 320 30 {lab=tia_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN1 l=0.3u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 um avoids the short-channel
roll-up, trip point near 0.5 V} 380 20 0 0 0.2 0.2 {}
N 280 -140 240 -140 {lab=iin}
N 240 -140 240 -40 {lab=iin}
N 240 -40 240 60 {lab=iin}
N 240 60 280 60 {lab=iin}
N -200 -40 0 -40 {lab=iin}
N 0 -40 240 -40 {lab=iin}
N 320 60 360 60 {lab=vss}
N 360 60 360 120 {lab=vss}
N 360 120 320 120 {lab=vss}
N 320 90 320 120 {lab=vss}
N 320 120 320 500 {lab=vss}
N 320 -40 700 -40 {lab=tia_out}
N 700 -40 920 -40 {lab=tia_out}
N 920 -40 1020 -40 {lab=tia_out}
N 1020 -40 1500 -40 {lab=tia_out}
N 0 -40 0 180 {lab=iin}
N 0 180 0 380 {lab=iin}
N 0 180 390 180 {lab=iin}
N 0 380 390 380 {lab=iin}
C {sg13g2_pr/rppd.sym} 420 180 1 0 {name=RF w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.0k}
T {2.0 kOhm keeps the TIA above 1.55 kOhm
where rppd runs 10% low} 460 110 0 0 0.2 0.2 {}
N 450 180 700 180 {lab=tia_out}
N 700 -40 700 180 {lab=tia_out}
N 700 180 700 380 {lab=tia_out}
N 700 380 450 380 {lab=tia_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 1 0 {name=MF l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {24 um keeps the strong burst under 300 Ohm
at sf cold; wider loads the input} 490 390 0 0 0.2 0.2 {}
N 420 380 420 500 {lab=vss}
N 420 340 420 300 {lab=hold}
N 420 300 800 300 {lab=hold}
N 800 300 940 300 {lab=hold}
N 940 300 940 200 {lab=hold}
N 940 200 980 200 {lab=hold}
C {lab_pin.sym} 800 300 0 0 {name=l2 lab=hold}
N 280 500 320 500 {lab=vss}
N 320 500 420 500 {lab=vss}
N 420 500 1020 500 {lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l3 lab=vss}
N 1020 -560 1020 -460 {lab=vgd}
N 1020 -460 1020 -430 {lab=vgd}
N 1020 -400 1060 -400 {lab=vgd}
N 1060 -400 1060 -460 {lab=vgd}
N 1060 -460 1020 -460 {lab=vgd}
N 940 -520 940 -400 {lab=pd}
N 940 -400 980 -400 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPHG l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header on vgd, a filtered rail of its own:
its load current stays off vtia, so vtia holds
across gains, and its ripple stays off tia_out} 1080 -440 0 0 0.2 0.2 {}
N 1020 -370 1020 -330 {lab=vdm_g}
N 1020 -330 1020 -290 {lab=vdm_g}
N 1020 -260 1060 -260 {lab=vdm_g}
N 1060 -330 1060 -260 {lab=vdm_g}
N 1060 -330 1020 -330 {lab=vdm_g}
N 1060 -260 1060 -120 {lab=vdm_g}
N 1060 -120 1020 -120 {lab=vdm_g}
C {lab_wire.sym} 1020 -310 0 0 {name=l4 lab=vdm_g}
N 980 -260 920 -260 {lab=hold_b}
C {lab_pin.sym} 920 -260 0 0 {name=l5 lab=hold_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=MPG l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain-drop enable, off at high gain} 1080 -280 0 0 0.2 0.2 {}
N 1020 -230 1020 -150 {lab=vgm}
C {lab_wire.sym} 1020 -190 0 0 {name=l6 lab=vgm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MPL l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {shorted inverter at the trip point,
open-loop gain under 3 at low gain, sized for the sf cold crossing} 1080 -140 0 0 0.2 0.2 {}
N 1020 -90 1020 -40 {lab=tia_out}
N 1020 -40 1020 30 {lab=tia_out}
N 980 -120 920 -120 {lab=tia_out}
N 920 -120 920 -40 {lab=tia_out}
N 920 -40 920 60 {lab=tia_out}
N 920 60 980 60 {lab=tia_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MNL l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorted inverter, L 0.3 um as MN1} 1080 40 0 0 0.2 0.2 {}
N 1020 90 1020 170 {lab=sgm}
C {lab_wire.sym} 1020 130 0 0 {name=l7 lab=sgm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNG l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain-drop enable on the hold node} 1080 180 0 0 0.2 0.2 {}
N 1020 60 1060 60 {lab=vss}
N 1060 60 1060 200 {lab=vss}
N 1060 200 1020 200 {lab=vss}
N 1060 200 1060 260 {lab=vss}
N 1060 260 1020 260 {lab=vss}
N 1020 230 1020 260 {lab=vss}
N 1020 260 1020 500 {lab=vss}
T {replica TIA, a copy of the main one for supply rejection and matched layout} -200 560 0 0 0.4 0.4 {}
N 200 640 1020 640 {lab=vgd}
C {lab_pin.sym} 200 640 0 0 {name=l8 lab=vgd}
N 160 680 220 680 {lab=pd}
N 220 680 940 680 {lab=pd}
N 220 680 220 900 {lab=pd}
N 220 900 280 900 {lab=pd}
C {lab_pin.sym} 160 680 0 0 {name=l9 lab=pd}
N 320 720 480 720 {lab=vtia}
N 320 720 320 840 {lab=vtia}
N 320 840 320 870 {lab=vtia}
N 320 900 360 900 {lab=vtia}
N 360 900 360 840 {lab=vtia}
N 360 840 320 840 {lab=vtia}
C {lab_pin.sym} 480 720 0 1 {name=l10 lab=vtia}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPHR l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MPH} 380 860 0 0 0.2 0.2 {}
N 320 930 320 990 {lab=vdr}
N 320 990 320 1030 {lab=vdr}
N 320 1060 360 1060 {lab=vdr}
N 360 1060 360 990 {lab=vdr}
N 360 990 320 990 {lab=vdr}
C {lab_wire.sym} 320 960 0 0 {name=l11 lab=vdr}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1060 0 0 {name=MP1R l=0.13u w=68u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MP1} 380 1020 0 0 0.2 0.2 {}
N 320 1090 320 1160 {lab=tia_ref}
N 320 1160 320 1230 {lab=tia_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1260 0 0 {name=MN1R l=0.3u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN1} 380 1220 0 0 0.2 0.2 {}
N 280 1060 240 1060 {lab=inr}
N 240 1060 240 1160 {lab=inr}
N 240 1160 240 1260 {lab=inr}
N 240 1260 280 1260 {lab=inr}
N -120 1160 0 1160 {lab=inr}
N 0 1160 240 1160 {lab=inr}
C {lab_wire.sym} -60 1160 0 0 {name=l12 lab=inr}
N -120 1160 -120 1190 {lab=inr}
C {sg13g2_pr/cap_cmim.sym} -120 1220 0 0 {name=CPDR model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {18.2 um square, 0.5 pF,
stands in for the
photodiode and its pad} -100 1270 0 0 0.2 0.2 {}
N -120 1250 -120 1700 {lab=vss}
N 320 1260 360 1260 {lab=vss}
N 360 1260 360 1320 {lab=vss}
N 360 1320 320 1320 {lab=vss}
N 320 1290 320 1320 {lab=vss}
N 320 1320 320 1700 {lab=vss}
N 320 1160 700 1160 {lab=tia_ref}
N 700 1160 920 1160 {lab=tia_ref}
N 920 1160 1020 1160 {lab=tia_ref}
N 1020 1160 1500 1160 {lab=tia_ref}
N 0 1160 0 1380 {lab=inr}
N 0 1380 0 1580 {lab=inr}
N 0 1380 390 1380 {lab=inr}
N 0 1580 390 1580 {lab=inr}
C {sg13g2_pr/rppd.sym} 420 1380 1 0 {name=RFR w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.0k}
T {copy of RF} 460 1320 0 0 0.2 0.2 {}
N 450 1380 700 1380 {lab=tia_ref}
N 700 1160 700 1380 {lab=tia_ref}
N 700 1380 700 1580 {lab=tia_ref}
N 700 1580 450 1580 {lab=tia_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 1 0 {name=MFR l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MF} 490 1590 0 0 0.2 0.2 {}
N 420 1580 420 1700 {lab=vss}
N 420 1540 420 1500 {lab=hold}
N 420 1500 800 1500 {lab=hold}
N 800 1500 940 1500 {lab=hold}
N 940 1500 940 1400 {lab=hold}
N 940 1400 980 1400 {lab=hold}
C {lab_pin.sym} 800 1500 0 0 {name=l13 lab=hold}
N -160 1700 -120 1700 {lab=vss}
N -120 1700 320 1700 {lab=vss}
N 320 1700 420 1700 {lab=vss}
N 420 1700 1020 1700 {lab=vss}
C {lab_pin.sym} -160 1700 0 0 {name=l14 lab=vss}
N 1020 640 1020 740 {lab=vgd}
N 1020 740 1020 770 {lab=vgd}
N 1020 800 1060 800 {lab=vgd}
N 1060 800 1060 740 {lab=vgd}
N 1060 740 1020 740 {lab=vgd}
N 940 680 940 800 {lab=pd}
N 940 800 980 800 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPHGR l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MPHG} 1080 760 0 0 0.2 0.2 {}
N 1020 830 1020 870 {lab=vdr_g}
N 1020 870 1020 910 {lab=vdr_g}
N 1020 940 1060 940 {lab=vdr_g}
N 1060 870 1060 940 {lab=vdr_g}
N 1060 870 1020 870 {lab=vdr_g}
N 1060 940 1060 1080 {lab=vdr_g}
N 1060 1080 1020 1080 {lab=vdr_g}
C {lab_wire.sym} 1020 890 0 0 {name=l15 lab=vdr_g}
N 980 940 920 940 {lab=hold_b}
C {lab_pin.sym} 920 940 0 0 {name=l16 lab=hold_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 940 0 0 {name=MPGR l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MPG} 1080 920 0 0 0.2 0.2 {}
N 1020 970 1020 1050 {lab=vgr}
C {lab_wire.sym} 1020 1010 0 0 {name=l17 lab=vgr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1080 0 0 {name=MPLR l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MPL} 1080 1060 0 0 0.2 0.2 {}
N 1020 1110 1020 1160 {lab=tia_ref}
N 1020 1160 1020 1230 {lab=tia_ref}
N 980 1080 920 1080 {lab=tia_ref}
N 920 1080 920 1160 {lab=tia_ref}
N 920 1160 920 1260 {lab=tia_ref}
N 920 1260 980 1260 {lab=tia_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=MNLR l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MNL} 1080 1240 0 0 0.2 0.2 {}
N 1020 1290 1020 1370 {lab=sgr}
C {lab_wire.sym} 1020 1330 0 0 {name=l18 lab=sgr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MNGR l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MNG} 1080 1380 0 0 0.2 0.2 {}
N 1020 1260 1060 1260 {lab=vss}
N 1060 1260 1060 1400 {lab=vss}
N 1060 1400 1020 1400 {lab=vss}
N 1060 1400 1060 1460 {lab=vss}
N 1060 1460 1020 1460 {lab=vss}
N 1020 1430 1020 1460 {lab=vss}
N 1020 1460 1020 1700 {lab=vss}
T {hold switch} -200 1820 0 0 0.4 0.4 {}
T {latch} 1140 1820 0 0 0.4 0.4 {}
N 200 1920 560 1920 {lab=vdd}
N 560 1920 760 1920 {lab=vdd}
N 760 1920 1220 1920 {lab=vdd}
N 1220 1920 1620 1920 {lab=vdd}
N 1620 1920 1660 1920 {lab=vdd}
C {lab_pin.sym} 200 1920 0 0 {name=l19 lab=vdd}
N 200 2440 360 2440 {lab=vss}
N 360 2440 760 2440 {lab=vss}
N 760 2440 960 2440 {lab=vss}
N 960 2440 1220 2440 {lab=vss}
N 1220 2440 1620 2440 {lab=vss}
N 1620 2440 1660 2440 {lab=vss}
N -200 2000 320 2000 {lab=prep}
N 320 2000 520 2000 {lab=prep}
N 320 2000 320 2030 {lab=prep}
N 520 2000 520 2030 {lab=prep}
N -200 2060 280 2060 {lab=pulse}
N -200 1960 440 1960 {lab=pulse_b}
N 440 1960 440 2060 {lab=pulse_b}
N 440 2060 480 2060 {lab=pulse_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2060 0 0 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2060 2 1 {name=MSP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSN passes prep to hold,
8 um settle it within
the pulse at slow_cold} 160 2200 0 0 0.2 0.2 {}
T {MSP twice MSN
for the holes} 400 2270 0 0 0.2 0.2 {}
N 320 2060 360 2060 {lab=vss}
N 360 2060 360 2440 {lab=vss}
N 520 2060 560 2060 {lab=vdd}
N 560 2060 560 1920 {lab=vdd}
N 320 2090 320 2140 {lab=hold}
N 320 2140 520 2140 {lab=hold}
N 520 2090 520 2140 {lab=hold}
N 520 2140 720 2140 {lab=hold}
N 720 2140 800 2140 {lab=hold}
N 800 2140 960 2140 {lab=hold}
N 960 2140 1140 2140 {lab=hold}
C {lab_wire.sym} 880 2140 0 0 {name=l20 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2060 2 1 {name=MDP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 2090 720 2140 {lab=hold}
N 720 2030 720 2000 {lab=hold}
N 720 2000 800 2000 {lab=hold}
N 800 2000 800 2140 {lab=hold}
N 720 2060 760 2060 {lab=vdd}
N 760 2060 760 1920 {lab=vdd}
N 680 2060 640 2060 {lab=pulse}
C {lab_pin.sym} 640 2060 0 0 {name=l21 lab=pulse}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2220 0 0 {name=MDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 2140 720 2190 {lab=hold}
N 720 2250 720 2280 {lab=hold}
N 720 2280 800 2280 {lab=hold}
N 800 2140 800 2280 {lab=hold}
N 720 2220 760 2220 {lab=vss}
N 760 2220 760 2440 {lab=vss}
N 680 2220 640 2220 {lab=pulse_b}
C {lab_pin.sym} 640 2220 0 0 {name=l22 lab=pulse_b}
T {MDP half of MSP, shorted,
takes its injected charge} 580 2330 0 0 0.2 0.2 {}
T {MDN half of MSN, shorted} 580 2390 0 0 0.2 0.2 {}
N 960 2140 960 2170 {lab=hold}
C {sg13g2_pr/cap_cmim.sym} 960 2200 0 0 {name=CH model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {6 um square, small, so the
20 pF on prep loses about
1.5% of the step in sharing} 980 2250 0 0 0.2 0.2 {}
N 960 2230 960 2440 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2060 0 0 {name=MPI l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2220 0 0 {name=MNI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MPI senses hold from vdd,
drives the gain-drop enables} 1290 2030 0 0 0.2 0.2 {}
T {MNI half of MPI} 1290 2230 0 0 0.2 0.2 {}
N 1180 2060 1140 2060 {lab=hold}
N 1140 2060 1140 2140 {lab=hold}
N 1140 2140 1140 2220 {lab=hold}
N 1140 2220 1180 2220 {lab=hold}
N 1220 1920 1220 2000 {lab=vdd}
N 1220 2000 1220 2030 {lab=vdd}
N 1220 2060 1260 2060 {lab=vdd}
N 1260 2060 1260 2000 {lab=vdd}
N 1260 2000 1220 2000 {lab=vdd}
N 1220 2250 1220 2280 {lab=vss}
N 1220 2280 1220 2440 {lab=vss}
N 1220 2220 1260 2220 {lab=vss}
N 1260 2220 1260 2280 {lab=vss}
N 1260 2280 1220 2280 {lab=vss}
N 1220 2090 1220 2140 {lab=hold_b}
N 1220 2140 1220 2190 {lab=hold_b}
N 1220 2140 1540 2140 {lab=hold_b}
C {lab_wire.sym} 1400 2140 0 0 {name=l23 lab=hold_b}
N 1520 1950 1620 1950 {lab=vlatch}
N 1620 1980 1660 1980 {lab=vdd}
N 1620 2080 1660 2080 {lab=vdd}
N 1660 1920 1660 1980 {lab=vdd}
N 1660 1980 1660 2080 {lab=vdd}
N 1580 1980 1500 1980 {lab=pulse}
C {lab_pin.sym} 1500 1980 0 0 {name=l24 lab=pulse}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1980 0 0 {name=MPE l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 2010 1620 2050 {lab=pw}
C {lab_wire.sym} 1620 2030 0 0 {name=l25 lab=pw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=MPW l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 2080 1540 2080 {lab=hold_b}
N 1540 2080 1540 2140 {lab=hold_b}
N 1540 2140 1540 2200 {lab=hold_b}
N 1540 2200 1580 2200 {lab=hold_b}
N 1620 2110 1620 2140 {lab=hold}
N 1620 2140 1620 2170 {lab=hold}
N 1620 2140 1720 2140 {lab=hold}
C {lab_pin.sym} 1720 2140 0 1 {name=l26 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=MNW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 2230 1620 2270 {lab=nw}
C {lab_wire.sym} 1620 2250 0 0 {name=l27 lab=nw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2300 0 0 {name=MNE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 2300 1500 2300 {lab=pulse_b}
C {lab_pin.sym} 1500 2300 0 0 {name=l28 lab=pulse_b}
N 1620 2330 1620 2440 {lab=vss}
N 1620 2200 1660 2200 {lab=vss}
N 1620 2300 1660 2300 {lab=vss}
N 1660 2200 1660 2300 {lab=vss}
N 1660 2300 1660 2440 {lab=vss}
T {MPE off during the pulse, from vlatch,
the latch's own quiet rail} 1700 1960 0 0 0.2 0.2 {}
T {MPW feedback pull-up, 12 um restores
the rail after the pulse at slow_cold} 1700 2060 0 0 0.2 0.2 {}
T {MNW feedback pull-down} 1700 2180 0 0 0.2 0.2 {}
T {MNE off during the pulse, so the
switch never fights the latch} 1700 2280 0 0 0.2 0.2 {}
