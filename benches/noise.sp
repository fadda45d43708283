* romtia_afe input noise at high gain, estimated from .noise
.include $ROOT/netlist/romtia_afe.spice
.include $ROOT/benches/fixture.spice

.param light_ac=1 supply_ac=0
.include $ROOT/benches/transfer_high.spice

.control
ac dec 20 1meg 1g
let zt = mag(v(outp) - v(outn))
meas ac zt_mid find zt at=10meg

* output noise to 833 MHz over the mid-band transimpedance
noise v(outp, outn) ipd dec 20 10k 833meg
setplot noise1
let input_density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt input_density
setplot noise2
let in_rms_na = 1e9 * onoise_total / ac1.zt_mid
echo "in_rms_na = $&in_rms_na"
let out_rms_mv = 1e3 * onoise_total
echo "out_rms_mv = $&out_rms_mv"
.endc
.end
