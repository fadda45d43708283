* romtia_afe as its Verilog-A model, build/model/romtia_afe.osdi
* A deck adds the model card, for example
* .model romtia_afe_model romtia_afe_va
* which takes the typical fit, or the fitted values of its own corner.
.subckt romtia_afe iin outp outn vgain start track pd vdd vss
nafe iin outp outn vgain start track pd vdd vss romtia_afe_model
.ends romtia_afe
