* tia_core switching bench: supply current, wake-up, hold switch settling and held rail

.include corner.spice
.include ../../build/netlist/tia_core.spice
.include ../../build/netlist/supply_filter.spice

.param supply={vsup}

* supply; power-down released at 10 ns
vsup vdd 0 {supply}
vss vss 0 0
vpd pd_src 0 pwl(0 {supply} 10n {supply} 10.1n 0)
rpd pd_src pd 100

* hold switch: closed at start, then 0.5 ns pulses at 150 ns and 300 ns
vpulse pulse_src 0 pwl(0 {supply} 5n {supply} 5.1n 0 149.95n 0 150.05n {supply} 150.45n {supply} 150.55n 0
+ 299.95n 0 300.05n {supply} 300.45n {supply} 300.55n 0)
vpulseb pulseb_src 0 pwl(0 0 5n 0 5.1n {supply} 149.95n {supply} 150.05n 0 150.45n 0 150.55n {supply}
+ 299.95n {supply} 300.05n 0 300.45n 0 300.55n {supply})
rpulse pulse_src pulse 100
rpulseb pulseb_src pulse_b 100

* prepare cell stand-in: low gain prepared from 40 ns, high gain again from 200 ns
vprep prep_src 0 pwl(0 0 40n 0 40.1n {supply} 200n {supply} 200.1n 0)
rprep prep_src prep 700
xcprep prep vss cap_cmim w=115.5e-6 l=115.5e-6 m=1

* 20 uA test photocurrent, photodiode and next-stage load
vlight light 0 {supply}
iphoto light iin dc 20u
cpd iin 0 0.5p
cout tia_out 0 70f
cref tia_ref 0 70f

xfilter_1 vdd vtia_1 vlatch_1 vgd_1 vss supply_filter
x1 iin tia_out tia_ref prep pulse pulse_b pd vtia_1 vlatch_1 vgd_1 vdd vss tia_core

.control
set num_threads=1
tran 5p 350n

* supply current
* In power-down the light returns to vss through the inverter's NMOS, so vdd
* carries the leakage alone.
meas tran idd_pd avg i(vsup) from=6n to=9n
meas tran ipd_pin avg i(vpd) from=6n to=9n
meas tran idd_high avg i(vsup) from=120n to=140n
meas tran idd_low avg i(vsup) from=250n to=290n
let idd_powerdown = -idd_pd
let ipd_leak = -ipd_pin
let idd_high_gain = -idd_high
let idd_low_gain = -idd_low
print idd_powerdown ipd_leak idd_high_gain idd_low_gain

* wake-up: test transimpedance against its final value
let zt_test = (v(tia_ref) - v(tia_out)) / 20u
meas tran zt_final avg zt_test from=120n to=140n
let zt_upper = zt_final * 1.05
let zt_lower = zt_final * 0.95
meas tran t_in_upper when zt_test=zt_upper cross=last from=10.1n to=140n
meas tran t_in_lower when zt_test=zt_lower cross=last from=10.1n to=140n
let wake_time = (t_in_upper + t_in_lower + abs(t_in_upper - t_in_lower)) / 2 - 10.1n
print zt_final wake_time

* hold settling where each pulse starts to fall, the sharing loss on prep, and the held rail
* 15 ns later; the hold latch pulls the sharing loss and any injection back to the rail
let open_level = 0.95 * vsup
meas tran t_open_rise when v(pulse)=$&open_level fall=2
meas tran t_open_fall when v(pulse)=$&open_level fall=3
meas tran hold_end_rise find v(x1.hold) at=t_open_rise
meas tran prep_end_rise find v(prep) at=t_open_rise
meas tran hold_after_rise find v(x1.hold) at=165n
meas tran hold_end_fall find v(x1.hold) at=t_open_fall
meas tran prep_end_fall find v(prep) at=t_open_fall
meas tran hold_after_fall find v(x1.hold) at=315n
let settle_error_rise = (prep_end_rise - hold_end_rise) / vsup
let settle_error_fall = (hold_end_fall - prep_end_fall) / vsup
let sharing_loss = (vsup - prep_end_rise) / vsup
let hold_error_rise = vsup - hold_after_rise
let hold_error_fall = hold_after_fall
print settle_error_rise settle_error_fall sharing_loss hold_error_rise hold_error_fall
.endc

.end
