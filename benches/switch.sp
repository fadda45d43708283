* romtia_afe gain switch by prepare and hold, both directions
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param light_high=10u light_low=30u vgain_check=0 track_check=0 track_switch=0
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* to high gain: lit and dark copies
ipd_high_lit 0 iin_high_lit dc {light_high}
ipd_high_dark 0 iin_high_dark dc 0
vgain_high gain_high 0 0
vstart_high start_high_source 0 pulse(0 {vdd} 5n 100p 100p 20n 60n)
vtrack_high track_high 0 {track_switch*vdd}
vpd_high pd_high 0 0
xhigh_lit iin_high_lit outp_high_lit outn_high_lit gain_high start_high_source track_high pd_high vdd afe_bench
xhigh_dark iin_high_dark outp_high_dark outn_high_dark gain_high start_high_source track_high pd_high vdd afe_bench

* to low gain: lit and dark copies
ipd_low_lit 0 iin_low_lit dc {light_low}
ipd_low_dark 0 iin_low_dark dc 0
vgain_low gain_low 0 {vdd}
vstart_low start_low_source 0 pulse(0 {vdd} 5n 100p 100p 20n 60n)
vtrack_low track_low 0 {track_switch*vdd}
vpd_low pd_low 0 0
xlow_lit iin_low_lit outp_low_lit outn_low_lit gain_low start_low_source track_low pd_low vdd afe_bench
xlow_dark iin_low_dark outp_low_dark outn_low_dark gain_low start_low_source track_low pd_low vdd afe_bench

* small-signal check of the final low gain, held by track
ipd_check 0 iin_check dc 0 ac 1
vgain_check gain_check 0 {vgain_check}
vtrack_check track_check 0 {track_check*vdd}
xcheck iin_check outp_check outn_check gain_check 0 track_check 0 vdd afe_bench

* each copy starts at the other gain
.ic v(xhigh_lit.xafe.xtia.hold)={vdd} v(xhigh_dark.xafe.xtia.hold)={vdd}
.ic v(xlow_lit.xafe.xtia.hold)=0 v(xlow_dark.xafe.xtia.hold)=0
.ic v(xcheck.xafe.xtia.hold)=0

.control
set num_threads=1
save vdd v(xhigh_lit.start) v(xlow_lit.start)
save outp_high_lit outn_high_lit outp_high_dark outn_high_dark
save outp_low_lit outn_low_lit outp_low_dark outn_low_dark v(xlow_lit.xafe.xtia.hold)
tran 5p 40n
let start_high = v(xhigh_lit.start)
let start_low = v(xlow_lit.start)
let zt_high = (v(outp_high_lit) - v(outn_high_lit) - v(outp_high_dark) + v(outn_high_dark)) / @ipd_high_lit[dc]
let zt_low = (v(outp_low_lit) - v(outn_low_lit) - v(outp_low_dark) + v(outn_low_dark)) / @ipd_low_lit[dc]
set wr_singlescale
set wr_vecnames
wrdata switch.txt vdd start_high start_low zt_high zt_low
meas tran held_low find v(xlow_lit.xafe.xtia.hold) at=40n
meas tran zt_low_final avg zt_low from=38n to=40n

* the switch copies' hold nodes float in DC, so close their switches too
alterparam vgain_check = $&held_low
alterparam track_check = 1
alterparam track_switch = 1
reset
save all
ac dec 10 1meg 100meg
let zt_check = mag(v(outp_check) - v(outn_check))
meas ac zt_low_ac find zt_check at=10meg
let low_vs_ac_pct = 100 * abs(tran1.zt_low_final / zt_low_ac - 1)
echo "low_vs_ac_pct = $&low_vs_ac_pct"
.endc
.end
