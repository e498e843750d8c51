* cells drawn by drawn.py on the template's strips

.SUBCKT tie_inv2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS

.SUBCKT tie_inv1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS

.SUBCKT wire_inv2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS

.SUBCKT step_shared Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

.SUBCKT step_apart Y Z A B VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 Z B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

.SUBCKT stack_p Y Z A VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.34u l=0.13u ng=1
MP1 Z A VDD VDD sg13_lv_pmos m=1 w=0.39u l=0.13u ng=1
.ENDS
