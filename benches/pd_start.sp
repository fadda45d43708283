* romtia start_req rising during power-down and held high through the wake-up
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/netlist/romtia.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4

* The first request moves low gain onto the hold node, and high gain is
* prepared after it. pd_req is high from 98.3 ns to 1098.3 ns, start_req rises
* at 402.3 ns and stays high, so the held low gain must survive the wake-up.
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 pwl(0 0 98.25n 0 98.35n {vdd} 1098.25n {vdd} 1098.35n 0)
vstart start_source 0 pwl(0 0 50.25n 0 50.35n {vdd} 58.25n {vdd} 58.35n 0 402.25n 0 402.35n {vdd})
vgain gain_source 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
ipd 0 iin dc 0
xdut iin outp outn ready gain_source clk_source rst_source pd_source start_source 0 vdd romtia_bench

.ic v(xdut.xromtia.xafe.xtia.hold)=0

.control
set num_threads=1
save vdd ready v(xdut.xromtia.start) v(xdut.xromtia.pd) v(xdut.xromtia.xafe.xtia.hold)
tran 50p 1180n 0 200p
meas tran hold_before find v(xdut.xromtia.xafe.xtia.hold) at=95n
meas tran hold_after find v(xdut.xromtia.xafe.xtia.hold) at=1180n
meas tran start_peak max v(xdut.xromtia.start) from=100n to=1180n
let half = vdd[0] / 2
meas tran ready_rise when v(ready)=$&half rise=1 from=1098.3n
let hold_change_pct = 100 * abs(hold_after - hold_before) / vdd[0]
let start_peak_pct = 100 * start_peak / vdd[0]
let ready_after_ns = (ready_rise - 1098.3e-9) * 1e9
echo "hold_change_pct = $&hold_change_pct"
echo "start_peak_pct = $&start_peak_pct"
echo "held_v = $&hold_after"
echo "ready_after_ns = $&ready_after_ns"
.endc
.end
