.SUBCKT inv_small Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
#%@! 0x7f 0x3c &&& ~~
.ENDS
