* weak, strong and weak bursts through the model, driven as the datasheet drives the chip, after its pattern file
* vgain takes the next burst's gain at each payload start, about 100 ns
* before the next start edge, so a model that took vgain as the held gain
* would switch inside the burst.
vsupply vdd 0 {vdd}
xdut iin outp outn vgain_source start_source 0 0 vdd afe_bench

.control
set num_threads=1
save vdd outp outn xdut.vgain
tran 10p $&stop_time 0 20p
let diff = v(outp) - v(outn)
let vgain = v(xdut.vgain)
set wr_singlescale
set wr_vecnames
wrdata model_datasheet.txt vdd vgain diff
.endc
