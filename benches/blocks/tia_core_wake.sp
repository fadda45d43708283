* tia_core power-down retention bench: held gains and transimpedance through 1 us of power-down

.include corner.spice
.include ../../build/netlist/tia_core.spice
.include ../../build/netlist/supply_filter.spice

.param supply={vsup}

vsup vdd 0 {supply}
vss vss 0 0

* each cell starts on the other gain; a 0.5 ns pulse at 110 ns moves the held gain onto hold,
* the other gain is prepared again from 130 ns, and power-down runs from 200 ns to 1200 ns
vpd pd_src 0 pwl(0 0 200n 0 200.1n {supply} 1200n {supply} 1200.1n 0)
rpd pd_src pd 100
vpulse pulse_src 0 pwl(0 {supply} 5n {supply} 5.1n 0 109.95n 0 110.05n {supply} 110.45n {supply} 110.55n 0)
vpulseb pulseb_src 0 pwl(0 0 5n 0 5.1n {supply} 109.95n {supply} 110.05n 0 110.45n 0 110.55n {supply})
rpulse pulse_src pulse 100
rpulseb pulseb_src pulse_b 100

* one prepare stand-in per cell, so that each sees its own sharing loss
vpreplow preplow_src 0 pwl(0 0 10n 0 10.1n {supply} 130n {supply} 130.1n 0)
vprephigh prephigh_src 0 pwl(0 {supply} 10n {supply} 10.1n 0 130n 0 130.1n {supply})
rprepll preplow_src prepll 700
xcprepll prepll vss cap_cmim w=115.5e-6 l=115.5e-6 m=1
rprepld preplow_src prepld 700
xcprepld prepld vss cap_cmim w=115.5e-6 l=115.5e-6 m=1
rprephl prephigh_src prephl 700
xcprephl prephl vss cap_cmim w=115.5e-6 l=115.5e-6 m=1
rprephd prephigh_src prephd 700
xcprephd prephd vss cap_cmim w=115.5e-6 l=115.5e-6 m=1

* low gain held, lit and dark
vlight light 0 {supply}
iphotolow light iinll dc 10u
cpdll iinll 0 0.5p
coutll outll 0 70f
crefll refll 0 70f
xfilter_ll vdd vtia_ll vlatch_ll vgd_ll vss supply_filter
xll iinll outll refll prepll pulse pulse_b pd vtia_ll vlatch_ll vgd_ll vdd vss tia_core
cpdld iinld 0 0.5p
coutld outld 0 70f
crefld refld 0 70f
xfilter_ld vdd vtia_ld vlatch_ld vgd_ld vss supply_filter
xld iinld outld refld prepld pulse pulse_b pd vtia_ld vlatch_ld vgd_ld vdd vss tia_core

* high gain held, lit and dark
iphotohigh light iinhl dc 10u
cpdhl iinhl 0 0.5p
couthl outhl 0 70f
crefhl refhl 0 70f
xfilter_hl vdd vtia_hl vlatch_hl vgd_hl vss supply_filter
xhl iinhl outhl refhl prephl pulse pulse_b pd vtia_hl vlatch_hl vgd_hl vdd vss tia_core
cpdhd iinhd 0 0.5p
couthd outhd 0 70f
crefhd refhd 0 70f
xfilter_hd vdd vtia_hd vlatch_hd vgd_hd vss supply_filter
xhd iinhd outhd refhd prephd pulse pulse_b pd vtia_hd vlatch_hd vgd_hd vdd vss tia_core

.control
set num_threads=1
tran 0.1n 1260n

* held voltages before, at the end of and 30 ns after power-down
meas tran hold_low_before find v(xll.hold) at=198n
meas tran hold_low_pd find v(xll.hold) at=1199n
meas tran hold_low_after find v(xll.hold) at=1230.1n
meas tran hold_low_dark_after find v(xld.hold) at=1230.1n
meas tran hold_high_before find v(xhl.hold) at=198n
meas tran hold_high_pd find v(xhl.hold) at=1199n
meas tran hold_high_after find v(xhl.hold) at=1230.1n
meas tran hold_high_dark_after find v(xhd.hold) at=1230.1n
let hold_low_shift = hold_low_after - hold_low_before
let hold_high_shift = hold_high_after - hold_high_before
print hold_low_shift hold_high_shift

* TIA-alone transimpedance, lit less dark, before and 30 ns after wake-up
let zt_low = ((v(outld) - v(refld)) - (v(outll) - v(refll))) / 10u
let zt_high = ((v(outhd) - v(refhd)) - (v(outhl) - v(refhl))) / 10u
meas tran zt_low_before avg zt_low from=190n to=198n
meas tran zt_low_after find zt_low at=1230.1n
meas tran zt_high_before avg zt_high from=190n to=198n
meas tran zt_high_after find zt_high at=1230.1n
let zt_low_change = 100 * (zt_low_after / zt_low_before - 1)
let zt_high_change = 100 * (zt_high_after / zt_high_before - 1)
print zt_low_change zt_high_change

* low-gain wake-up: last entry into 5% of the value before power-down
let zt_low_upper = zt_low_before * 1.05
let zt_low_lower = zt_low_before * 0.95
meas tran t_low_upper when zt_low=zt_low_upper cross=last from=1200.1n to=1250n
meas tran t_low_lower when zt_low=zt_low_lower cross=last from=1200.1n to=1250n
let wake_time_low = (t_low_upper + t_low_lower + abs(t_low_upper - t_low_lower)) / 2 - 1200.1n
print wake_time_low

* power-down current of the four cells
* The light returns to vss through the inverters' NMOS, so vdd carries the
* leakage alone.
meas tran idd_pd avg i(vsup) from=700n to=1190n
let idd_powerdown = -idd_pd
print idd_powerdown
.endc

.end
