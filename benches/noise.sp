* romtia_afe input noise at high gain, estimated from .noise
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param vgain_level=0 track_on=0
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
ipd 0 iin dc 0 ac 1
vgain gain 0 {vgain_level}
vstart start 0 pulse(0 {vdd} 2n 100p 100p 10n 40n)
vtrack track 0 {track_on*vdd}
vpd pd 0 0
xdut iin outp outn gain start track pd vdd afe_bench

* held at low gain before the start edge
.ic v(xdut.xafe.xtia.hold)={vdd}

.control
set num_threads=1
save v(xdut.xafe.xtia.hold)
tran 10p 20n
meas tran held find v(xdut.xafe.xtia.hold) at=20n
echo "hold_v = $&held"

alterparam vgain_level = $&held
alterparam track_on = 1
reset
op
let hold_offset_mv = 1e3 * abs(v(xdut.xafe.xtia.hold) - tran1.held)
echo "hold_offset_mv = $&hold_offset_mv"

ac dec 20 1meg 1g
let zt = mag(v(outp) - v(outn))
meas ac zt_mid find zt at=10meg

* output noise to 833 MHz over the mid-band transimpedance
noise v(outp, outn) ipd dec 20 10k 833meg
setplot noise2
let in_rms_na = 1e9 * onoise_total / ac1.zt_mid
echo "in_rms_na = $&in_rms_na"
let out_rms_mv = 1e3 * onoise_total
echo "out_rms_mv = $&out_rms_mv"
.endc
.end
