chain_w2: the delay chain and majority of wv_filtw2_1 built by hand from devices, bisected as filtw2

* one tap stage, a mirror majority-invert and the output inverter
.subckt tap_w2 in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.64u l=0.63u
xp out in vdd vdd sg13_lv_pmos w=0.94u l=0.63u
.ends

.subckt majority_invert yb a b c vdd vss
xna yb a na vss sg13_lv_nmos w=0.64u l=0.13u
xnb na b vss vss sg13_lv_nmos w=0.64u l=0.13u
xnc yb c nc vss sg13_lv_nmos w=0.64u l=0.13u
xnca nc a vss vss sg13_lv_nmos w=0.64u l=0.13u
xncb nc b vss vss sg13_lv_nmos w=0.64u l=0.13u
xpa yb a pa vdd sg13_lv_pmos w=0.94u l=0.13u
xpb pa b vdd vdd sg13_lv_pmos w=0.94u l=0.13u
xpc yb c pc vdd sg13_lv_pmos w=0.94u l=0.13u
xpca pc a vdd vdd sg13_lv_pmos w=0.94u l=0.13u
xpcb pc b vdd vdd sg13_lv_pmos w=0.94u l=0.13u
.ends

.subckt output_inverter y yb vdd vss
xn y yb vss vss sg13_lv_nmos w=1.28u l=0.13u ng=2
xp y yb vdd vdd sg13_lv_pmos w=1.88u l=0.13u ng=2
.ends

* A, A through two tap stages, and that again through two more, voted and inverted
.subckt chain_w2 y a vdd vss
x1 a t1 vdd vss tap_w2
x2 t1 d1 vdd vss tap_w2
x3 d1 t2 vdd vss tap_w2
x4 t2 d2 vdd vss tap_w2
xm yb a d1 d2 vdd vss majority_invert
xo y yb vdd vss output_inverter
.ends

xhigh yhigh ahigh vdd 0 chain_w2
xlow ylow alow vdd 0 chain_w2

.control
let shortest = 50p
let longest = 3n
let settle = 5n
.endc
.include filtpulse.inc
.end
