* the nmos has lost its bulk
.SUBCKT inv_small Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
