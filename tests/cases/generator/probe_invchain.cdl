* probe_invchain: four inverters in a chain with 0.5 um channels, the delay stage of the transient filters
* the last inverter is twice the strip width, so the generator folds each of its devices into two fingers

.SUBCKT probe_invchain Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 d1 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.5u ng=1
MP1 d1 A VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.5u ng=1
MN2 d2 d1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.5u ng=1
MP2 d2 d1 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.5u ng=1
MN3 d3 d2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.5u ng=1
MP3 d3 d2 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.5u ng=1
MN4 Y d3 VSS VSS sg13_lv_nmos m=1 w=1.28u l=0.5u ng=2
MP4 Y d3 VDD VDD sg13_lv_pmos m=1 w=1.88u l=0.5u ng=2
.ENDS
