* romtia_afe supply ripple at high gain with a weak burst's light on, hold latched
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param ripple=20m
.csparam ripple={ripple} supply={vdd}
.option method=gear reltol=1e-4

* 100 MHz on vdd throughout. High gain is prepared on vgain at the operating
* point and moved onto the hold node by a start edge at 2 ns, with the weak
* burst's 10 uA steady. The ripple is read once the supply filter's start has
* died away, over four whole periods.
vsupply vdd 0 dc {vdd} sin({vdd} {ripple} 100meg)
vgain gain 0 0
vstart start 0 pulse(0 {vdd} 2n 100p 100p 10n 100n)
ipd 0 iin dc 10u
xdut iin outp outn gain start 0 0 vdd afe_bench

* low gain held before the start edge
.ic v(xdut.xafe.xtia.hold)={vdd}

.control
set num_threads=1
save outp outn v(xdut.xafe.tia_out) v(xdut.xafe.tia_ref) v(xdut.xafe.nbias) v(xdut.xafe.xtia.hold)
tran 20p 70n 0 20p
meas tran held find v(xdut.xafe.xtia.hold) at=70n
let hold_error_pct = 100 * abs(held) / supply
echo "hold_error_pct = $&hold_error_pct"

* amplitude at 100 MHz from four periods of each record, over the ripple on vdd
let diff = v(outp) - v(outn)
let tia = v(xdut.xafe.tia_out) - v(xdut.xafe.tia_ref)
let nbias = v(xdut.xafe.nbias)
linearize diff tia nbias
let phase = 2 * pi * 100e6 * time
let diff_sin = diff * sin(phase)
let diff_cos = diff * cos(phase)
let tia_sin = tia * sin(phase)
let tia_cos = tia * cos(phase)
let nbias_sin = nbias * sin(phase)
let nbias_cos = nbias * cos(phase)
meas tran diff_s integ diff_sin from=30n to=70n
meas tran diff_c integ diff_cos from=30n to=70n
meas tran tia_s integ tia_sin from=30n to=70n
meas tran tia_c integ tia_cos from=30n to=70n
meas tran nbias_s integ nbias_sin from=30n to=70n
meas tran nbias_c integ nbias_cos from=30n to=70n
meas tran level avg diff from=30n to=70n
let ripple_lit_vv = 2 * sqrt(diff_s^2 + diff_c^2) / 40n / ripple
let ripple_tia_vv = 2 * sqrt(tia_s^2 + tia_c^2) / 40n / ripple
let ripple_nbias_vv = 2 * sqrt(nbias_s^2 + nbias_c^2) / 40n / ripple
let level_mv = 1e3 * level
echo "ripple_lit_vv = $&ripple_lit_vv"
echo "ripple_tia_vv = $&ripple_tia_vv"
echo "ripple_nbias_vv = $&ripple_nbias_vv"
echo "level_mv = $&level_mv"
.endc
.end
