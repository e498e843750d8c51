* wv_filtw1_1: narrow transient filter, Y = A once A has held for one tap's delay
* Y is the majority of A, D1 (A through tap 1) and D2 (D1 through tap 2), so a pulse shorter than
* one tap's delay never reaches Y; the specification's window is 200 to 500 ps at both corners
* each tap is two inverters at the full strips (N 0.64u, P 0.94u) with 0.30u channels; the length was
* chosen by simulating this netlist at both corners and loads of 1 to 100 fF (doc/datasheets/wv_filtw1_1.md)
* the majority is the mirror gate of wv_maj3i_1 on A, D1 and D2, and an output inverter of three fingers,
* which keeps the rejected width within the window up to the 100 fF that the Liberty allows on Y

.SUBCKT wv_filtw1_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN10 T1 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.30u ng=1
MP10 T1 A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.30u ng=1
MN11 D1 T1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.30u ng=1
MP11 D1 T1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.30u ng=1
MN20 T2 D1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.30u ng=1
MP20 T2 D1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.30u ng=1
MN21 D2 T2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.30u ng=1
MP21 D2 T2 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.30u ng=1
MN0 YB A n1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 n1 D1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 YB D2 n2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 n2 D1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 YB A p1 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP1 p1 D1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP2 YB D2 p2 VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP4 p2 D1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN5 Y YB VSS VSS sg13_lv_nmos m=1 w=1.92u l=0.13u ng=3
MP5 Y YB VDD VDD sg13_lv_pmos m=1 w=2.82u l=0.13u ng=3
.ENDS
