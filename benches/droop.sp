* romtia_afe held gain voltage over 10 us, full supply across the open switch
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* high gain held with vdd prepared, low gain held with 0 V prepared
vgain_high gain_high 0 {vdd}
vgain_low gain_low 0 0
ipd_high 0 iin_high dc 0
ipd_low 0 iin_low dc 0
xhigh iin_high outp_high outn_high gain_high 0 0 0 vdd afe_bench
xlow iin_low outp_low outn_low gain_low 0 0 0 vdd afe_bench

.ic v(xhigh.xafe.xtia.hold)=0 v(xlow.xafe.xtia.hold)={vdd}

.control
set num_threads=1
save v(xhigh.xafe.xtia.hold) v(xlow.xafe.xtia.hold)

* bounded step over the 10 us
tran 1n 10u 0 5n
let hold_high = v(xhigh.xafe.xtia.hold)
let hold_low = v(xlow.xafe.xtia.hold)
set wr_singlescale
set wr_vecnames
wrdata droop.txt hold_high hold_low
.endc
.end
