* romtia_afe weak, strong and weak PRBS7 bursts, gain switched by prepare and hold
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/patterns/burst_long.spice
.include $ROOT/benches/bursts.spice
.end
