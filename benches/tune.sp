mudqvco tuning at nine fixed Vtune levels

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

.param kick = 1

* nine Vtune levels from 0.1 V to vdd - 0.1 V, one transient each
.param vtune_index = 0
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / 8}
vtune_src vtune_drive 0 {vtune_v}

.control
set wr_singlescale
set wr_vecnames

* run each level from its own operating point, kick included
* reset drops the save list, so it is given again for every level.
* 12.5 ns lets the slowest start (ss_hot, top level) settle to 1 MHz.
foreach index 0 1 2 3 4 5 6 7 8
  alterparam vtune_index = $index
  reset
  save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
+ v(vtune_drive) v(xdut.vgb)
  tran 2p 12.5n 0 2p
  wrdata waves_{$index}.txt v(vtune_drive) v(xdut.vgb) v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n)
+ v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
  destroy all
end
rusage totalcputime
.endc

.end
