mudqvco rotation growth

.include ../design/mudqvco.spice
.include harness.spice

.param vtune_index = {vtune_step}
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / 4}
vtune_src vtune_drive 0 {vtune_v}

* seed one pure rotation at about 10 mV, then release it at 1 ns
* The forward rotation grows during the seed, so it gets the smaller current.
* Currents, not .ic voltages, so the windings carry the rotation's own current.
.param seed_amp = {rotation > 0 ? 3u : 40u}
.param seed_hz = 8e9
bseed_ip 0 xdut.d_ip i = {seed_amp} * sin(6.2831853 * seed_hz * time) * min(1, time / 0.2n) * max(0, min(1, (1n - time) / 0.2n))
bseed_in 0 xdut.d_in i = -{seed_amp} * sin(6.2831853 * seed_hz * time) * min(1, time / 0.2n) * max(0, min(1, (1n - time) / 0.2n))
bseed_qp 0 xdut.d_qp i = -{rotation} * {seed_amp} * cos(6.2831853 * seed_hz * time) * min(1, time / 0.2n) * max(0, min(1, (1n - time) / 0.2n))
bseed_qn 0 xdut.d_qn i = {rotation} * {seed_amp} * cos(6.2831853 * seed_hz * time) * min(1, time / 0.2n) * max(0, min(1, (1n - time) / 0.2n))

.control
save v(xdut.d_ip) v(xdut.d_in) v(xdut.d_qp) v(xdut.d_qn)
tran 1p 2.5n 0 1p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.d_ip) v(xdut.d_in) v(xdut.d_qp) v(xdut.d_qn)
rusage totalcputime
.endc

.end
