mudqvco settled frequency at mid-tune

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

* The function bench run long enough for vgb to settle (time constant near 160 ns).
.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
save v(out_i0_p) v(out_i0_n) v(xdut.vgb)
tran 2p 400n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_i0_p) v(out_i0_n) v(xdut.vgb)
rusage totalcputime
.endc

.end
