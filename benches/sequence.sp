mudqvco phase sequence

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

* five Vtune steps from 0.1 V to vdd - 0.1 V
.param vtune_index = {vtune_step}
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / 4}
vtune_src vtune_drive 0 {vtune_v}

.control
save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n) v(xdut.vgb)
tran 2p 12n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n) v(xdut.vgb)
rusage totalcputime
.endc

.end
