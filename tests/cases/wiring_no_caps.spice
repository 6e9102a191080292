* qvco_core, extracted by Magic
.subckt qvco_core vdd vss g_ip g_in g_qp g_qn d_ip d_in d_qp d_qn m1 m2 m3 m4 tune nbias vgb
X0 d_ip g_ip vdd vdd sg13_lv_pmos ad=0.361p pd=2.28u as=0.646p ps=4.48u w=1.9u l=0.13u pre_layout=0
X1 d_ip xcell_ip_drain_var cap_cmim l=22.7u w=22.7u
Rfloat0 net_44_5_58_3 0 1e15
.ends qvco_core
