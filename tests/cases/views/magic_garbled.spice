* pair, extracted by Magic
.subckt pair vdd vss a b bias
X0 a b vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X1 vdd b a vdd sg13_lv_pmos ad=0 pd=0 as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X2 a b vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=zero ps=0 w=2u l=0.13u pre_layout=0
* a comment with as=0 stays as it is
X3 vss bias a vss sg13_lv_nmos ad=0 pd=0 as=0.0 ps=0 w=1u l=0.13u pre_layout=0
X4 a bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u
+ as=0 ps=0 w=1u l=0.13u pre_layout=0
X5 bias a cap_cmim l=5u w=5u
Cw0 a b 2.5e-15
Cw1 a vss 1e-18
Rfloat0 net_1_2 0 1e15
.ends pair
