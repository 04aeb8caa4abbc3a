.SUBCKT NAND2X1 A B Y VDD VSS
MPA Y A VDD VDD sg13_lv_pmos w=1.000u l=0.130u
MPB Y B VDD VDD sg13_lv_pmos w=1.000u l=0.130u
MNA Y A mid VSS sg13_lv_nmos w=0.740u l=0.130u
MNB mid B VSS VSS sg13_lv_nmos w=0.740u l=0.130u
.ENDS
