* one nmos of 1.28 um between Y and VSS, written four ways, and fold_half at half that width

.SUBCKT fold_one Y A VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.28u l=0.13u ng=1
.ENDS

.SUBCKT fold_ng2 Y A VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.28u l=0.13u ng=2
.ENDS

.SUBCKT fold_pair Y A VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 VSS A Y VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS

.SUBCKT fold_m2 Y A VSS
MN0 Y A VSS VSS sg13_lv_nmos m=2 w=0.64u l=0.13u ng=1
.ENDS

.SUBCKT fold_half Y A VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
