* romtia_afe supply power at each gain
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.option method=gear reltol=1e-4

vsupply_high vdd_high 0 {vdd}
vsupply_low vdd_low 0 {vdd}
vgain_high gain_high 0 0
vgain_low gain_low 0 {vdd}
ipd_high 0 iin_high dc 0
ipd_low 0 iin_low dc 0
xhigh iin_high outp_high outn_high gain_high 0 0 0 vdd_high afe_bench
xlow iin_low outp_low outn_low gain_low 0 0 0 vdd_low afe_bench

.ic v(xhigh.xafe.xtia.hold)=0 v(xlow.xafe.xtia.hold)={vdd}

.control
set num_threads=1
save vsupply_high#branch vsupply_low#branch vdd_high
tran 10p 20n
meas tran idd_high avg i(vsupply_high) from=10n to=20n
meas tran idd_low avg i(vsupply_low) from=10n to=20n
meas tran supply avg v(vdd_high) from=10n to=20n
let high_mw = -1e3 * idd_high * supply
let low_mw = -1e3 * idd_low * supply
echo "high_mw = $&high_mw"
echo "low_mw = $&low_mw"
.endc
.end
