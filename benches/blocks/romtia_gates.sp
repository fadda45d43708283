romtia: gate netlist of wake_seq with the front end, wake-up and one start
.include corner.spice
.include sg13g2_stdcell.spice
.include ../../build/netlist/tia_core.spice
.include ../../build/netlist/supply_filter.spice
.include ../../build/netlist/prepare.spice
.include ../../build/netlist/monostable.spice
.include ../../build/netlist/diffpair.spice
.include ../../build/netlist/followers.spice
.include ../../build/netlist/bias.spice
.include ../../netlist/romtia_afe.spice
.include ../../netlist/romtia.spice

Vdd vdd 0 {vsup}

* MAC: 125 MHz clock, requests launched 0.4 ns after its rising edges
Vclk clk_src 0 pulse(0 {vsup} 7.95n 100p 100p 3.9n 8n)
Vrst rst_src 0 pwl(0 0 12.35n 0 12.45n {vsup})
Vpd_req pd_req_src 0 pwl(0 {vsup} 24.35n {vsup} 24.45n 0)
Vstart_req start_req_src 0 pwl(0 0 104.35n 0 104.45n {vsup} 120.35n {vsup} 120.45n 0)
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Rpd_req pd_req_src pd_req 100
Rstart_req start_req_src start_req 100

* low gain prepared from the start; the hold node begins at the high-gain rail
Vgain vgain_src 0 {vsup}
Rgain vgain_src vgain 200
Vtrack track_src 0 0
Rtrack track_src track 100
Cpd iin 0 0.5p
Cload_p outp 0 150f
Cload_n outn 0 150f

Xdut iin outp outn vgain clk rst_n pd_req start_req ready track vdd 0 romtia
.ic v(xdut.xafe.xtia.hold)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(start_req) v(xdut.start) v(xdut.pd) v(ready) v(xdut.xafe.xtia.hold)
tran 5p 140n
let vhalf = vsup/2
meas tran start_delay trig v(start_req) val=vhalf rise=1 targ v(xdut.start) val=vhalf rise=1
meas tran pd_fall when v(xdut.pd)=vhalf fall=1
meas tran ready_rise when v(ready)=vhalf rise=1
meas tran hold_before find v(xdut.xafe.xtia.hold) at=100n
meas tran hold_after find v(xdut.xafe.xtia.hold) at=135n
let start_delay_ns = start_delay * 1e9
let wake_ready_ns = (ready_rise - pd_fall) * 1e9
let hold_error_pct = 100 * abs(hold_after - vsup) / vsup
print start_delay_ns wake_ready_ns hold_before hold_after hold_error_pct
.endc
.end
