* tia_core small-signal bench: dark levels, transimpedance, loop, noise and supply ripple

.include corner.spice
.include ../../build/netlist/tia_core.spice
.include ../../build/netlist/supply_filter.spice

.param supply={vsup}

* supply and controls
vsup vdd 0 dc {supply} ac 0
vss vss 0 0
vpd pd_src 0 0
rpd pd_src pd 100
vpulse pulse_src 0 {supply}
vpulseb pulseb_src 0 0
rpulse pulse_src pulse 100
rpulseb pulseb_src pulse_b 100

* prepare cell stand-in
* Stiff, because the hold latch has two DC states and only a stiff prep
* leaves the operating point just the one that the closed switch sets.
vprep prep_src 0 0
rprep prep_src prep 1
xcprep prep vss cap_cmim w=115.5e-6 l=115.5e-6 m=1

* photodiode and next-stage load
vlight light 0 {supply}
iphoto light iin dc 0 ac 1
cpd iin 0 0.5p
cout tia_out 0 70f
cref tia_ref 0 70f

xfilter_1 vdd vtia_1 vlatch_1 vgd_1 vss supply_filter
x1 iin tia_out tia_ref prep pulse pulse_b pd vtia_1 vlatch_1 vgd_1 vdd vss tia_core

* two more copies for the loop two-port, iin and tia_out held at the dark levels of x1
cpd2 iin2 0 0.5p
cout2 out2 0 70f
cref2 ref2 0 70f
ein2 ein2 0 iin 0 1
eout2 eout2 0 tia_out 0 1
vin2 iin2 ein2 dc 0 ac 1
vout2 out2 eout2 dc 0 ac 0
xfilter_2 vdd vtia_2 vlatch_2 vgd_2 vss supply_filter
x2 iin2 out2 ref2 prep pulse pulse_b pd vtia_2 vlatch_2 vgd_2 vdd vss tia_core
cpd3 iin3 0 0.5p
cout3 out3 0 70f
cref3 ref3 0 70f
vin3 iin3 ein2 dc 0 ac 0
vout3 out3 eout2 dc 0 ac 1
xfilter_3 vdd vtia_3 vlatch_3 vgd_3 vss supply_filter
x3 iin3 out3 ref3 prep pulse pulse_b pd vtia_3 vlatch_3 vgd_3 vdd vss tia_core

.control
set num_threads=1

* high gain: hold at 0 V
alter vprep dc = 0
op
let dark_iin_high = v(iin)
let dark_out_high = v(tia_out)
let dark_ref_high = v(tia_ref)
let hold_high = v(x1.hold)
print dark_iin_high dark_out_high dark_ref_high hold_high

alter iphoto acmag = 1
alter vsup acmag = 0
alter vin2 acmag = 0
alter vout3 acmag = 0
ac dec 50 1e6 2e10
let zdiff = mag(v(tia_out) - v(tia_ref))
let zout = mag(v(tia_out))
meas ac zt_high find zdiff at=10e6
meas ac zout_high find zout at=10e6
meas ac zout_max_high max zout
let limit = zt_high / sqrt(2)
meas ac bw_high when zdiff=limit fall=last
let peaking_high = db(zout_max_high / zout_high)
let phase_out = 180 / pi * cph(v(tia_out))
meas ac f0_high when phase_out=90
meas ac zout_f0_high find zout when phase_out=90
let q_phase_high = zout_f0_high / zout_high
print peaking_high q_phase_high
set zt_value = "$&zt_high"

* loop two-port at 10 MHz
alter iphoto acmag = 0
alter vin2 acmag = 1
alter vout3 acmag = 1
ac lin 1 10e6 10e6
let y11 = -i(vin2)
let y21 = -i(vout2)
let y12 = -i(vin3)
let y22 = -i(vout3)
let w = 2 * pi * 10e6
let rf_high = -1 / real(y12)
let cf_high = -imag(y12) / w
let ci_high = imag(y11) / w - cf_high
let co_high = imag(y22) / w - cf_high
let gm_high = real(y21) + 1 / rf_high
let go_high = real(y22) - 1 / rf_high
let gsum = gm_high + go_high
let b1_high = ci_high * (go_high + 1 / rf_high) * rf_high / gsum + co_high / gsum + rf_high * cf_high
let b2_high = rf_high * (ci_high * co_high + ci_high * cf_high + co_high * cf_high) / gsum
let q_loop_high = sqrt(b2_high) / b1_high
print rf_high cf_high ci_high co_high gm_high go_high b1_high q_loop_high

* input noise to 833 MHz; tia_out alone sees only the main amplifier, tia_ref only the replica
alter vin2 acmag = 0
alter vout3 acmag = 0
alter iphoto acmag = 1
noise v(tia_out, tia_ref) iphoto dec 50 1e5 833e6
let noise_in_total = onoise_total / $zt_value
print noise_in_total
noise v(tia_out) iphoto dec 50 1e5 833e6
let noise_in_main = onoise_total / $zt_value
print noise_in_main
noise v(tia_ref) iphoto dec 50 1e5 833e6
let noise_in_replica = onoise_total / $zt_value
print noise_in_replica

* supply ripple at 100 MHz
alter iphoto acmag = 0
alter vsup acmag = 1
ac lin 1 100e6 100e6
let ripple = mag(v(tia_out) - v(tia_ref))
let psr_main = mag(v(tia_out))
let psr_replica = mag(v(tia_ref))
let psr_mismatch = ripple / psr_main
print ripple psr_main psr_replica psr_mismatch
alter vsup acmag = 0

* low gain: hold at vdd
alter vprep dc = $&vsup
op
let dark_iin_low = v(iin)
let dark_out_low = v(tia_out)
let dark_ref_low = v(tia_ref)
let hold_low = v(x1.hold)
print dark_iin_low dark_out_low dark_ref_low hold_low

alter iphoto acmag = 1
alter vsup acmag = 0
alter vin2 acmag = 0
alter vout3 acmag = 0
ac dec 50 1e6 2e10
let zdiff = mag(v(tia_out) - v(tia_ref))
let zout = mag(v(tia_out))
meas ac zt_low find zdiff at=10e6
meas ac zout_low find zout at=10e6
meas ac zout_max_low max zout
let limit = zt_low / sqrt(2)
meas ac bw_low when zdiff=limit fall=last
let peaking_low = db(zout_max_low / zout_low)
let phase_out = 180 / pi * cph(v(tia_out))
meas ac f0_low when phase_out=90
meas ac zout_f0_low find zout when phase_out=90
let q_phase_low = zout_f0_low / zout_low
print peaking_low q_phase_low
set zt_value = "$&zt_low"

* loop two-port at 10 MHz
alter iphoto acmag = 0
alter vin2 acmag = 1
alter vout3 acmag = 1
ac lin 1 10e6 10e6
let y11 = -i(vin2)
let y21 = -i(vout2)
let y12 = -i(vin3)
let y22 = -i(vout3)
let w = 2 * pi * 10e6
let rf_low = -1 / real(y12)
let cf_low = -imag(y12) / w
let ci_low = imag(y11) / w - cf_low
let co_low = imag(y22) / w - cf_low
let gm_low = real(y21) + 1 / rf_low
let go_low = real(y22) - 1 / rf_low
let gsum = gm_low + go_low
let b1_low = ci_low * (go_low + 1 / rf_low) * rf_low / gsum + co_low / gsum + rf_low * cf_low
let b2_low = rf_low * (ci_low * co_low + ci_low * cf_low + co_low * cf_low) / gsum
let q_loop_low = sqrt(b2_low) / b1_low
print rf_low cf_low ci_low co_low gm_low go_low b1_low q_loop_low
.endc

.end
