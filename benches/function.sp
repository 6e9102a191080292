mudqvco function at mid-tune

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice
.include preset.spice
.include gate_replica.spice

.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
* list the supply currents that do not flow into the core
* The core is probed only at its top-level nets, so that an extracted core reads the same.
set block_currents = ( @n.xdut.xbias.xpmos_diode.nsg13_lv_pmos[ids] @n.xdut.xbias.xpmos_buffer.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xpmos_common.nsg13_lv_pmos[ids] @n.xdut.xbias.xstart_load.nsg13_lv_pmos[ids] @n.xdut.xvbias.xrtop.nr1[ibody]
+ @n.xdut.xvbias.xrm1.nr1[ibody] @n.xdut.xvbias.xrm2.nr1[ibody] @n.xdut.xvbias.xrm3.nr1[ibody] @n.xdut.xvbias.xrm4.nr1[ibody]
+ @n.xdut.xbuf_i0.xload_p.nr1[ibody] @n.xdut.xbuf_i0.xload_n.nr1[ibody] @n.xdut.xbuf_i1.xload_p.nr1[ibody] @n.xdut.xbuf_i1.xload_n.nr1[ibody]
+ @n.xdut.xbuf_q0.xload_p.nr1[ibody] @n.xdut.xbuf_q0.xload_n.nr1[ibody] @n.xdut.xbuf_q1.xload_p.nr1[ibody] @n.xdut.xbuf_q1.xload_n.nr1[ibody]
+ @iref[current] @rref[i] )

* find the gate bias shift that start-up brings
* The tuning gates settle towards their level with a time constant near 20 ns after the
* tank level moves at start-up. A first run measures that move on each level's gate
* replica, and the second starts from each level held below its operating point by the
* same amount, so its gates reach about their settled bias when the tank level has moved.
save v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3) v(out_i0_p) v(out_i0_n)
tran 2p 10n 0 2p
set wr_singlescale
set wr_vecnames
wrdata first.txt v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3)
+ v(out_i0_p) v(out_i0_n)
foreach level 1 2 3
  meas tran level_start find v(xdut.vgb{$level}) at=0
  meas tran gate_window avg v(replica_gate{$level}) from=6n to=10n
  set reference{$level} = "$&level_start"
  let preset = 2 * level_start - gate_window
  alterparam vgb{$level}_preset = $&preset
end
alterparam preset_on = 1
reset

* run again from the preset
save v(out_i0_p) v(out_i0_n) v(out_i1_p) v(out_i1_n) v(out_q0_p) v(out_q0_n) v(out_q1_p) v(out_q1_n)
+ i(vsupply) v(supply) v(xdut.d_ip) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2)
+ v(replica_gate3) $block_currents
tran 2p 10n 0 2p
let vgb_reference1 = 0 * time + $reference1
let vgb_reference2 = 0 * time + $reference2
let vgb_reference3 = 0 * time + $reference3

* write waves for the post script
let supply_current = -i(vsupply)
wrdata waves.txt v(supply) v(out_i0_p) v(out_i0_n) v(out_i1_p) v(out_i1_n) v(out_q0_p) v(out_q0_n) v(out_q1_p) v(out_q1_n)
+ supply_current v(xdut.d_ip) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3)
+ vgb_reference1 vgb_reference2 vgb_reference3 $block_currents
rusage totalcputime
.endc

.end
