* romtia_afe start-up from a 10 us supply ramp, and the first start edge after it
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.option method=gear reltol=1e-4

* first edge on the high-gain copy, then on the low-gain copy
.param ramp=10u first_edge=10.1u second_edge=10.23u
.param first_read={first_edge+40n} second_read={second_edge+40n}
.csparam first_edge={first_edge} second_edge={second_edge}
.csparam first_read={first_read} second_read={second_read}

* ramped supply: vgain at 0 V on one copy and at its own supply on the other
vramp vdd_ramp 0 pwl(0 0 {ramp} {vdd})
vstart_high start_high 0 pulse(0 {vdd} {first_edge} 100p 100p 20n 1u)
vstart_low start_low 0 pulse(0 {vdd} {second_edge} 100p 100p 20n 1u)
xramp_high iin_high outp_high outn_high 0 start_high 0 0 vdd_ramp afe_bench
xramp_low iin_low outp_low outn_low vdd_ramp start_low 0 0 vdd_ramp afe_bench

* reference on its own supply, stepped at 0 and then settled: taken to high gain
* at the first edge and to low gain at the second, to match each ramped copy
vsettled vdd_settled 0 {vdd}
vgain_settled gain_settled 0 pwl(0 0 {first_read+10n} 0 {first_read+10.1n} {vdd})
vstart_settled start_settled 0 pulse(0 {vdd} {first_edge} 100p 100p 20n {second_edge-first_edge})
xsettled iin_settled outp_settled outn_settled gain_settled start_settled 0 0 vdd_settled afe_bench

.control
set num_threads=1
save vdd_ramp
save v(xramp_high.xafe.xtia.hold) v(xramp_low.xafe.xtia.hold)
save v(xramp_high.xafe.xbias.nr) v(xramp_low.xafe.xbias.nr) v(xsettled.xafe.xbias.nr)
save v(xramp_high.xafe.tia_out) v(xramp_low.xafe.tia_out) v(xsettled.xafe.tia_out)
save v(xramp_high.xafe.tia_ref) v(xramp_low.xafe.tia_ref) v(xsettled.xafe.tia_ref)

* Every node starts from 0 V. The step is bounded at 5 ns through the ramp: at
* 0.5 ns the figures are the same at slow_cold, for five times the CPU time.
tran 1n $&second_read 0 5n uic
meas tran supply find v(vdd_ramp) at=$&second_read

* power-up state of each hold node, before its first edge
meas tran powerup_high find v(xramp_high.xafe.xtia.hold) at=$&first_edge
meas tran powerup_low find v(xramp_low.xafe.xtia.hold) at=$&second_edge
let hold_high_powerup_v = powerup_high
let hold_low_powerup_v = powerup_low
echo "hold_high_powerup_v = $&hold_high_powerup_v"
echo "hold_low_powerup_v = $&hold_low_powerup_v"

* hold node against its vgain rail after the first edge
meas tran hold_high find v(xramp_high.xafe.xtia.hold) at=$&first_read
meas tran hold_low find v(xramp_low.xafe.xtia.hold) at=$&second_read
let hold_high_error = 100 * abs(hold_high) / supply
let hold_low_error = 100 * abs(supply - hold_low) / supply
echo "hold_error_pct = $&hold_high_error"
echo "hold_error_pct = $&hold_low_error"

* bias current, read across the loop's resistor, and both TIA outputs against
* the settled copy at the same gain
meas tran bias_high find v(xramp_high.xafe.xbias.nr) at=$&first_read
meas tran bias_high_settled find v(xsettled.xafe.xbias.nr) at=$&first_read
meas tran bias_low find v(xramp_low.xafe.xbias.nr) at=$&second_read
meas tran bias_low_settled find v(xsettled.xafe.xbias.nr) at=$&second_read
meas tran out_high find v(xramp_high.xafe.tia_out) at=$&first_read
meas tran out_high_settled find v(xsettled.xafe.tia_out) at=$&first_read
meas tran out_low find v(xramp_low.xafe.tia_out) at=$&second_read
meas tran out_low_settled find v(xsettled.xafe.tia_out) at=$&second_read
meas tran ref_high find v(xramp_high.xafe.tia_ref) at=$&first_read
meas tran ref_high_settled find v(xsettled.xafe.tia_ref) at=$&first_read
meas tran ref_low find v(xramp_low.xafe.tia_ref) at=$&second_read
meas tran ref_low_settled find v(xsettled.xafe.tia_ref) at=$&second_read

let bias_high_pct = 100 * abs(bias_high / bias_high_settled - 1)
let bias_low_pct = 100 * abs(bias_low / bias_low_settled - 1)
let out_high_pct = 100 * abs(out_high / out_high_settled - 1)
let out_low_pct = 100 * abs(out_low / out_low_settled - 1)
let ref_high_pct = 100 * abs(ref_high / ref_high_settled - 1)
let ref_low_pct = 100 * abs(ref_low / ref_low_settled - 1)

* worse of the two gains
let bias_diff_pct = (bias_high_pct + bias_low_pct + abs(bias_high_pct - bias_low_pct)) / 2
let tia_out_diff_pct = (out_high_pct + out_low_pct + abs(out_high_pct - out_low_pct)) / 2
let tia_ref_diff_pct = (ref_high_pct + ref_low_pct + abs(ref_high_pct - ref_low_pct)) / 2
echo "bias_diff_pct = $&bias_diff_pct"
echo "tia_out_diff_pct = $&tia_out_diff_pct"
echo "tia_ref_diff_pct = $&tia_ref_diff_pct"
.endc
.end
