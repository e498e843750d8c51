.SUBCKT buf_small Y A VDD VSS
XI0 mid A VDD VSS inv_small
XI1 Y mid VDD VSS inv_small
.ENDS
