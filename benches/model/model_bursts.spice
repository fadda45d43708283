* burst sequence through the model, after its pattern file
vsupply vdd 0 {vdd}
xdut iin outp outn vgain_source start_source 0 0 vdd afe_bench

.control
set num_threads=1
save vdd outp outn
tran 10p $&stop_time 0 20p
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_bursts.txt vdd diff
.endc
