* mudqvco tuning gate replica

* copy one slice of each side on each gate level from the kit
* Each level's 10 pF holds it still while the tuning gates settle towards it through
* their own 44 kohm in about 20 ns, so the levels alone do not show the gates' start-up
* shift. Each copy is driven through ideal buffers from g_ip or d_ip, its level, tune
* and vdd, so it follows that side's gate without loading the core, and
* replica_gate1 to replica_gate3 are the means of the two sides on each level.
ereplica_tune replica_tune 0 xdut.tune 0 1
ereplica_well replica_well 0 vdd 0 1
ereplica_g replica_g 0 xdut.g_ip 0 1
ereplica_d replica_d 0 xdut.d_ip 0 1

* level 1
ereplica_bias1 replica_bias1 0 xdut.vgb1 0 1
xreplica_coupling_g1 replica_g replica_gate_g1 cap_cmim w=15.1u l=15.1u
xreplica_resistor_g1 replica_bias1 replica_gate_g1 0 rhigh w=0.5u l=13u
xreplica_capacitor_g1 replica_tune replica_gate_g1 replica_tune replica_well sg13_lv_pmos w=17.6u l=0.5u ng=8
xreplica_coupling_d1 replica_d replica_gate_d1 cap_cmim w=15.1u l=15.1u
xreplica_resistor_d1 replica_bias1 replica_gate_d1 0 rhigh w=0.5u l=13u
xreplica_capacitor_d1 replica_tune replica_gate_d1 replica_tune replica_well sg13_lv_pmos w=17.6u l=0.5u ng=8
breplica_mean1 replica_gate1 0 v = (v(replica_gate_g1) + v(replica_gate_d1)) / 2

* level 2
ereplica_bias2 replica_bias2 0 xdut.vgb2 0 1
xreplica_coupling_g2 replica_g replica_gate_g2 cap_cmim w=15.1u l=15.1u
xreplica_resistor_g2 replica_bias2 replica_gate_g2 0 rhigh w=0.5u l=13u
xreplica_capacitor_g2 replica_tune replica_gate_g2 replica_tune replica_well sg13_lv_pmos w=17.6u l=0.5u ng=8
xreplica_coupling_d2 replica_d replica_gate_d2 cap_cmim w=15.1u l=15.1u
xreplica_resistor_d2 replica_bias2 replica_gate_d2 0 rhigh w=0.5u l=13u
xreplica_capacitor_d2 replica_tune replica_gate_d2 replica_tune replica_well sg13_lv_pmos w=17.6u l=0.5u ng=8
breplica_mean2 replica_gate2 0 v = (v(replica_gate_g2) + v(replica_gate_d2)) / 2

* level 3
ereplica_bias3 replica_bias3 0 xdut.vgb3 0 1
xreplica_coupling_g3 replica_g replica_gate_g3 cap_cmim w=15.1u l=15.1u
xreplica_resistor_g3 replica_bias3 replica_gate_g3 0 rhigh w=0.5u l=13u
xreplica_capacitor_g3 replica_tune replica_gate_g3 replica_tune replica_well sg13_lv_pmos w=17.6u l=0.5u ng=8
xreplica_coupling_d3 replica_d replica_gate_d3 cap_cmim w=15.1u l=15.1u
xreplica_resistor_d3 replica_bias3 replica_gate_d3 0 rhigh w=0.5u l=13u
xreplica_capacitor_d3 replica_tune replica_gate_d3 replica_tune replica_well sg13_lv_pmos w=17.6u l=0.5u ng=8
breplica_mean3 replica_gate3 0 v = (v(replica_gate_g3) + v(replica_gate_d3)) / 2
