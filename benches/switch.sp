* romtia gain switch by prepare and hold, both directions, timed from start_req
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/netlist/romtia.spice
.include $ROOT/benches/fixture.spice

.param light_high=10u light_low=30u light=1
.csparam light_high={light_high} light_low={light_low}
.option method=gear reltol=1e-4

* start_req 0.3 ns after the clock edge at 90 ns, vgain stepped at the setup
* time before it. The light comes on at 20 ns, after power-down is released,
* because a photocurrent into the powered-down TIA of the operating point
* leaves it without a solution in some mismatch samples.
.param request_edge=90.3n setup=80n light_on=20n
.param gain_step={request_edge-setup}

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vdd})
vtrack_off track_off 0 0
vpd pd_source 0 0
vstart start_source 0 pwl(0 0 {request_edge-50p} 0 {request_edge+50p} {vdd})

* to high gain
ipd_high 0 iin_high pwl(0 0 {light_on} 0 {light_on+100p} {light*light_high})
vgain_high gain_high 0 pwl(0 {vdd} {gain_step} {vdd} {gain_step+100p} 0)
xhigh iin_high outp_high outn_high ready_high gain_high clk_source rst_source pd_source start_source track_off vdd romtia_bench

* to low gain
ipd_low 0 iin_low pwl(0 0 {light_on} 0 {light_on+100p} {light*light_low})
vgain_low gain_low 0 pwl(0 0 {gain_step} 0 {gain_step+100p} {vdd})
xlow iin_low outp_low outn_low ready_low gain_low clk_source rst_source pd_source start_source track_off vdd romtia_bench

* each copy holds the old gain, which is on vgain and prep at the operating point
.ic v(xhigh.xromtia.xafe.xtia.hold)={vdd} v(xlow.xromtia.xafe.xtia.hold)=0

.control
set num_threads=1
save vdd v(xhigh.start_req) v(xlow.start_req) v(xhigh.xromtia.start) v(xlow.xromtia.start)
save outp_high outn_high outp_low outn_low

* Lit, then dark, on the same copy: two copies draw their own mismatch, and
* their dark outputs then differ by hundreds of ohms at these currents. The
* step is bounded at 50 ps (5 ps moves the settling by under 0.01 ns).
tran 5p 125.3n 0 50p
let request_high = v(xhigh.start_req)
let request_low = v(xlow.start_req)
let start_high = v(xhigh.xromtia.start)
let start_low = v(xlow.xromtia.start)
let diff_high = v(outp_high) - v(outn_high)
let diff_low = v(outp_low) - v(outn_low)
linearize vdd request_high request_low start_high start_low diff_high diff_low
set lit = $curplot

alterparam light = 0
reset
tran 5p 125.3n 0 50p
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
.endc
.end
