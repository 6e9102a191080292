* The cells of bench tune
* qvco_core, extracted by the project
* qvco_core
.subckt qvco_core vdd vss d_ip g_ip
Xmp1 d_ip g_ip vdd vdd sg13_lv_pmos w=1.9u l=0.13u m=2 ad=3.61e-13 as=3.23e-13
+ pd=2.28e-06 ps=2.24e-06 pre_layout=0
C0 d_ip vss 1.2e-15
.ends qvco_core
