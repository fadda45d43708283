* romtia_afe weak and strong PRBS7 bursts, gain switched by prepare and hold
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/patterns/burst.spice
.include $ROOT/benches/bursts.spice
.end
