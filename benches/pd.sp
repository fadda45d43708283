* romtia supply current in power-down with the MAC's clock running, each gain held
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/netlist/romtia.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4

* The logic leaves reset at 1 ns and wakes at the falling clock edge at 6 ns.
* pd_req is launched 0.3 ns after the rising edge at 18 ns, so pd rises at
* 22 ns, and the clock keeps running. The current is averaged over the 12
* whole cycles from 202 ns to 298 ns. The front end's current is still falling
* slowly then (by about 1 uA in the next 100 ns at fast_hot), so the figure is
* a little above the steady state. An operating point would leave the logic's
* latches metastable, so the run is a transient. A 1 ns bound on the step
* moves the logic's share by 0.4% against 200 ps, for 20% less CPU time.
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vdd})
vpd pd_source 0 pwl(0 0 18.25n 0 18.35n {vdd})
vstart_off start_off 0 0
vtrack_off track_off 0 0

* high gain held, low gain prepared
vsupply_high vdd_high 0 {vdd}
vgain_high gain_high 0 {vdd}
ipd_high 0 iin_high dc 0
xhigh iin_high outp_high outn_high ready_high gain_high clk_source rst_source pd_source start_off track_off vdd_high romtia_bench

* low gain held, high gain prepared
vsupply_low vdd_low 0 {vdd}
vgain_low gain_low 0 0
ipd_low 0 iin_low dc 0
xlow iin_low outp_low outn_low ready_low gain_low clk_source rst_source pd_source start_off track_off vdd_low romtia_bench

.ic v(xhigh.xromtia.xafe.xtia.hold)=0 v(xlow.xromtia.xafe.xtia.hold)={vdd}

.control
set num_threads=1
save vsupply_high#branch vsupply_low#branch
tran 50p 298n 0 1n
meas tran idd_high avg i(vsupply_high) from=202n to=298n
meas tran idd_low avg i(vsupply_low) from=202n to=298n
let high_ua = -1e6 * idd_high
let low_ua = -1e6 * idd_low
* one figure for each gain, and the row holds both
echo "idd_ua = $&high_ua"
echo "idd_ua = $&low_ua"
.endc
.end
