mudqvco start-up

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

* three Vtune steps from 0.1 V to vdd - 0.1 V
.param vtune_index = {vtune_step}
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / 4}
vtune_src vtune_drive 0 {vtune_v}

.control
* Kick 3 at ss_hot and the top step overshoots and settles near 36 ns, yet its
* t90 at 30 ns reads within 0.1 ns of a 60 ns run.
save v(xdut.d_ip) v(xdut.d_in)
tran 2p 30n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.d_ip) v(xdut.d_in)
rusage totalcputime
.endc

.end
