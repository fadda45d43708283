* model at high gain, small signal, after the model's subcircuit
* track closes the switch, so vgain sets the gain in the operating point.
vsupply vdd 0 {vdd}
vgain gain 0 0
vtrack track 0 {vdd}
ipd 0 iin dc 0 ac 1
xdut iin outp outn gain 0 track 0 vdd afe_bench

.control
set num_threads=1
save outp outn
ac dec 40 1meg 20g
let zt = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt zt
.endc
