* model characterisation: one start edge each way, lit and dark copies, after the cells
* The prepared voltage is already on prep at the operating point, so the start
* edge can come early. Copies share no mismatch draw here (the bench runs no
* samples), so lit less dark gives the transimpedance in one run.
.param light_high=10u light_low=30u start_edge=4n
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vtrack track 0 0
vpd pd 0 0
vstart start_source 0 pulse(0 {vdd} {start_edge} 100p 100p 20n 200n)

* to high gain
vgain_high gain_high 0 0
ipd_high_lit 0 iin_high_lit dc {light_high}
ipd_high_dark 0 iin_high_dark dc 0
xhigh_lit iin_high_lit outp_high_lit outn_high_lit gain_high start_source track pd vdd afe_bench
xhigh_dark iin_high_dark outp_high_dark outn_high_dark gain_high start_source track pd vdd afe_bench

* to low gain
vgain_low gain_low 0 {vdd}
ipd_low_lit 0 iin_low_lit dc {light_low}
ipd_low_dark 0 iin_low_dark dc 0
xlow_lit iin_low_lit outp_low_lit outn_low_lit gain_low start_source track pd vdd afe_bench
xlow_dark iin_low_dark outp_low_dark outn_low_dark gain_low start_source track pd vdd afe_bench

* each copy holds the old gain
.ic v(xhigh_lit.xafe.xtia.hold)={vdd} v(xhigh_dark.xafe.xtia.hold)={vdd}
.ic v(xlow_lit.xafe.xtia.hold)=0 v(xlow_dark.xafe.xtia.hold)=0

.control
set num_threads=1
save vdd v(xhigh_lit.start) v(xhigh_lit.xafe.pulse)
save v(xhigh_lit.xafe.xtia.hold) v(xlow_lit.xafe.xtia.hold)
save outp_high_lit outn_high_lit outp_high_dark outn_high_dark
save outp_low_lit outn_low_lit outp_low_dark outn_low_dark
tran 5p 40n 0 20p
let start = v(xhigh_lit.start)
let pulse = v(xhigh_lit.xafe.pulse)
let hold_high = v(xhigh_lit.xafe.xtia.hold)
let hold_low = v(xlow_lit.xafe.xtia.hold)
let zt_high = (v(outp_high_lit) - v(outn_high_lit) - v(outp_high_dark) + v(outn_high_dark)) / 10u
let zt_low = (v(outp_low_lit) - v(outn_low_lit) - v(outp_low_dark) + v(outn_low_dark)) / 30u
set wr_singlescale
set wr_vecnames
wrdata char_switch.txt vdd start pulse hold_high hold_low zt_high zt_low
.endc
