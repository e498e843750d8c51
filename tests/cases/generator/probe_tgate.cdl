* probe_tgate: a transmission gate whose NMOS (CLK) and PMOS (CLKB) share one column with the poly split between them

.SUBCKT probe_tgate Y A CLK VDD VSS
*.PININFO A:I CLK:I Y:O VDD:B VSS:B
MN1 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN0 Y CLK A VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 Y CLKB A VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS
