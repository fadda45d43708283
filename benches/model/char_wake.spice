* model characterisation: wake-up from a short power-down at high gain, after the cells
* The model takes only the wake-up time constant, so 40 ns of power-down serve
* here in place of the microsecond of the wake bench.
.param light=10u
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpd pd_source 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
vstart start_source 0 0
vtrack track_source 0 0
vgain gain 0 0
ipd_lit 0 iin_lit dc {light}
ipd_dark 0 iin_dark dc 0
xlit iin_lit outp_lit outn_lit gain start_source track_source pd_source vdd afe_bench
xdark iin_dark outp_dark outn_dark gain start_source track_source pd_source vdd afe_bench

.ic v(xlit.xafe.xtia.hold)=0 v(xdark.xafe.xtia.hold)=0

.control
set num_threads=1
save vdd v(xlit.pd) outp_lit outn_lit outp_dark outn_dark
tran 10p 100n 0 50p
let pd = v(xlit.pd)
let zt = (v(outp_lit) - v(outn_lit) - v(outp_dark) + v(outn_dark)) / 10u
let common = (v(outp_dark) + v(outn_dark)) / 2
set wr_singlescale
set wr_vecnames
wrdata char_wake.txt vdd pd zt common
.endc
