.SUBCKT GARBLED A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=wide l=0.130u
MP0 Y A VDD VDD sg13_lv_pmos w=1.120u l=0.130u
.ENDS
