* tia_core alone: high-gain transimpedance and bandwidth, photodiode current into iin
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0

* vtia, vlatch and vgd through the front end's supply filter
xrtia vdd vtia vss rppd w=5e-6 l=1e-6 m=1 b=0
xctia vtia vss cap_cmim w=50e-6 l=50e-6 m=24
xrlatch vdd vlatch vss rppd w=4e-6 l=4.2e-6 m=1 b=0
xclatch vlatch vss cap_cmim w=58e-6 l=58e-6 m=4
xrgd vdd vgd vss rppd w=20e-6 l=1.25e-6 m=1 b=0
xcgd vgd vss cap_cmim w=58e-6 l=58e-6 m=30

* controls: powered up, hold switch closed on a prepared level of 0 V (high gain)
vpd pd_source 0 0
rpd pd_source pd 100
vpulse pulse_source 0 {vdd}
rpulse pulse_source pulse 100
vpulse_b pulse_b_source 0 0
rpulse_b pulse_b_source pulse_b 100
* prep as the front end drives it: vgain's 200 Ohm, Rprep and the prepare MIM
vprep prep_source 0 0
rsource prep_source prep_in 200
xrprep prep_in prep vss rppd w=2e-6 l=3.6e-6 m=1 b=0
xcprep prep vss cap_cmim w=115.5e-6 l=115.5e-6 m=1

* photodiode with its pad, and the differential pair's gates on each output
ipd vdd iin dc 0 ac 1
cpd iin 0 0.5p
xcout tia_out vss cap_cmim w=6.83e-6 l=6.83e-6 m=1
xcref tia_ref vss cap_cmim w=6.83e-6 l=6.83e-6 m=1

xdut iin tia_out tia_ref prep pulse pulse_b pd vtia vlatch vgd vdd vss tia_core

.control
set num_threads=1
op
print v(xdut.hold)
ac dec 50 1meg 20g
let zt = mag(v(tia_out) - v(tia_ref))
* signed at 10 MHz, where the phase lag is small: current into iin pulls tia_out down
let zt_real = -real(v(tia_out) - v(tia_ref))
meas ac zt_high_ohm find zt_real at=10meg
meas ac zt_mid find zt at=10meg
let edge = zt_mid / sqrt(2)
meas ac bw_high_hz when zt=edge fall=last
let bw_high_mhz = bw_high_hz / 1e6
echo "bw_high_mhz = $&bw_high_mhz"
.endc

.end
