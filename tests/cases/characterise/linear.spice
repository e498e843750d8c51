* linear follower for hand calculations: 5 fF on the input, an ideal follower into 10 kohm,
* and 1 Gohm from VDD to VSS; the load of each grid point is the C of the output RC
.subckt lin_rc Y A VDD VSS
cin A 0 5f
rleak VDD VSS 1g
eout drive 0 A 0 1
rout drive Y 10k
.ends
