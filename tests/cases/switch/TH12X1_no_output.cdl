* TH12X1 without its output inverter, MNO and MPO, so that nothing drives Q
.SUBCKT TH12X1 A B Q VDD VSS
MPN0 inner A nor1 VDD sg13_lv_pmos w=1.000u l=0.130u
MPN1 nor1 B VDD VDD sg13_lv_pmos w=1.000u l=0.130u
MNN0 inner A VSS VSS sg13_lv_nmos w=0.500u l=0.130u
MNN1 inner B VSS VSS sg13_lv_nmos w=0.500u l=0.130u
.ENDS
