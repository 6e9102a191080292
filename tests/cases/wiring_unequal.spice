* qvco_core, extracted by Magic
.subckt qvco_core vdd vss g_ip g_in g_qp g_qn d_ip d_in d_qp d_qn m1 m2 m3 m4 tune nbias vgb
X0 d_ip g_ip vdd vdd sg13_lv_pmos ad=0.361p pd=2.28u as=0.646p ps=4.48u w=1.9u l=0.13u pre_layout=0
X1 d_ip xcell_ip_drain_var cap_cmim l=22.7u w=22.7u
Cw0 d_ip g_ip 1e-14
Cw1 d_ip vss 45e-15
Cw2 g_ip vss 30e-15
Cw3 d_in vss 45f
Cw4 g_in vss 0.04p
Cw5 d_qp vss 50E-15
Cw6 g_qp vdd 36e-15
Cw7 d_qn vss 25e-15
Cw8 vdd d_qn 25e-15
Cw9 g_qn vss 44e-15
Rfloat0 net_44_5_58_3 0 1e15
.ends qvco_core
