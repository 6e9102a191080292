* The cells of bench function
* qvco_core, extracted by the project
* qvco_core
.subckt qvco_core vdd vss d_ip g_ip
X0 d_ip g_ip vdd vdd sg13_lv_pmos ad=0.361p pd=2.28u as=0.646p ps=4.48u w=1.9u l=0.13u pre_layout=0
X1 vdd g_ip d_ip vdd sg13_lv_pmos ad=0.646p pd=4.48u as=1e-18 ps=0 w=1.9u l=0.13u pre_layout=0
C0 d_ip vss 1.2e-15
.ends qvco_core
