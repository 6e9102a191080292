* pair, extracted by Magic, unparsed case
.subckt pair vdd vss a b bias
X0 a b vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X1 vdd b a vdd sg13_lv_pmos ad=0.6p pd=3.2u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X2 a b vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 a b vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X4 b a vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X5 b a vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X6 b a vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X7 b a vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
X8 a bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X9 vss bias a vss sg13_lv_nmos ad=0 ps=0 as=0 pd=0 w=1u l=0.13u pre_layout=0
X10 a bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X11 b bias vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u pre_layout=0
X12 b bias vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u pre_layout=0
X13 vss bias b vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u pre_layout=0
X14 bias a cap_cmim l=5u w=5u
X15 bias b cap_cmim l=5u w=5u
Cw0 a b 2.5e-15
Q1 a b vss npn
Rfloat0 net_1_2 0 1e15
.ends pair
