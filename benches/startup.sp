mudqvco start-up

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
save v(xdut.d_ip) v(xdut.d_in)
tran 2p 12n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.d_ip) v(xdut.d_in)
.endc

.end
