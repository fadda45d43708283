monostable: pulse timing, gating and supply current
.include corner.spice
.include ../../build/netlist/monostable.spice


Vdd vdd 0 {vsup}

* start: pulse at 5 ns, falling edge at 15 ns, then high across the pd events
Vstart start_src 0 PWL(0 0 5n 0 5.1n {vsup} 15n {vsup} 15.1n 0 30n 0 30.1n {vsup} 50n {vsup} 50.1n 0)
Rstart start_src start 100

* pd: high 25 to 45 ns around start, high 65 to 70 ns inside track, power-down from 100 ns
Vpd pd_src 0 PWL(0 0 25n 0 25.1n {vsup} 40n {vsup} 40.1n 0 65n 0 65.1n {vsup} 70n {vsup} 70.1n 0 100n 0 100.1n {vsup})
Rpd pd_src pd 100

Vtrack track_src 0 PWL(0 0 60n 0 60.1n {vsup} 75n {vsup} 75.1n 0)
Rtrack track_src track 100

X1 start track pd pulse pulse_b vdd 0 monostable

* hold switch gate plus half-size dummy
Cpulse pulse 0 20f
Cpulse_b pulse_b 0 20f

.control
set num_threads=1
tran 2p 120n
let vhalf = vsup/2

* pulse from the rising start edge
meas tran t_start when v(start)=vhalf rise=1
meas tran t_rise when v(pulse)=vhalf rise=1
meas tran t_fall when v(pulse)=vhalf fall=1
meas tran t_b_fall when v(pulse_b)=vhalf fall=1
meas tran t_b_rise when v(pulse_b)=vhalf rise=1
let width_ns = (t_fall - t_rise)*1e9
let delay_ns = (t_rise - t_start)*1e9
let skew_on_ps = (t_rise - t_b_fall)*1e12
let skew_off_ps = (t_fall - t_b_rise)*1e12
print width_ns delay_ns skew_on_ps skew_off_ps

* no-pulse windows
meas tran peak_start_fall max v(pulse) from=15n to=25n
meas tran peak_start_in_pd max v(pulse) from=30n to=40n
meas tran peak_pd_fall max v(pulse) from=40n to=50n
meas tran min_b_start_in_pd min v(pulse_b) from=30n to=40n

* track
meas tran track_pulse find v(pulse) at=63n
meas tran track_pulse_b find v(pulse_b) at=63n
meas tran track_pd_pulse find v(pulse) at=68n
meas tran track_pd_pulse_b find v(pulse_b) at=68n
meas tran track_after_pd find v(pulse) at=73n

* supply current
meas tran i_static avg i(Vdd) from=85n to=95n
meas tran i_pd avg i(Vdd) from=105n to=115n
let i_static_na = -i_static*1e9
let i_pd_na = -i_pd*1e9
print i_static_na i_pd_na
.endc
.end
