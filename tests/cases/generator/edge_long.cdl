* edge_long: an inverter with a 0.5 um channel beside one with 0.13 um, 10 nm short of 4 sites,
* so the cell's content is centred by its true extent and not by the first column's end twice

.SUBCKT edge_long Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 d1 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.5u ng=1
MP1 d1 A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.5u ng=1
MN2 Y d1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP2 Y d1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS
