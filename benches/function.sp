mudqvco function at mid-tune

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
save v(out_i0_p) v(out_i0_n) v(out_i1_p) v(out_i1_n) v(out_q0_p) v(out_q0_n) v(out_q1_p) v(out_q1_n)
+ i(vsupply) v(supply) v(vdd) v(xdut.g_ip) v(xdut.d_ip) v(xdut.g_qn) v(xdut.m1) v(xdut.tune)
+ v(xdut.xcore.xcell_ip.gate_var) v(xdut.xcore.xcell_ip.drain_var) v(xdut.xcore.xcell_ip.tail_gate)

* save the current of every core pMOS slice
foreach cell ip in qp qn
  foreach slice 1 2 3 4 5 6 7 8
    save @n.xdut.xcore.xcell_{$cell}.xmp{$slice}.nsg13_lv_pmos[ids]
  end
end
tran 2p 8n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
let core_current = 0 * time
foreach cell ip in qp qn
  foreach slice 1 2 3 4 5 6 7 8
    let core_current = core_current + @n.xdut.xcore.xcell_{$cell}.xmp{$slice}.nsg13_lv_pmos[ids]
  end
end
let supply_current = -i(vsupply)
wrdata waves.txt v(supply) v(out_i0_p) v(out_i0_n) v(out_i1_p) v(out_i1_n) v(out_q0_p) v(out_q0_n) v(out_q1_p) v(out_q1_n) supply_current core_current v(vdd) v(xdut.g_ip) v(xdut.d_ip) v(xdut.g_qn) v(xdut.m1) v(xdut.tune) v(xdut.xcore.xcell_ip.gate_var) v(xdut.xcore.xcell_ip.drain_var) v(xdut.xcore.xcell_ip.tail_gate)
.endc

.end
