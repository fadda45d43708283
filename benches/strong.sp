* romtia_afe low gain at the strong burst's current, hold latched after a real transfer
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param supply_ac=0 light_ac=0
.csparam supply={vdd}
.option method=gear reltol=1e-4

* Low gain is prepared on vgain at the operating point and moved onto the hold
* node by a start edge at 2 ns. The strong burst's zero (30 uA) and one
* (300 uA) follow as steady levels, with a step of 270 to 300 uA between.
vsupply vdd 0 dc {vdd} ac {supply_ac}
vgain gain 0 {vdd}
vstart start 0 pulse(0 {vdd} 2n 100p 100p 10n 100n)
ipd 0 iin dc 300u ac {light_ac} pwl(0 0 8n 0 8.1n 30u 20n 30u 20.1n 270u 32n 270u 32.1n 300u)
xdut iin outp outn gain start 0 0 vdd afe_bench

* high gain held before the start edge
.ic v(xdut.xafe.xtia.hold)=0

* The latched state for the small-signal runs. The latch holds either rail in
* DC, and at 300 uA the operating point needs gmin stepping, which drops a
* nodeset, so the hold node is tied to the held rail through 1 H: a short in
* DC, and over 60 MOhm from 10 MHz up, where the latch drives it alone. The
* series resistor opens the tie for the transient.
.param steer=1e12
vsteer steer_rail 0 {vdd}
lsteer steer_rail steer_mid 1
rsteer steer_mid xdut.xafe.xtia.hold {steer}

.control
set num_threads=1
save v(xdut.xafe.xtia.hold) outp outn
tran 10p 44n 0 50p
let diff = v(outp) - v(outn)
meas tran dark find diff at=7.9n
meas tran zero find diff at=19.9n
meas tran below find diff at=31.9n
meas tran one find diff at=43.9n
meas tran held find v(xdut.xafe.xtia.hold) at=43.9n
* the strong burst's swing, and the slope at its top
let zt_strong_ohm = (one - zero) / 270u
let zt_top_ohm = (one - below) / 30u
let zt_dark_ohm = (zero - dark) / 30u
let hold_error_pct = 100 * abs(held - supply) / supply
echo "zt_strong_ohm = $&zt_strong_ohm"
echo "zt_top_ohm = $&zt_top_ohm"
echo "zt_dark_ohm = $&zt_dark_ohm"
echo "hold_error_pct = $&hold_error_pct"

* ripple at 300 uA, the latch driving the hold node
alterparam supply_ac = 1
alterparam steer = 1m
reset
save all
op
let op_hold_error_pct = 100 * abs(v(xdut.xafe.xtia.hold) - v(vdd)) / v(vdd)
echo "op_hold_error_pct = $&op_hold_error_pct"
ac dec 10 10meg 1g
let ripple = mag(v(outp) - v(outn))
meas ac ripple_strong_vv find ripple at=100meg
let hold_ripple = mag(v(xdut.xafe.xtia.hold))
meas ac hold_ripple_vv find hold_ripple at=100meg

* incremental low gain at 300 uA, from the same operating point
alterparam supply_ac = 0
alterparam light_ac = 1
reset
ac dec 10 1meg 100meg
let zt = real(v(outp) - v(outn))
meas ac zt_ac_strong_ohm find zt at=10meg
.endc
.end
