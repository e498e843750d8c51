* wv_majnp_1: np-dynamic (NORA) majority, Y = CLK & (A&B | B&C | C&A)
* N stage: X precharged high by MP0 while CLK is low, pulled low through the majority network and the foot MN5 while CLK is high
* P stage: Y predischarged low by MN6 while CLK is low (CLKB high), pulled high through MP2 (on X low) and the foot MP1 while CLK is high
* CLKB comes from the cell's own clock inverter
* keeper: MP8 holds X high during evaluate through the feedback inverter MN7/MP7, against charge sharing with
* n1 and n2 and a data input that falls late; it is weak enough that the N stage overrides it, and Y floats low

.SUBCKT wv_majnp_1 Y A B C CLK VDD VSS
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
MN6 Y CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7 XB X VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP7 XB X VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP8 X XB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.3u ng=1
.ENDS
