* fold_inv3: an inverter folded into three fingers a side, so its input reaches three gate columns

.SUBCKT fold_inv3 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.92u l=0.13u ng=3
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.82u l=0.13u ng=3
.ENDS
