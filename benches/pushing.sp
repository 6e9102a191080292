mudqvco supply pushing at fixed Vtune

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice
.include preset.spice
.include gate_replica.spice

* Vtune stays at the corner's mid-tune while the supply steps 30 mV each way
.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
set wr_singlescale
set wr_vecnames

* run each supply as the function bench runs mid-tune
* A first run finds the gates' start-up shift on the replica at that supply, and the
* second starts from vgb held below its operating point by the same amount. The two
* runs also give the frequency's slope against the gate level. reset drops the save list.
foreach index 0 1
  let offset = 0.06 * $index - 0.03
  alterparam supply_offset = $&offset
  alterparam preset_on = 0
  reset
  save v(xdut.vgb) v(replica_gate) v(out_i0_p) v(out_i0_n)
  tran 2p 10n 0 2p
  wrdata first_{$index}.txt v(xdut.vgb) v(replica_gate) v(out_i0_p) v(out_i0_n)
  meas tran vgb_start find v(xdut.vgb) at=0
  meas tran gate_window avg v(replica_gate) from=6n to=10n
  set vgb_reference = "$&vgb_start"
  let preset = 2 * vgb_start - gate_window
  alterparam vgb_preset = $&preset
  alterparam preset_on = 1
  reset
  save v(vdd) v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(xdut.vgb) v(replica_gate)
  tran 2p 10n 0 2p
  let vgb_reference = 0 * time + $vgb_reference
  wrdata waves_{$index}.txt v(vdd) v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(xdut.vgb) v(replica_gate) vgb_reference
  destroy all
end
rusage totalcputime
.endc

.end
