* model characterisation: prepare, transfer to low gain and the strong burst's levels, after the cells
* vgain steps to vdd 80 ns before the start edge, as the datasheet drives it,
* and the strong levels come once the latch holds low gain with track low.
.param gain_step=2n start_edge=82n light_start=92n light_period=8n
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vgain gain_source 0 pwl(0 0 {gain_step} 0 {gain_step+100p} {vdd})
vstart start_source 0 pulse(0 {vdd} {start_edge} 100p 100p 6n 200n)
vtrack track 0 0
vpd pd 0 0

* 30 uA from the start, 300 uA for half of each period after light_start
ipd 0 iin pulse(30u 300u {light_start} 100p 100p {light_period/2-100p} {light_period})
xdut iin outp outn gain_source start_source track pd vdd afe_bench

.ic v(xdut.xafe.xtia.hold)=0

.control
set num_threads=1
save vdd v(xdut.start) v(xdut.vgain) v(xdut.xafe.prep) i(vgain) @ipd[current] outp outn
tran 5p 140n 0 50p
let start = v(xdut.start)
let pin = v(xdut.vgain)
let prep = v(xdut.xafe.prep)
let current = -i(vgain)
let light = @ipd[current]
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata char_transfer.txt vdd start pin prep current light diff
.endc
