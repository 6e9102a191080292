mudqvco tuning at nine fixed Vtune levels

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice
.include preset.spice
.include gate_replica.spice

.param kick = 1

* nine Vtune levels from 0.1 V to vdd - 0.1 V, one transient each
* make sweep runs the same deck with more levels for the datasheet's Kvco curve.
.param tune_levels = 9
.csparam tune_levels = {tune_levels}
.param vtune_index = 0
.param vtune_v = {0.1 + vtune_index * (vdd - 0.2) / (tune_levels - 1)}
vtune_src vtune_drive 0 {vtune_v}

.control
set wr_singlescale
set wr_vecnames

* run each level from its own operating point, kick included
* reset drops the save list, so it is given again for every run.
* 12.5 ns lets the slowest start (ss_hot, top level) settle to 1 MHz.
* A run holds each gate level through its operating point at the string's level less
* the start-up shift expected there, so that its tuning gates start about where they
* settle. Each level's shift is extrapolated from the two Vtune levels before, and
* the first Vtune level runs with none. A Vtune level whose largest remaining offset,
* times the slope from the Vtune level before, moves it by more than 5 MHz runs once
* more from its own shifts. Every slice pushes the same way, so that product bounds
* what the three offsets do together. Vtune level 0 has no slope until level 1 has
* run, so it is judged then.
set reruns = 0
set shift_before = ( 0 0 0 )
set shift_last = ( 0 0 0 )

* list the Vtune levels
let last_index = tune_levels - 1
set indices = ( )
let index_value = 0
while index_value <= last_index
  set indices = ( $indices "$&index_value" )
  let index_value = index_value + 1
end

foreach index $indices
  alterparam vtune_index = $index

  * extrapolate each gate level's preset from the two Vtune levels before
  set preset_shift = ( )
  foreach level 1 2 3
    let extrapolated = 0
    if $index = 1
      let extrapolated = $shift_last[$level]
    end
    if $index > 1
      let extrapolated = 2 * $shift_last[$level] - $shift_before[$level]
    end
    set preset_shift = ( $preset_shift "$&extrapolated" )
  end

  foreach attempt 0 1
    if $index > 0
      foreach level 1 2 3
        let preset = $divider[$level] - $preset_shift[$level]
        alterparam vgb{$level}_preset = $&preset
      end
      alterparam preset_on = 1
    end
    reset
    save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
+ v(vtune_drive) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3)
    tran 2p 12.5n 0 2p
    if $index = 0
      set divider = ( )
      foreach level 1 2 3
        meas tran level_start find v(xdut.vgb{$level}) at=0
        set divider = ( $divider "$&level_start" )
      end
    end

    * read this run's own shifts and frequency
    set level_shift = ( )
    let worst = 0
    foreach level 1 2 3
      meas tran gate_window avg v(replica_gate{$level}) from=11.3n to=12.5n
      let offset = gate_window - $divider[$level]
      let shift = offset + $preset_shift[$level]
      set level_shift = ( $level_shift "$&shift" )
      if abs(offset) gt abs(worst)
        let worst = offset
      end
    end
    meas tran level_v find v(vtune_drive) at=0
    meas tran cycle_first when v(out_i0_p)=v(out_i0_n) rise=1 td=11n
    meas tran cycle_last when v(out_i0_p)=v(out_i0_n) rise=9 td=11n
    let frequency = 8 / (cycle_last - cycle_first)
    set level_offset = "$&worst"
    set level_frequency = "$&frequency"
    set level_volts = "$&level_v"
    if $index = 0
      echo level 0 run 0: largest replica offset $&worst V, $&frequency Hz
      break
    end

    * judge the largest offset at the slope from the Vtune level before
    let slope = abs(frequency - ($frequency_last)) / abs(level_v - ($volts_last))
    let error = abs(worst) * slope
    echo level $index run $attempt: largest replica offset $&worst V, $&frequency Hz, slope $&slope Hz/V, error $&error Hz
    if error lt 5e6
      break
    end
    if $attempt = 0
      set preset_shift = ( $level_shift )
      let count = $reruns + 1
      set reruns = "$&count"
      destroy all
    end
  end
  let vgb_reference1 = 0 * time + $divider[1]
  let vgb_reference2 = 0 * time + $divider[2]
  let vgb_reference3 = 0 * time + $divider[3]
  wrdata waves_{$index}.txt v(vtune_drive) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2)
+ v(replica_gate3) vgb_reference1 vgb_reference2 vgb_reference3 v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n)
+ v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
  destroy all

  * judge Vtune level 0 at the slope to level 1, and run it again from its own shifts if needed
  if $index = 0
    set shift_zero = ( $level_shift )
    set offset_zero = "$level_offset"
  end
  if $index = 1
    let slope = abs(($level_frequency) - ($frequency_last)) / abs(($level_volts) - ($volts_last))
    let error = abs($offset_zero) * slope
    if error gt 5e6
      echo level 0 runs again: error $&error Hz at the slope to level 1
      alterparam vtune_index = 0
      foreach level 1 2 3
        let preset = $divider[$level] - $shift_zero[$level]
        alterparam vgb{$level}_preset = $&preset
      end
      alterparam preset_on = 1
      reset
      save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
+ v(vtune_drive) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2) v(replica_gate3)
      tran 2p 12.5n 0 2p
      set new_shift = ( )
      let worst = 0
      foreach level 1 2 3
        meas tran gate_window avg v(replica_gate{$level}) from=11.3n to=12.5n
        let offset = gate_window - $divider[$level]
        let shift = offset + $shift_zero[$level]
        set new_shift = ( $new_shift "$&shift" )
        if abs(offset) gt abs(worst)
          let worst = offset
        end
      end
      set shift_zero = ( $new_shift )
      echo level 0 run 1: largest replica offset $&worst V
      let count = $reruns + 1
      set reruns = "$&count"
      let vgb_reference1 = 0 * time + $divider[1]
      let vgb_reference2 = 0 * time + $divider[2]
      let vgb_reference3 = 0 * time + $divider[3]
      wrdata waves_0.txt v(vtune_drive) v(xdut.vgb1) v(xdut.vgb2) v(xdut.vgb3) v(replica_gate1) v(replica_gate2)
+ v(replica_gate3) vgb_reference1 vgb_reference2 vgb_reference3 v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n)
+ v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
      destroy all
    end
    set shift_last = ( $shift_zero )
  end

  * carry the shifts and this level's reading to the next level
  set shift_before = ( $shift_last )
  set shift_last = ( $level_shift )
  set frequency_last = "$level_frequency"
  set volts_last = "$level_volts"
end
echo tune_reruns = $reruns
rusage totalcputime
.endc

.end
