* romtia_afe at high gain, transferred from low gain and then held by track
* A deck that includes this sets light_ac and supply_ac and adds its own
* .control block, which runs after this one.
.param vgain_level=0 track_on=0
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd} ac {supply_ac}
ipd 0 iin dc 0 ac {light_ac}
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
save all
op
let hold_offset_mv = 1e3 * abs(v(xdut.xafe.xtia.hold) - tran1.held)
echo "hold_offset_mv = $&hold_offset_mv"
.endc
