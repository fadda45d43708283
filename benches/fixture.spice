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
