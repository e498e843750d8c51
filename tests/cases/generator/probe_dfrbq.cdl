* probe_dfrbq: master-slave D flip-flop with active-low reset, the copy of the TMR flip-flop
* the master is transparent while CLK is low and the slave while CLK is high, so D is taken at the rising CLK
* each latch holds through a 0.3 um keeper: an inverter in the master, a NAND with RESET_B in the slave
* RESET_B low forces the master's m2 and the slave's s1 high, so Q is low on either clock phase

.SUBCKT probe_dfrbq Q D RESET_B CLK VDD VSS
*.PININFO D:I RESET_B:I CLK:I Q:O VDD:B VSS:B
MN1 ckn CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 ckn CLK VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN2 ckp ckn VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP2 ckp ckn VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN3 m1 ckn D VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP3 m1 ckp D VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN4 m2 m1 mx VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 mx RESET_B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP4 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP5 m2 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN6 mf m2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP6 mf m2 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN7 m1 ckp mf VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP7 m1 ckn mf VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN8 s1 ckp m2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP8 s1 ckn m2 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN9 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP9 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN10 sf s2 sx VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN11 sx RESET_B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP10 sf s2 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP11 sf RESET_B VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN12 s1 ckn sf VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP12 s1 ckp sf VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN13 Q s1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP13 Q s1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
.ENDS
