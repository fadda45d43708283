* romtia_afe supply ripple at high gain with a weak burst's light on, hold latched
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param supply_ac=0
.csparam supply={vdd}
.option method=gear reltol=1e-4

* high gain prepared on vgain at the operating point, moved onto the hold node
* by a start edge at 2 ns, with the weak burst's 10 uA steady
vsupply vdd 0 dc {vdd} ac {supply_ac}
vgain gain 0 0
vstart start 0 pulse(0 {vdd} 2n 100p 100p 10n 100n)
ipd 0 iin dc 10u
xdut iin outp outn gain start 0 0 vdd afe_bench

* low gain held before the start edge
.ic v(xdut.xafe.xtia.hold)={vdd}

* The latch holds either rail in DC, so the operating point is steered to the
* one the transfer gave.
.nodeset v(xdut.xafe.xtia.hold)=0

.control
set num_threads=1
save v(xdut.xafe.xtia.hold) outp outn
tran 10p 20n 0 50p
meas tran held find v(xdut.xafe.xtia.hold) at=20n
let hold_error_pct = 100 * abs(held) / supply
echo "hold_error_pct = $&hold_error_pct"

alterparam supply_ac = 1
reset
save all
op
let op_hold_error_pct = 100 * abs(v(xdut.xafe.xtia.hold)) / supply
echo "op_hold_error_pct = $&op_hold_error_pct"
let level_mv = 1e3 * (v(outp) - v(outn))
let tail_mv = 1e3 * v(xdut.xafe.xpair.tail)
echo "level_mv = $&level_mv"
echo "tail_mv = $&tail_mv"
ac dec 20 10meg 1g
let ripple = mag(v(outp) - v(outn))
let ripple_tia = mag(v(xdut.xafe.tia_out) - v(xdut.xafe.tia_ref))
let ripple_nbias = mag(v(xdut.xafe.nbias))
let ripple_cm = mag(v(xdut.xafe.tia_out) + v(xdut.xafe.tia_ref)) / 2
meas ac ripple_lit_vv find ripple at=100meg
meas ac ripple_tia_vv find ripple_tia at=100meg
meas ac ripple_nbias_vv find ripple_nbias at=100meg
meas ac ripple_cm_vv find ripple_cm at=100meg
set wr_singlescale
set wr_vecnames
wrdata psrr_lit.txt ripple ripple_tia
.endc
.end
