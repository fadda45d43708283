* model characterisation: transfer, then ac at both gains, after the cells
.param vgain_high=0 vgain_low={vdd} track_on=0
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* high gain, transferred from low gain
ipd_high 0 iin_high dc 0 ac 1
vgain_high gain_high 0 {vgain_high}
vstart_high start_high 0 pulse(0 {vdd} 2n 100p 100p 10n 40n)
vtrack_high track_high 0 {track_on*vdd}
vpd_high pd_high 0 0
xhigh iin_high outp_high outn_high gain_high start_high track_high pd_high vdd afe_bench

* low gain, transferred from high gain
ipd_low 0 iin_low dc 0 ac 1
vgain_low gain_low 0 {vgain_low}
vstart_low start_low 0 pulse(0 {vdd} 2n 100p 100p 10n 40n)
vtrack_low track_low 0 {track_on*vdd}
vpd_low pd_low 0 0
xlow iin_low outp_low outn_low gain_low start_low track_low pd_low vdd afe_bench

.ic v(xhigh.xafe.xtia.hold)={vdd} v(xlow.xafe.xtia.hold)=0

.control
set num_threads=1
save v(xhigh.xafe.xtia.hold) v(xlow.xafe.xtia.hold)
tran 10p 20n
meas tran held_high find v(xhigh.xafe.xtia.hold) at=20n
meas tran held_low find v(xlow.xafe.xtia.hold) at=20n

* the transferred voltage, held by track in the operating point
alterparam vgain_high = $&held_high
alterparam vgain_low = $&held_low
alterparam track_on = 1
reset
save outp_high outn_high outp_low outn_low iin_high
op
* dark levels, the offsets in mV to keep their digits
let vcm_high = (v(outp_high) + v(outn_high)) / 2
let offset_high_mv = 1e3 * (v(outp_high) - v(outn_high))
let offset_low_mv = 1e3 * (v(outp_low) - v(outn_low))
let iin_high = v(iin_high)
echo "vcm_high = $&vcm_high"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "iin_high = $&iin_high"

ac dec 40 1meg 20g
let high_re = real(v(outp_high) - v(outn_high))
let high_im = imag(v(outp_high) - v(outn_high))
let low_re = real(v(outp_low) - v(outn_low))
let low_im = imag(v(outp_low) - v(outn_low))
set wr_singlescale
set wr_vecnames
wrdata char_ac.txt high_re high_im low_re low_im
.endc
