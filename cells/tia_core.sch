v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iin}
C {opin.sym} -400 40 0 0 {name=p2 lab=tia_out}
C {opin.sym} -400 80 0 0 {name=p3 lab=tia_ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=prep}
C {ipin.sym} -400 160 0 0 {name=p5 lab=pulse}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pulse_b}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {main amplifier} -60 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l100 lab=vdm}
C {lab_pin.sym} -20 0 0 1 {name=l101 lab=pd}
C {lab_pin.sym} 20 -30 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vdd}
T {power-down header, 30 mV drop} 50 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP1 l=0.13u w=68u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l104 lab=tia_out}
C {lab_pin.sym} 340 0 0 1 {name=l105 lab=iin}
C {lab_pin.sym} 380 -30 0 0 {name=l106 lab=vdm}
C {lab_pin.sym} 380 0 0 0 {name=l107 lab=vdm}
T {gm 17 mS with MN1 at 1.2 mA} 410 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN1 l=0.3u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l108 lab=tia_out}
C {lab_pin.sym} 700 0 0 1 {name=l109 lab=iin}
C {lab_pin.sym} 740 30 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l111 lab=vss}
T {L 0.3u pulls the trip point to 0.54 V} 770 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RF w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l112 lab=tia_out}
C {lab_pin.sym} 1080 30 0 0 {name=l113 lab=iin}
T {2.0 kOhm keeps Zt above 1.55k at fast_hot} 1130 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CO model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l114 lab=tia_out}
C {lab_pin.sym} 1440 30 0 0 {name=l115 lab=vss}
T {120 fF lifts the fast_hot loop Q to 0.6} 1490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MF l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l116 lab=tia_out}
C {lab_pin.sym} -20 260 0 1 {name=l117 lab=hold}
C {lab_pin.sym} 20 290 0 0 {name=l118 lab=iin}
C {lab_pin.sym} 20 260 0 0 {name=l119 lab=vss}
T {low gain: Zt 92 Ohm at slow_cold} 50 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MPG l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l120 lab=vgm}
C {lab_pin.sym} 340 260 0 1 {name=l121 lab=hold_b}
C {lab_pin.sym} 380 230 0 0 {name=l122 lab=vdm}
C {lab_pin.sym} 380 260 0 0 {name=l123 lab=vdm}
T {gain-drop enable, off at high gain} 410 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPL l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l124 lab=tia_out}
C {lab_pin.sym} 700 260 0 1 {name=l125 lab=tia_out}
C {lab_pin.sym} 740 230 0 0 {name=l126 lab=vgm}
C {lab_pin.sym} 740 260 0 0 {name=l127 lab=vdm}
T {gain-drop load, open-loop gain near 3.5} 770 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MNL l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l128 lab=tia_out}
C {lab_pin.sym} 1060 260 0 1 {name=l129 lab=tia_out}
C {lab_pin.sym} 1100 290 0 0 {name=l130 lab=sgm}
C {lab_pin.sym} 1100 260 0 0 {name=l131 lab=vss}
T {L 0.3u, same trip point as MN1} 1130 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MNG l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l132 lab=sgm}
C {lab_pin.sym} 1420 260 0 1 {name=l133 lab=hold}
C {lab_pin.sym} 1460 290 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l135 lab=vss}
T {gain-drop enable, off at high gain} 1490 210 0 0 0.2 0.2 {}
T {replica, half scale} -60 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPHR l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l136 lab=vdr}
C {lab_pin.sym} -20 520 0 1 {name=l137 lab=pd}
C {lab_pin.sym} 20 490 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l139 lab=vdd}
T {half of MPH} 50 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MP1R l=0.13u w=34u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l140 lab=tia_ref}
C {lab_pin.sym} 340 520 0 1 {name=l141 lab=inr}
C {lab_pin.sym} 380 490 0 0 {name=l142 lab=vdr}
C {lab_pin.sym} 380 520 0 0 {name=l143 lab=vdr}
T {half of MP1} 410 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MN1R l=0.3u w=22u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l144 lab=tia_ref}
C {lab_pin.sym} 700 520 0 1 {name=l145 lab=inr}
C {lab_pin.sym} 740 550 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l147 lab=vss}
T {half of MN1} 770 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=RFR w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 490 0 0 {name=l148 lab=tia_ref}
C {lab_pin.sym} 1080 550 0 0 {name=l149 lab=inr}
T {twice RF} 1130 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 520 0 0 {name=CPDR model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l150 lab=inr}
C {lab_pin.sym} 1440 550 0 0 {name=l151 lab=vss}
T {0.25 pF, half the photodiode} 1490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=COR model=cap_cmim w=6.364e-6 l=6.364e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l152 lab=tia_ref}
C {lab_pin.sym} 0 810 0 0 {name=l153 lab=vss}
T {half of CO} 50 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MFR l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l154 lab=tia_ref}
C {lab_pin.sym} 340 780 0 1 {name=l155 lab=hold}
C {lab_pin.sym} 380 810 0 0 {name=l156 lab=inr}
C {lab_pin.sym} 380 780 0 0 {name=l157 lab=vss}
T {half of MF} 410 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=MPGR l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l158 lab=vgr}
C {lab_pin.sym} 700 780 0 1 {name=l159 lab=hold_b}
C {lab_pin.sym} 740 750 0 0 {name=l160 lab=vdr}
C {lab_pin.sym} 740 780 0 0 {name=l161 lab=vdr}
T {half of MPG} 770 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=MPLR l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 0 {name=l162 lab=tia_ref}
C {lab_pin.sym} 1060 780 0 1 {name=l163 lab=tia_ref}
C {lab_pin.sym} 1100 750 0 0 {name=l164 lab=vgr}
C {lab_pin.sym} 1100 780 0 0 {name=l165 lab=vdr}
T {half of MPL} 1130 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MNLR l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l166 lab=tia_ref}
C {lab_pin.sym} 1420 780 0 1 {name=l167 lab=tia_ref}
C {lab_pin.sym} 1460 810 0 0 {name=l168 lab=sgr}
C {lab_pin.sym} 1460 780 0 0 {name=l169 lab=vss}
T {half of MNL} 1490 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNGR l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l170 lab=sgr}
C {lab_pin.sym} -20 1040 0 1 {name=l171 lab=hold}
C {lab_pin.sym} 20 1070 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l173 lab=vss}
T {half of MNG} 50 990 0 0 0.2 0.2 {}
T {hold switch and capacitor} 300 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 0 {name=l174 lab=prep}
C {lab_pin.sym} 340 1040 0 1 {name=l175 lab=pulse}
C {lab_pin.sym} 380 1070 0 0 {name=l176 lab=hold}
C {lab_pin.sym} 380 1040 0 0 {name=l177 lab=vss}
T {passes 0 V, 1% in 0.5 ns at slow_cold} 410 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=MSP l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l178 lab=prep}
C {lab_pin.sym} 700 1040 0 1 {name=l179 lab=pulse_b}
C {lab_pin.sym} 740 1010 0 0 {name=l180 lab=hold}
C {lab_pin.sym} 740 1040 0 0 {name=l181 lab=vdd}
T {passes vdd, 1% in 0.5 ns at slow_cold} 770 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 1060 1040 0 1 {name=l183 lab=pulse_b}
C {lab_pin.sym} 1100 1070 0 0 {name=l184 lab=hold}
C {lab_pin.sym} 1100 1040 0 0 {name=l185 lab=vss}
T {half-size dummy against injection} 1130 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1040 0 0 {name=MDP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l186 lab=hold}
C {lab_pin.sym} 1420 1040 0 1 {name=l187 lab=pulse}
C {lab_pin.sym} 1460 1010 0 0 {name=l188 lab=hold}
C {lab_pin.sym} 1460 1040 0 0 {name=l189 lab=vdd}
T {half-size dummy against injection} 1490 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CH model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l190 lab=hold}
C {lab_pin.sym} 0 1330 0 0 {name=l191 lab=vss}
T {Chold 0.37 pF with gates; the latch restores the 2% sharing loss} 50 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MPI l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 0 {name=l192 lab=hold_b}
C {lab_pin.sym} 340 1300 0 1 {name=l193 lab=hold}
C {lab_pin.sym} 380 1270 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l195 lab=vdd}
T {latch sense, drives the gain-drop headers fast} 410 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MNI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l196 lab=hold_b}
C {lab_pin.sym} 700 1300 0 1 {name=l197 lab=hold}
C {lab_pin.sym} 740 1330 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 740 1300 0 0 {name=l199 lab=vss}
T {latch sense, drives the gain-drop headers fast} 770 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1300 0 0 {name=MPW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1330 0 0 {name=l400 lab=hold}
C {lab_pin.sym} 1060 1300 0 1 {name=l401 lab=hold_b}
C {lab_pin.sym} 1100 1270 0 0 {name=l402 lab=vdd}
C {lab_pin.sym} 1100 1300 0 0 {name=l403 lab=vdd}
T {latch feedback, the switch overrides it} 1130 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MNW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 0 {name=l404 lab=hold}
C {lab_pin.sym} 1420 1300 0 1 {name=l405 lab=hold_b}
C {lab_pin.sym} 1460 1330 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 1460 1300 0 0 {name=l407 lab=vss}
T {latch feedback, the switch overrides it} 1490 1250 0 0 0.2 0.2 {}
