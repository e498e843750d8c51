chain_w1: the delay chain and majority of wv_filtw1_1 built by hand from devices, bisected as filtw1

* one tap stage, a mirror majority-invert and the output inverter
.subckt tap_w1 in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.64u l=0.30u
xp out in vdd vdd sg13_lv_pmos w=0.94u l=0.30u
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
xn y yb vss vss sg13_lv_nmos w=1.92u l=0.13u ng=3
xp y yb vdd vdd sg13_lv_pmos w=2.82u l=0.13u ng=3
.ends

* A, A through two tap stages, and that again through two more, voted and inverted
.subckt chain_w1 y a vdd vss
x1 a t1 vdd vss tap_w1
x2 t1 d1 vdd vss tap_w1
x3 d1 t2 vdd vss tap_w1
x4 t2 d2 vdd vss tap_w1
xm yb a d1 d2 vdd vss majority_invert
xo y yb vdd vss output_inverter
.ends

xhigh yhigh ahigh vdd 0 chain_w1
xlow ylow alow vdd 0 chain_w1

.control
let shortest = 50p
let longest = 1.5n
let settle = 2.5n
.endc
.include filtpulse.inc
.end
