mudqvco function at mid-tune

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
* list the supply currents that do not flow into the core
* The core is probed only at its top-level nets, so that an extracted core reads the same.
set block_currents = ( @n.xdut.xbias.xpmos_diode.nsg13_lv_pmos[ids] @n.xdut.xbias.xpmos_buffer.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xpmos_common.nsg13_lv_pmos[ids] @n.xdut.xvbias.xrtop.nr1[ibody]
+ @n.xdut.xvbias.xrm1.nr1[ibody] @n.xdut.xvbias.xrm2.nr1[ibody] @n.xdut.xvbias.xrm3.nr1[ibody] @n.xdut.xvbias.xrm4.nr1[ibody]
+ @n.xdut.xbuf_i0.xload_p.nr1[ibody] @n.xdut.xbuf_i0.xload_n.nr1[ibody] @n.xdut.xbuf_i1.xload_p.nr1[ibody] @n.xdut.xbuf_i1.xload_n.nr1[ibody]
+ @n.xdut.xbuf_q0.xload_p.nr1[ibody] @n.xdut.xbuf_q0.xload_n.nr1[ibody] @n.xdut.xbuf_q1.xload_p.nr1[ibody] @n.xdut.xbuf_q1.xload_n.nr1[ibody]
+ @iref[current] @rref[i] )

save v(out_i0_p) v(out_i0_n) v(out_i1_p) v(out_i1_n) v(out_q0_p) v(out_q0_n) v(out_q1_p) v(out_q1_n)
+ i(vsupply) v(supply) v(xdut.d_ip) v(xdut.vgb) $block_currents
tran 2p 8n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
let supply_current = -i(vsupply)
wrdata waves.txt v(supply) v(out_i0_p) v(out_i0_n) v(out_i1_p) v(out_i1_n) v(out_q0_p) v(out_q0_n) v(out_q1_p) v(out_q1_n)
+ supply_current v(xdut.d_ip) v(xdut.vgb) $block_currents
rusage totalcputime
.endc

.end
