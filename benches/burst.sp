* romtia weak and strong PRBS7 bursts, gain switched by prepare and hold
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/netlist/romtia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/patterns/burst.spice
.include $ROOT/benches/romtia_bursts.spice
.end
