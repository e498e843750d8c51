* cut_majnp: wv_majnp_1 with the gate of MN6 cut from CLKB onto a net of its own, so the predischarge
* device's gate floats; the generator must refuse it and name the net

.SUBCKT cut_majnp Y A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:B VSS:B
MN10 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP10 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP0 X CLK VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN0 X A n1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 n1 B nf VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 X C n2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 n2 A nf VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 n2 B nf VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 nf CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 pf CLKB VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP2 Y X pf VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN6 Y CLKB_cut VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
