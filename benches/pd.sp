* romtia_afe supply current in power-down, each gain held
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.option method=gear reltol=1e-4

vpd pd_source 0 pwl(0 0 20n 0 20.1n {vdd})

* high gain held, low gain prepared
vsupply_high vdd_high 0 {vdd}
vgain_high gain_high 0 {vdd}
ipd_high 0 iin_high dc 0
xhigh iin_high outp_high outn_high gain_high 0 0 pd_source vdd_high afe_bench

* low gain held, high gain prepared
vsupply_low vdd_low 0 {vdd}
vgain_low gain_low 0 0
ipd_low 0 iin_low dc 0
xlow iin_low outp_low outn_low gain_low 0 0 pd_source vdd_low afe_bench

.ic v(xhigh.xafe.xtia.hold)=0 v(xlow.xafe.xtia.hold)={vdd}

.control
set num_threads=1
save vsupply_high#branch vsupply_low#branch
tran 20p 200n 0 1n
meas tran idd_high avg i(vsupply_high) from=100n to=200n
meas tran idd_low avg i(vsupply_low) from=100n to=200n
let high_ua = -1e6 * idd_high
let low_ua = -1e6 * idd_low
* one figure for each gain, and the row holds both
echo "idd_ua = $&high_ua"
echo "idd_ua = $&low_ua"
.endc
.end
