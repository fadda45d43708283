* romtia_afe: burst-mode TIA front end
.subckt romtia_afe iin outp outn vgain start track pd vdd vss
.param wire_load=1

xprepare vgain prep vss prepare
xmono start track pd pulse pulse_b vdd vss monostable
xfilter vdd vtia vlatch vgd vss supply_filter
xtia iin tia_out tia_ref prep pulse pulse_b pd vtia vlatch vgd vdd vss tia_core
xpair tia_out tia_ref pair_p pair_n nbias vdd vss diffpair
xfollow pair_p pair_n outp outn nbias vdd vss followers
xbias pd nbias pbias vtia vss bias

* estimated wire loads between the blocks
* tia_core is drawn and extracted, so its own wiring is in its netlist. The
* loads on iin, tia_out and tia_ref are only the runs outside it (pad to
* input, outputs to the pair), equal on main and replica.
cw_iin iin vss {wire_load*8f}
cw_tia_out tia_out vss {wire_load*5f}
cw_tia_ref tia_ref vss {wire_load*5f}
cw_prep prep vss {wire_load*20f}
cw_pulse pulse vss {wire_load*10f}
cw_pulse_b pulse_b vss {wire_load*10f}
cw_pair_p pair_p vss {wire_load*8f}
cw_pair_n pair_n vss {wire_load*8f}
cw_outp outp vss {wire_load*15f}
cw_outn outn vss {wire_load*15f}
cw_nbias nbias vss {wire_load*20f}
.ends romtia_afe
