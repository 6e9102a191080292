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
* second starts from each gate level held below its operating point by the same amount. The two
* runs also give the frequency's slope against the gate level. reset drops the save list.
foreach index 0 1
  let offset = 0.06 * $index - 0.03
  alterparam supply_offset = $&offset
  alterparam preset_on = 0
  reset
  save v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3) v(out_i0_p) v(out_i0_n)
  tran 2p 10n 0 2p
  wrdata first_{$index}.txt v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3)
+ v(out_i0_p) v(out_i0_n)
  set references = ( )
  foreach level 1 2 3
    meas tran level_start find v(xdut.vgb{$level}) at=0
    meas tran gate_window avg v(replica_gate{$level}) from=6n to=10n
    set references = ( $references "$&level_start" )
    let preset = 2 * level_start - gate_window
    alterparam vgb{$level}_preset = $&preset
  end
  alterparam preset_on = 1
  reset
  save v(vdd) v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1)
+ v(replica_gate2) v(replica_gate3)
  tran 2p 10n 0 2p
  let vgb_reference1 = 0 * time + $references[1]
  let vgb_reference2 = 0 * time + $references[2]
  let vgb_reference3 = 0 * time + $references[3]
  wrdata waves_{$index}.txt v(vdd) v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3)
+ v(replica_gate1) v(replica_gate2) v(replica_gate3) vgb_reference1 vgb_reference2 vgb_reference3
  destroy all
end
rusage totalcputime
.endc

.end
