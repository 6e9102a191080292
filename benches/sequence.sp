mudqvco phase sequence

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice
.include gate_replica.spice

* five Vtune steps from 0.1 V to vdd - 0.1 V
.param vtune_index = {vtune_step}
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / 4}
vtune_src vtune_drive 0 {vtune_v}

* run kick 3 longer at low supply, since the forward rotation must first undo the forced one
* At ss_hot and the top step its envelope still grows by 93 % over the window at 12 ns,
* and by 0.5 % at 18 ns. At ff_cold it is within 0.4 % at 12 ns.
.csparam sequence_stop = {kick == 3 && vdd < 1.2 ? 18e-9 : 12e-9}

.control
save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n) v(replica_gate1) v(replica_gate2)
+ v(replica_gate3)
tran 2p $&sequence_stop 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n) v(replica_gate1) v(replica_gate2)
+ v(replica_gate3)
rusage totalcputime
.endc

.end
