* romtia_afe gain switch by prepare and hold, both directions, timed from its start pin
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param light_high=10u light_low=30u light=1 low_before=0 track_switch=0
.csparam light_high={light_high} light_low={light_low}
.option method=gear reltol=1e-4

* vgain steps at the setup time before the start edge
.param gain_step=5n setup=80n
.param start_edge={gain_step+setup}

vsupply vdd 0 {vdd}
vtrack track 0 {track_switch*vdd}
vpd pd 0 0

* to high gain
ipd_high 0 iin_high dc {light*light_high}
vgain_high gain_high 0 pwl(0 {vdd} {gain_step} {vdd} {gain_step+100p} 0)
vstart_high start_high_source 0 pulse(0 {vdd} {start_edge} 100p 100p 20n 200n)
xhigh iin_high outp_high outn_high gain_high start_high_source track pd vdd afe_bench

* to low gain, and the small-signal check of the final low gain, held by track
ipd_low 0 iin_low dc {light*light_low} ac 1
vgain_low gain_low 0 pwl(0 {low_before} {gain_step} {low_before} {gain_step+100p} {vdd})
vstart_low start_low_source 0 pulse(0 {vdd} {start_edge} 100p 100p 20n 200n)
xlow iin_low outp_low outn_low gain_low start_low_source track pd vdd afe_bench

* each copy holds the old gain, which is on vgain and prep at the operating point
.ic v(xhigh.xafe.xtia.hold)={vdd} v(xlow.xafe.xtia.hold)=0

.control
set num_threads=1
save vdd start_high_source start_low_source v(xhigh.start) v(xlow.start) v(xlow.xafe.xtia.hold)
save outp_high outn_high outp_low outn_low

* Lit, then dark, on the same copy: two copies draw their own mismatch, and
* their dark outputs then differ by hundreds of ohms at these currents. The
* step is bounded at 50 ps (5 ps moves the settling by under 0.01 ns).
tran 5p 120n 0 50p
meas tran held_low find v(xlow.xafe.xtia.hold) at=120n
set held = $&held_low
let request_high = v(start_high_source)
let request_low = v(start_low_source)
let start_high = v(xhigh.start)
let start_low = v(xlow.start)
let diff_high = v(outp_high) - v(outn_high)
let diff_low = v(outp_low) - v(outn_low)
linearize vdd request_high request_low start_high start_low diff_high diff_low
set lit = $curplot

alterparam light = 0
reset
tran 5p 120n 0 50p
let diff_high = v(outp_high) - v(outn_high)
let diff_low = v(outp_low) - v(outn_low)
linearize diff_high diff_low
set dark = $curplot

* lit less dark, both on the 5 ps grid of linearize
setplot $lit
let zt_high = (diff_high - {$dark}.diff_high) / $&light_high
let zt_low = (diff_low - {$dark}.diff_low) / $&light_low
set wr_singlescale
set wr_vecnames
wrdata switch.txt vdd request_high request_low start_high start_low zt_high zt_low
meas tran zt_low_final avg zt_low from=118n to=120n

* the low copy at its held voltage, dark, with its switch closed by track
alterparam low_before = $held
alterparam track_switch = 1
reset
ac dec 10 1meg 100meg
let zt_check = mag(v(outp_low) - v(outn_low))
meas ac zt_low_ac find zt_check at=10meg
let low_vs_ac_pct = 100 * abs({$lit}.zt_low_final / zt_low_ac - 1)
echo "low_vs_ac_pct = $&low_vs_ac_pct"
.endc
.end
