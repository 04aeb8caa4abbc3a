.SUBCKT TH22X1 A B Q VDD VSS
MNS0 inner A set1 VSS sg13_lv_nmos w=0.50u l=0.13u
MNS1 set1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPR0 inner A reset1 VDD sg13_lv_pmos w=1.00u l=0.13u
MPR1 reset1 B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MNO Q inner VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Q inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNK inner Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MPK inner Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
