mudqvco settled frequency at mid-tune

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice
.include preset.spice
.include gate_replica.spice

* The function bench, preset in the same way, run long enough for the gate levels to settle.
.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
set wr_singlescale
set wr_vecnames

* find the gate bias shift that start-up brings
save v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3)
tran 2p 10n 0 2p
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

* run from the preset for 400 ns
save v(out_i0_p) v(out_i0_n) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3)
tran 2p 400n 0 2p
let vgb_reference1 = 0 * time + $references[1]
let vgb_reference2 = 0 * time + $references[2]
let vgb_reference3 = 0 * time + $references[3]
wrdata waves.txt v(out_i0_p) v(out_i0_n) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2)
+ v(replica_gate3) vgb_reference1 vgb_reference2 vgb_reference3
rusage totalcputime
.endc

.end
