* TH33X1 with a gated keeper without MNG0, its gate on A, so that A alone at 1 leaves the keeper open
.SUBCKT TH33X1 A B C Q VDD VSS
MNS0 inner A set1 VSS sg13_lv_nmos w=0.740u l=0.130u
MNS1 set1 B set2 VSS sg13_lv_nmos w=0.740u l=0.130u
MNS2 set2 C VSS VSS sg13_lv_nmos w=0.740u l=0.130u
MPR0 inner A reset1 VDD sg13_lv_pmos w=1.500u l=0.130u
MPR1 reset1 B reset2 VDD sg13_lv_pmos w=1.500u l=0.130u
MPR2 reset2 C VDD VDD sg13_lv_pmos w=1.500u l=0.130u
MNO Q inner VSS VSS sg13_lv_nmos w=0.740u l=0.130u
MPO Q inner VDD VDD sg13_lv_pmos w=1.120u l=0.130u
MNK inner Q keep VSS sg13_lv_nmos w=0.150u l=0.130u
MPK inner Q VDD VDD sg13_lv_pmos w=0.150u l=0.130u
MNG1 keep B VSS VSS sg13_lv_nmos w=0.150u l=0.130u
MNG2 keep C VSS VSS sg13_lv_nmos w=0.150u l=0.130u
.ENDS
