* romtia_afe weak, strong and weak PRBS7 bursts, gain switched by prepare and hold
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/patterns/burst_long.spice

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xdut iin outp outn vgain_source start_source 0 0 vdd afe_bench

* the first start edge switches from the other gain
.ic v(xdut.xafe.xtia.hold)={vdd*hold_start_share}

.control
set num_threads=1
save vdd outp outn v(xdut.xafe.prep) v(xdut.xafe.xtia.hold)
tran 10p 382n 0 20p
let diff = v(outp) - v(outn)
let prep = v(xdut.xafe.prep)
let hold = v(xdut.xafe.xtia.hold)
set wr_singlescale
set wr_vecnames
wrdata burst_long.txt vdd diff prep hold
.endc
.end
