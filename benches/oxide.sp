mudqvco oxide stress in one core cell

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

* Reads nets inside the schematic core, so it runs only with --schematic.
.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
save v(vdd) v(xdut.g_ip) v(xdut.d_ip) v(xdut.g_qn) v(xdut.m1) v(xdut.tune)
+ v(xdut.xcore.xcell_ip.gate_var) v(xdut.xcore.xcell_ip.drain_var) v(xdut.xcore.xcell_ip.tail_gate)
tran 2p 8n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(xdut.g_ip) v(xdut.d_ip) v(xdut.g_qn) v(xdut.m1) v(xdut.tune)
+ v(xdut.xcore.xcell_ip.gate_var) v(xdut.xcore.xcell_ip.drain_var) v(xdut.xcore.xcell_ip.tail_gate)
rusage totalcputime
.endc

.end
