* mudqvco tuning gate replica

* copy one tuning capacitor of each side and its gate resistor from the kit
* vgb's 10 pF holds it still while the tuning gates settle towards it through their
* own 22 kohm in about 20 ns, so vgb alone no longer shows the gates' start-up
* shift. Each copy is driven through ideal buffers from g_ip or d_ip, vgb, tune and
* vdd, so it follows that side's gate level without loading the core, and
* replica_gate is the mean of the two.
ereplica_bias replica_bias 0 xdut.vgb 0 1
ereplica_tune replica_tune 0 xdut.tune 0 1
ereplica_well replica_well 0 vdd 0 1
ereplica_g replica_g 0 xdut.g_ip 0 1
ereplica_d replica_d 0 xdut.d_ip 0 1
xreplica_coupling_g replica_g replica_gate_g cap_cmim w=22.7u l=22.7u
xreplica_resistor_g replica_bias replica_gate_g 0 rhigh w=0.5u l=6.5u
xreplica_capacitor_g replica_tune replica_gate_g replica_tune replica_well sg13_lv_pmos w=39.6u l=0.5u ng=18
xreplica_coupling_d replica_d replica_gate_d cap_cmim w=22.7u l=22.7u
xreplica_resistor_d replica_bias replica_gate_d 0 rhigh w=0.5u l=6.5u
xreplica_capacitor_d replica_tune replica_gate_d replica_tune replica_well sg13_lv_pmos w=39.6u l=0.5u ng=18
breplica_mean replica_gate 0 v = (v(replica_gate_g) + v(replica_gate_d)) / 2
