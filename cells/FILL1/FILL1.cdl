.SUBCKT FILL1 VDD VSS
.ENDS
