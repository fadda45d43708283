* romtia_afe in its bench surroundings
.subckt afe_bench iin outp outn vgain_source start_source track_source pd_source vdd
xafe iin outp outn vgain start track pd vdd 0 romtia_afe

* photodiode and pad
cpd iin 0 0.5p

* slicer input on each output
cload_p outp 0 150f
cload_n outn 0 150f

* source impedances
rvgain vgain_source vgain 200
rstart start_source start 100
rtrack track_source track 100
rpd pd_source pd 100
.ends afe_bench

* romtia in its bench surroundings, driven from the MAC's clock domain
.subckt romtia_bench iin outp outn ready vgain_source clk_source rst_source pd_source start_source track_source vdd
xromtia iin outp outn vgain clk rst_n pd_req start_req ready track vdd 0 romtia

* photodiode and pad
cpd iin 0 0.5p

* slicer input on each output, and the MAC's flop on ready
cload_p outp 0 150f
cload_n outn 0 150f
cload_ready ready 0 5f

* source impedances
rvgain vgain_source vgain 200
rclk clk_source clk 100
rrst rst_source rst_n 100
rpd pd_source pd_req 100
rstart start_source start_req 100
rtrack track_source track 100
.ends romtia_bench
