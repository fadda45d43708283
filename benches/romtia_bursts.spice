* burst sequence through romtia, after its pattern file
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xdut iin outp outn ready vgain_source clk_source rst_source pd_source start_source 0 vdd romtia_bench

* The first start edge switches from the other gain. The nodeset gives the
* noise runs' operating point the same start, which it cannot find alone at
* slow_cold.
.ic v(xdut.xromtia.xafe.xtia.hold)={vdd*hold_start_share}
.nodeset v(xdut.xromtia.xafe.xtia.hold)={vdd*hold_start_share}

* A copy of the front end for the eyes' noise, with the bursts' mean light.
* Its switch is held closed by track, so vgain sets its gain in DC, as in the
* noise bench, because the latch's operating point can land on either state.
.param noise_share=0 noise_light=5.5u
vnoise_gain noise_gain 0 {vdd*noise_share}
vnoise_track noise_track 0 {vdd}
inoise 0 iin_noise dc {noise_light} ac 1
xnoise iin_noise outp_noise outn_noise noise_gain 0 noise_track 0 vdd afe_bench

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

* rms output noise to 833 MHz, high gain at the weak burst's mean light, then
* low gain at the strong burst's
reset
save all
noise v(outp_noise, outn_noise) inoise dec 20 10k 833meg
let noise_high_mv = 1e3 * onoise_total
echo "noise_high_mv = $&noise_high_mv"
alterparam noise_share = 1
alterparam noise_light = 165u
reset
save all
noise v(outp_noise, outn_noise) inoise dec 20 10k 833meg
let noise_low_mv = 1e3 * onoise_total
echo "noise_low_mv = $&noise_low_mv"
.endc
