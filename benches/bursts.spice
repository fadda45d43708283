* burst sequence through romtia_afe, after its pattern file
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xdut iin outp outn vgain_source start_source 0 0 vdd afe_bench

* the first start edge switches from the other gain
.ic v(xdut.xafe.xtia.hold)={vdd*hold_start_share}

.control
set num_threads=1
save vdd outp outn v(xdut.xafe.prep) v(xdut.xafe.xtia.hold)
tran 10p $&stop_time 0 20p
let diff = v(outp) - v(outn)
let prep = v(xdut.xafe.prep)
let hold = v(xdut.xafe.xtia.hold)
set wr_singlescale
set wr_vecnames
wrdata bursts.txt vdd diff prep hold
.endc
