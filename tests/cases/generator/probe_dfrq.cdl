.SUBCKT probe_dfrq Q D RESET_B CLK VDD VSS
*.PININFO D:I RESET_B:I CLK:I Q:O VDD:B VSS:B
* clock
MN1 ckn CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 ckn CLK VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN2 ckp ckn VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP2 ckp ckn VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
* master, open while CLK is low
MN3 m1 ckn D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 m1 ckp D VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4 m1 m2 mn VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN5 mn ckp VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 m1 m2 mp VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP5 mp ckn VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6 m2 m1 mx VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7 mx RESET_B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP6 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP7 m2 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* slave, open while CLK is high
* the keeper is a clocked NAND with RESET_B, so s1 is pulled high while CLK is low and reset is held
MN8 s1 ckp m2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP8 s1 ckn m2 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN9 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP9 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN10 s1 ckn sn VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN11 sn s2 sx VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN12 sx RESET_B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP10 s1 ckp sp VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP11 sp s2 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP12 sp RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* output
MN13 Q s1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP13 Q s1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS
