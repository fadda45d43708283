* romtia_afe low gain at the strong burst's current, hold latched after a real transfer
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param ripple=20m
.csparam ripple={ripple} supply={vdd}
.option method=gear reltol=1e-4

* Low gain is prepared on vgain at the operating point and moved onto the hold
* node by a start edge at 2 ns. The strong burst's zero (30 uA), 270 uA and
* its one (300 uA) follow as steady levels. 100 MHz on vdd starts at 48 ns and
* is read once the supply filter's start has died away.
vsupply vdd 0 dc {vdd} sin({vdd} {ripple} 100meg 48n)
vgain gain 0 {vdd}
vstart start 0 pulse(0 {vdd} 2n 100p 100p 10n 200n)
ipd 0 iin pwl(0 0 8n 0 8.1n 30u 20n 30u 20.1n 270u 32n 270u 32.1n 300u)
xdut iin outp outn gain start 0 0 vdd afe_bench

* high gain held before the start edge
.ic v(xdut.xafe.xtia.hold)=0

.control
set num_threads=1
save outp outn v(xdut.xafe.xtia.hold)
tran 20p 100n 0 20p
meas tran held find v(xdut.xafe.xtia.hold) at=47n
let hold_error_pct = 100 * abs(held - supply) / supply
echo "hold_error_pct = $&hold_error_pct"

* the strong burst's swing, and the slope at its top
let diff = v(outp) - v(outn)
linearize diff
meas tran zero avg diff from=15n to=20n
meas tran below avg diff from=27n to=32n
meas tran one avg diff from=42n to=47n
let zt_strong_ohm = (one - zero) / 270u
let zt_top_ohm = (one - below) / 30u
echo "zt_strong_ohm = $&zt_strong_ohm"
echo "zt_top_ohm = $&zt_top_ohm"

* amplitude at 100 MHz at 300 uA, three periods, over the ripple on vdd
let phase = 2 * pi * 100e6 * time
let diff_sin = diff * sin(phase)
let diff_cos = diff * cos(phase)
meas tran diff_s integ diff_sin from=70n to=100n
meas tran diff_c integ diff_cos from=70n to=100n
let ripple_strong_vv = 2 * sqrt(diff_s^2 + diff_c^2) / 30n / ripple
echo "ripple_strong_vv = $&ripple_strong_vv"
.endc
.end
