* wv_maj3i_1: static mirror majority-invert, Y = !(A&B | B&C | C&A)
* X1: every path is a two-high stack, at N 0.64u and P 0.94u (the full strips of the template), 86% and 84% of the kit's nand2_1 and nor2_1 stacks

.SUBCKT wv_maj3i_1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 Y C n2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP2 Y C p2 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP4 p2 B VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS
