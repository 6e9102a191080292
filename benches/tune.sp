mudqvco tuning at nine fixed Vtune levels

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice
.include preset.spice
.include gate_replica.spice

.param kick = 1

* nine Vtune levels from 0.1 V to vdd - 0.1 V, one transient each
.param vtune_index = 0
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / 8}
vtune_src vtune_drive 0 {vtune_v}

.control
set wr_singlescale
set wr_vecnames

* run each level from its own operating point, kick included
* reset drops the save list, so it is given again for every level.
* 12.5 ns lets the slowest start (ss_hot, top level) settle to 1 MHz.
* Each level after the first holds vgb at its operating point less the shift that
* start-up brought on the gate replica at the level before, so that its tuning gates
* reach about their settled bias. The first level, at 0.1 V, has the flattest slope.
* The shift changes fastest where the curve is steepest, so a level whose replica ends
* more than 2 mV from vgb's operating point runs once more from its own shift.
set preset_shift = 0
foreach index 0 1 2 3 4 5 6 7 8
  alterparam vtune_index = $index
  foreach attempt 0 1
    if $index > 0
      let preset = $vgb_divider - ($preset_shift)
      alterparam vgb_preset = $&preset
      alterparam preset_on = 1
    end
    reset
    save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
+ v(vtune_drive) v(xdut.vgb) v(replica_gate)
    tran 2p 12.5n 0 2p
    if $index = 0
      meas tran vgb_start find v(xdut.vgb) at=0
      set vgb_divider = "$&vgb_start"
    end

    * carry this level's own shift to its second run and to the next level
    meas tran gate_window avg v(replica_gate) from=11.3n to=12.5n
    let offset = gate_window - $vgb_divider
    let shift = offset + ($preset_shift)
    set preset_shift = "$&shift"
    echo level $index run $attempt: replica offset $&offset V
    if $index = 0
      break
    end
    if abs(offset) lt 2e-3
      break
    end
  end
  let vgb_reference = 0 * time + $vgb_divider
  wrdata waves_{$index}.txt v(vtune_drive) v(xdut.vgb) v(replica_gate) vgb_reference v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n)
+ v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
  destroy all
end
rusage totalcputime
.endc

.end
