* step_nor2: a two-input NOR whose N fingers, 0.64 um and 0.42 um wide, share a contacted diffusion

.SUBCKT step_nor2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP1 Y B n1 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS
