* romtia_afe supply current in power-down
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpd pd_source 0 pwl(0 0 20n 0 20.1n {vdd})
vgain gain 0 {vdd}
ipd 0 iin dc 0
xdut iin outp outn gain 0 0 pd_source vdd afe_bench

.ic v(xdut.xafe.xtia.hold)=0

.control
set num_threads=1
save vsupply#branch
tran 20p 200n 0 1n
meas tran idd avg i(vsupply) from=100n to=200n
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end
