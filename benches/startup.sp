* romtia_afe start-up from 0 V on every node
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
ipd 0 iin dc 0
xdut iin outp outn 0 0 0 pd_source vdd afe_bench

.control
set num_threads=1
save vdd v(xdut.pd) v(xdut.xafe.xbias.nr)

* every node from 0 V, the supply and pd up at once
tran 10p 60n uic
let pd = v(xdut.pd)
* the reference current through a fixed rppd, read as the voltage across it
let bias = v(xdut.xafe.xbias.nr)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd pd bias
.endc
.end
