.SUBCKT TAP VDD VSS
.ENDS
