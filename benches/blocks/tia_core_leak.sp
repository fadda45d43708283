* tia_core hold leakage bench: hold node drift over 1 us of power-down with the switch open

.include corner.spice
.include ../../build/netlist/tia_core.spice
.include ../../build/netlist/supply_filter.spice

.param supply={vsup}

vsup vdd 0 {supply}
vss vss 0 0

* switch closed until 5 ns, power-down from 10 ns
vpd pd_src 0 pwl(0 0 10n 0 10.1n {supply})
rpd pd_src pd 100
vpulse pulse_src 0 pwl(0 {supply} 5n {supply} 5.1n 0)
vpulseb pulseb_src 0 pwl(0 0 5n 0 5.1n {supply})
rpulse pulse_src pulse 100
rpulseb pulseb_src pulse_b 100

* x1 holds low gain while high gain is prepared, x2 the reverse
vprep1 prep1_src 0 pwl(0 {supply} 10n {supply} 10.1n 0)
rprep1 prep1_src prep1 700
xcprep1 prep1 vss cap_cmim w=115.5e-6 l=115.5e-6 m=1
vprep2 prep2_src 0 pwl(0 0 10n 0 10.1n {supply})
rprep2 prep2_src prep2 700
xcprep2 prep2 vss cap_cmim w=115.5e-6 l=115.5e-6 m=1

cpd1 iin1 0 0.5p
cout1 out1 0 70f
cref1 ref1 0 70f
xfilter_1 vdd vtia_1 vlatch_1 vgd_1 vss supply_filter
x1 iin1 out1 ref1 prep1 pulse pulse_b pd vtia_1 vlatch_1 vgd_1 vdd vss tia_core
cpd2 iin2 0 0.5p
cout2 out2 0 70f
cref2 ref2 0 70f
xfilter_2 vdd vtia_2 vlatch_2 vgd_2 vss supply_filter
x2 iin2 out2 ref2 prep2 pulse pulse_b pd vtia_2 vlatch_2 vgd_2 vdd vss tia_core

.control
set num_threads=1
tran 1n 1110n

* drift from 110 ns, once prep has moved away, to 1110 ns
meas tran hold1_start find v(x1.hold) at=110n
meas tran hold1_end find v(x1.hold) at=1110n
meas tran hold2_start find v(x2.hold) at=110n
meas tran hold2_end find v(x2.hold) at=1110n
let drift_hold_high = hold1_end - hold1_start
let drift_hold_low = hold2_end - hold2_start
print drift_hold_high drift_hold_low

* equivalent leakage with Chold of about 0.37 pF
let leak_hold_high = -drift_hold_high * 0.37p / 1u
let leak_hold_low = drift_hold_low * 0.37p / 1u
print leak_hold_high leak_hold_low
.endc

.end
