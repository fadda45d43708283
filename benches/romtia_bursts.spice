* burst sequence through romtia, after its pattern file
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xdut iin outp outn ready vgain_source clk_source rst_source pd_source start_source 0 vdd romtia_bench

* the first start edge switches from the other gain
.ic v(xdut.xromtia.xafe.xtia.hold)={vdd*hold_start_share}

.control
set num_threads=1
save vdd outp outn ready v(xdut.xromtia.xafe.prep) v(xdut.xromtia.xafe.xtia.hold)
tran 10p $&stop_time 0 20p
let diff = v(outp) - v(outn)
let prep = v(xdut.xromtia.xafe.prep)
let hold = v(xdut.xromtia.xafe.xtia.hold)
set wr_singlescale
set wr_vecnames
wrdata bursts.txt vdd diff prep hold ready
.endc
