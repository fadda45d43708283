diffpair and followers fed by bias
.include corner.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/diffpair.spice
.include ../../build/netlist/followers.spice

.param vcm=0.5
.csparam vcm={vcm}

* supplies, one per cell for branch currents
Vbias_sup vdd_bias 0 {vsup}
Vpair_sup vdd_pair 0 {vsup}
Vfol_sup vdd_fol 0 {vsup}

* TIA output and reference through their output impedance
Vinp src_p 0 dc {vcm} ac 1
Vinn src_n 0 dc {vcm}
Rinp src_p inp 100 noisy=0
Rinn src_n inn 100 noisy=0

* power-down, released from t = 0; asserted at 60 ns for the leakage figure
Vpd pd_src 0 pwl(0 0 60n 0 60.1n {vsup})
Rpd pd_src pd 100

Xbias pd nbias pbias vdd_bias 0 bias
Xpair inp inn mid_p mid_n nbias vdd_pair 0 diffpair
Xfol mid_p mid_n outp outn nbias vdd_fol 0 followers
Cload_p outp 0 150f
Cload_n outn 0 150f

.control
set num_threads=1

* start-up from all nodes at 0 V
save all @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xpair.xm1.nsg13_lv_nmos[ids] @n.xpair.xm2.nsg13_lv_nmos[ids] @n.xfol.xm1.nsg13_lv_nmos[ids] @n.xfol.xm2.nsg13_lv_nmos[ids]
tran 20p 55n uic
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let ipair = -i(Vpair_sup)
let ifol = -i(Vfol_sup)
let ibias = -i(Vbias_sup)
let itotal = ipair + ifol + ibias
meas tran iref_final avg iref from=45n to=55n
let ref_error = abs(iref - iref_final) / iref_final
meas tran startup_time when ref_error=0.05 fall=last
meas tran outp_final avg v(outp) from=45n to=55n
let out_error = abs(v(outp) - outp_final)
meas tran outp_settled when out_error=2m fall=last
let settle_after_bias = outp_settled - startup_time
meas tran i_pair avg ipair from=45n to=55n
meas tran i_followers avg ifol from=45n to=55n
meas tran i_bias avg ibias from=45n to=55n
meas tran i_total avg itotal from=45n to=55n
meas tran i_branch_pair_p avg @n.xpair.xm1.nsg13_lv_nmos[ids] from=45n to=55n
meas tran i_branch_pair_n avg @n.xpair.xm2.nsg13_lv_nmos[ids] from=45n to=55n
meas tran i_branch_fol_p avg @n.xfol.xm1.nsg13_lv_nmos[ids] from=45n to=55n
meas tran i_branch_fol_n avg @n.xfol.xm2.nsg13_lv_nmos[ids] from=45n to=55n
meas tran v_tail avg v(xpair.tail) from=45n to=55n
meas tran v_pair_out avg v(mid_p) from=45n to=55n
meas tran v_out_cm avg v(outp) from=45n to=55n
meas tran v_sink_n avg v(outn) from=45n to=55n
meas tran v_nbias avg v(nbias) from=45n to=55n
meas tran v_pbias avg v(pbias) from=45n to=55n
print startup_time settle_after_bias

* power-down asserted at 60 ns; leakage read once the outputs have drifted to rest
tran 100p 400n uic
let ipair = -i(Vpair_sup)
let ifol = -i(Vfol_sup)
let ibias = -i(Vbias_sup)
let itotal = ipair + ifol + ibias
meas tran i_powerdown avg itotal from=380n to=400n
meas tran i_powerdown_bias avg ibias from=380n to=400n
meas tran i_powerdown_pair avg ipair from=380n to=400n
meas tran i_powerdown_followers avg ifol from=380n to=400n
meas tran v_nbias_powerdown find v(nbias) at=400n
meas tran v_pbias_powerdown find v(pbias) at=400n

* small-signal gain, bandwidth, input capacitance
ac dec 40 1meg 20g
let vin = v(inp) - v(inn)
let gain_pair = (v(mid_p) - v(mid_n)) / vin
let gain_chain = (v(outp) - v(outn)) / vin
let gain_fol = (v(outp) - v(outn)) / (v(mid_p) - v(mid_n))
meas ac gain_pair_10meg find vm(gain_pair) at=10meg
meas ac gain_chain_10meg find vm(gain_chain) at=10meg
meas ac gain_fol_10meg find vm(gain_fol) at=10meg
let pair_norm = vm(gain_pair) / gain_pair_10meg
let chain_norm = vm(gain_chain) / gain_chain_10meg
let fol_norm = vm(gain_fol) / gain_fol_10meg
meas ac bw_pair when pair_norm=0.7071 fall=1
meas ac bw_followers when fol_norm=0.7071 fall=1
meas ac bw_chain when chain_norm=0.7071 fall=1
let cin = imag(-i(Vinp) / v(inp)) / (2 * pi * frequency)
meas ac cin_inp find cin at=100meg
set gain_chain_value = "$&gain_chain_10meg"

* pair supply rejection at 100 MHz; the differential term is zero until layout mismatch
alter Vinp ac=0
alter Vpair_sup ac=1
ac dec 10 10meg 1g
let supply_to_diff = vm(mid_p) - vm(mid_n)
meas ac psr_pair_diff find supply_to_diff at=100meg
meas ac psr_pair_single find vm(mid_p) at=100meg
alter Vpair_sup ac=0
alter Vinp ac=1

* input-referred noise over 833 MHz, source resistors noiseless
noise v(outp, outn) Vinp dec 40 1meg 833meg
let noise_in_rms = inoise_total
let noise_out_rms = onoise_total
print noise_in_rms noise_out_rms

* linearity over +-60 mV on inp, inn held at the dark level
let sweep_low = vcm - 0.06
let sweep_high = vcm + 0.06
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
dc Vinp $sweep_low $sweep_high 0.005
let vout_diff = v(outp) - v(outn)
let vin_diff = v(inp) - v(inn)
meas dc out_minus find vout_diff at=$sweep_low
meas dc out_plus find vout_diff at=$sweep_high
let gain_60mv = abs(out_plus - out_minus) / 0.12
let compression_60mv = 1 - gain_60mv / $gain_chain_value
print gain_60mv compression_60mv
.endc
.end
