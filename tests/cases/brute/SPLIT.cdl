* a placement case, not a circuit: the lone N finger is best given a column of its own
.SUBCKT SPLIT A B Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=0.500u l=0.130u
MP1 p1 B p2 VDD sg13_lv_pmos w=0.500u l=0.130u
MP2 p2 B p3 VDD sg13_lv_pmos w=0.500u l=0.130u
MN0 Y B VSS VSS sg13_lv_nmos w=0.500u l=0.130u
.ENDS
