* romtia_afe wake-up after 1 us of power-down, each gain held
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param light=10u
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpd pd_source 0 pwl(0 0 40n 0 40.1n {vdd} 1040n {vdd} 1040.1n 0)
vstart start_source 0 0
vtrack track_source 0 0

* high gain held, low gain on vgain through the power-down
vgain_high gain_high 0 {vdd}
ipd_high_lit 0 iin_high_lit dc {light}
ipd_high_dark 0 iin_high_dark dc 0
xhigh_lit iin_high_lit outp_high_lit outn_high_lit gain_high start_source track_source pd_source vdd afe_bench
xhigh_dark iin_high_dark outp_high_dark outn_high_dark gain_high start_source track_source pd_source vdd afe_bench

* low gain held, high gain on vgain
vgain_low gain_low 0 0
ipd_low_lit 0 iin_low_lit dc {light}
ipd_low_dark 0 iin_low_dark dc 0
xlow_lit iin_low_lit outp_low_lit outn_low_lit gain_low start_source track_source pd_source vdd afe_bench
xlow_dark iin_low_dark outp_low_dark outn_low_dark gain_low start_source track_source pd_source vdd afe_bench

.ic v(xhigh_lit.xafe.xtia.hold)=0 v(xhigh_dark.xafe.xtia.hold)=0
.ic v(xlow_lit.xafe.xtia.hold)={vdd} v(xlow_dark.xafe.xtia.hold)={vdd}

.control
set num_threads=1
save vdd v(xhigh_lit.pd)
save outp_high_lit outn_high_lit outp_high_dark outn_high_dark
save outp_low_lit outn_low_lit outp_low_dark outn_low_dark
save v(xhigh_lit.xafe.xtia.hold) v(xlow_lit.xafe.xtia.hold)

* bounded step through the microsecond of power-down
tran 20p 1100n 0 1n
let pd = v(xhigh_lit.pd)
let zt_high = (v(outp_high_lit) - v(outn_high_lit) - v(outp_high_dark) + v(outn_high_dark)) / @ipd_high_lit[dc]
let zt_low = (v(outp_low_lit) - v(outn_low_lit) - v(outp_low_dark) + v(outn_low_dark)) / @ipd_low_lit[dc]
set wr_singlescale
set wr_vecnames
wrdata wake.txt vdd pd zt_high zt_low

meas tran hold_high_before find v(xhigh_lit.xafe.xtia.hold) at=39n
meas tran hold_high_after find v(xhigh_lit.xafe.xtia.hold) at=1040n
meas tran hold_low_before find v(xlow_lit.xafe.xtia.hold) at=39n
meas tran hold_low_after find v(xlow_lit.xafe.xtia.hold) at=1040n
let hold_high_change_mv = 1e3 * (hold_high_after - hold_high_before)
let hold_low_change_mv = 1e3 * (hold_low_after - hold_low_before)
echo "hold_high_change_mv = $&hold_high_change_mv"
echo "hold_low_change_mv = $&hold_low_change_mv"
.endc
.end
