* romtia_afe dark differential output offset at each gain
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vstart start_source 0 pulse(0 {vdd} 2n 100p 100p 10n 40n)
vtrack track_source 0 0
vpd pd_source 0 0

* transferred to high gain
vgain_high gain_high 0 0
ipd_high 0 iin_high dc 0
xhigh iin_high outp_high outn_high gain_high start_source track_source pd_source vdd afe_bench

* transferred to low gain
vgain_low gain_low 0 {vdd}
ipd_low 0 iin_low dc 0
xlow iin_low outp_low outn_low gain_low start_source track_source pd_source vdd afe_bench

* each copy starts at the other gain
.ic v(xhigh.xafe.xtia.hold)={vdd} v(xlow.xafe.xtia.hold)=0

.control
set num_threads=1
save outp_high outn_high outp_low outn_low

* Read in a transient, because an operating point alone can leave the hold
* latch between its rails. At slow_cold and fast_cold the output is within a
* microvolt of its final value 10 ns after the edge.
tran 10p 20n
let diff_high = v(outp_high) - v(outn_high)
let diff_low = v(outp_low) - v(outn_low)
meas tran offset_high avg diff_high from=16n to=20n
meas tran offset_low avg diff_low from=16n to=20n
let offset_high_mv = 1e3 * offset_high
let offset_low_mv = 1e3 * offset_low
let high_magnitude = abs(offset_high_mv)
let low_magnitude = abs(offset_low_mv)
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"

* one figure for each gain, and the row holds both
echo "dark_offset_mv = $&high_magnitude"
echo "dark_offset_mv = $&low_magnitude"
.endc
.end
