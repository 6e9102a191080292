mudqvco settled frequency at mid-tune

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice
.include preset.spice
.include gate_replica.spice

* The function bench, preset in the same way, run long enough for vgb to settle.
.param kick = 1
.param vtune_v = {vdd / 2}
vtune_src vtune_drive 0 {vtune_v}

.control
set wr_singlescale
set wr_vecnames

* find the gate bias shift that start-up brings
save v(xdut.vgb) v(replica_gate)
tran 2p 10n 0 2p
meas tran vgb_start find v(xdut.vgb) at=0
meas tran gate_window avg v(replica_gate) from=6n to=10n
set vgb_reference = "$&vgb_start"
let preset = 2 * vgb_start - gate_window
alterparam vgb_preset = $&preset
alterparam preset_on = 1
reset

* run from the preset for 400 ns
save v(out_i0_p) v(out_i0_n) v(xdut.vgb) v(replica_gate)
tran 2p 400n 0 2p
let vgb_reference = 0 * time + $vgb_reference
wrdata waves.txt v(out_i0_p) v(out_i0_n) v(xdut.vgb) v(replica_gate) vgb_reference
rusage totalcputime
.endc

.end
