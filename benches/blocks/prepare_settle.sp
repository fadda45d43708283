prepare: prep settling after vgain steps
.include corner.spice
.include ../../build/netlist/prepare.spice


* vgain from a 200 Ohm source, rising at 10 ns and falling at 210 ns
Vgain src 0 PULSE(0 {vsup} 10n 100p 100p 200n 500n)
Rsrc src vgain 200
X1 vgain prep 0 prepare

.control
set num_threads=1
tran 50p 400n

meas tran t_up_1pct when v(prep)=0.99*vsup rise=1
meas tran t_dn_1pct when v(prep)=0.01*vsup fall=1
meas tran prep_up find v(prep) at=112.05n
meas tran prep_dn find v(prep) at=312.05n

let settle_up_1pct_ns = (t_up_1pct - 10.05e-9)*1e9
let settle_dn_1pct_ns = (t_dn_1pct - 210.15e-9)*1e9
let error_up_pct = (vsup - prep_up)/vsup*100
let error_dn_pct = prep_dn/vsup*100
print settle_up_1pct_ns settle_dn_1pct_ns
print error_up_pct error_dn_pct
.endc
.end
