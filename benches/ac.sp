* romtia_afe transimpedance, bandwidth and TIA peaking at both gains
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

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
echo "hold_high_v = $&held_high"
echo "hold_low_v = $&held_low"

* the transferred voltage, held by track in the operating point
alterparam vgain_high = $&held_high
alterparam vgain_low = $&held_low
alterparam track_on = 1
reset
save all
op
* one figure for each gain, and the row holds both
let offset_high = 1e3 * abs(v(xhigh.xafe.xtia.hold) - tran1.held_high)
let offset_low = 1e3 * abs(v(xlow.xafe.xtia.hold) - tran1.held_low)
echo "hold_offset_mv = $&offset_high"
echo "hold_offset_mv = $&offset_low"

ac dec 50 1meg 20g
let zt_high = mag(v(outp_high) - v(outn_high))
let zt_low = mag(v(outp_low) - v(outn_low))
* TIA output against its replica: the shared supply filter moves both alike
* below its corner, and the pair rejects that
let tia_high_diff = v(xhigh.xafe.tia_out) - v(xhigh.xafe.tia_ref)
let tia_low_diff = v(xlow.xafe.tia_out) - v(xlow.xafe.tia_ref)
let tia_high = mag(tia_high_diff)
let tia_low = mag(tia_low_diff)
let phase_high = cph(tia_high_diff) - cph(tia_high_diff)[0]
let phase_low = cph(tia_low_diff) - cph(tia_low_diff)[0]
let shelf_low = mag(v(xlow.xafe.tia_out))

* signed at 10 MHz, where the phase lag is a few degrees, so a swapped output fails
let zt_high_real = real(v(outp_high) - v(outn_high))
let zt_low_real = real(v(outp_low) - v(outn_low))
set wr_singlescale
set wr_vecnames
wrdata ac.txt zt_high zt_low tia_high tia_low
meas ac zt_high_ohm find zt_high_real at=10meg
meas ac zt_low_ohm find zt_low_real at=10meg
meas ac zt_high_mag find zt_high at=10meg
let edge_high = zt_high_mag / sqrt(2)
meas ac bw_high_hz when zt_high=edge_high fall=1
let bw_high_mhz = bw_high_hz / 1e6

meas ac tia_high_mid find tia_high at=10meg
meas ac tia_high_max max tia_high
meas ac tia_low_mid find tia_low at=10meg
meas ac tia_low_max max tia_low
let peaking_high_db = 20 * log10(tia_high_max / tia_high_mid)
let peaking_low_db = 20 * log10(tia_low_max / tia_low_mid)
meas ac shelf_low_mid find shelf_low at=10meg
meas ac shelf_low_max max shelf_low
let shelf_low_db = 20 * log10(shelf_low_max / shelf_low_mid)
echo "shelf_low_db = $&shelf_low_db"

* b1 from the low-frequency phase slope, Q from the 90 degree point
* A loop with Q far below 0.5 may never reach 90 degrees in the sweep, so
* f90 may fail and Q is then not printed.
meas ac phase_high_10 find phase_high at=10meg
meas ac phase_low_10 find phase_low at=10meg
let b1_high = -phase_high_10 / (2 * pi * 10e6 - 2 * pi * 1e6)
let b1_low = -phase_low_10 / (2 * pi * 10e6 - 2 * pi * 1e6)
let b1_high_ps = b1_high * 1e12
let b1_low_ps = b1_low * 1e12
echo "b1_high_ps = $&b1_high_ps"
echo "b1_low_ps = $&b1_low_ps"
let f90_high = 0
let f90_low = 0
meas ac f90_high when phase_high=-1.5708 fall=1
meas ac f90_low when phase_low=-1.5708 fall=1
if f90_high > 0
  let q_high = 1 / (2 * pi * f90_high * b1_high)
  echo "q_high = $&q_high"
end
if f90_low > 0
  let q_low = 1 / (2 * pi * f90_low * b1_low)
  echo "q_low = $&q_low"
end

echo "zt_high_ohm = $&zt_high_ohm"
echo "bw_high_mhz = $&bw_high_mhz"
echo "zt_low_ohm = $&zt_low_ohm"
echo "peaking_high_db = $&peaking_high_db"
echo "peaking_low_db = $&peaking_low_db"
.endc
.end
