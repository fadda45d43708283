* romtia_afe supply ripple at the differential output, high gain
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param light_ac=0 supply_ac=1
.include $ROOT/benches/transfer_high.spice

.control
ac dec 20 10meg 1g
let ripple_out = mag(v(outp) - v(outn))
let ripple_tia = mag(v(xdut.xafe.tia_out) - v(xdut.xafe.tia_ref))
meas ac ripple_vv find ripple_out at=100meg
meas ac ripple_tia_vv find ripple_tia at=100meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt ripple_out ripple_tia
.endc
.end
