* small deck for the netlist reader

.SUBCKT inv_small Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.subckt nand_units Y A B VDD VSS
* comment lines may sit between a statement and its continuation
MP0 Y A VDD VDD sg13_lv_pmos
+ m=2 w=0.5um l=0.13um ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1e-6 l = 1.3e-7   $ spaces around the equals sign
MN0 Y A x1 VSS sg13_hv_nmos m=1 w=740.00n
* a continuation may follow a comment line
+ l=450n ng=2 ad=1.2p
MN1 x1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1 $ trailing comment
.ends nand_units

.SUBCKT fill_small VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
.END
