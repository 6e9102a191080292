mudqvco rest without a kick

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

.param kick_index = {kick}
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
save v(xdut.d_ip) v(xdut.d_in)
tran 2p 6n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.d_ip) v(xdut.d_in)
rusage totalcputime
.endc

.end
