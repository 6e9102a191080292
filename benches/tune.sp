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
* reset drops the save list, so it is given again for every run.
* 12.5 ns lets the slowest start (ss_hot, top level) settle to 1 MHz.
* A run holds vgb through its operating point at the string's level less the
* start-up shift expected at its level, so that its tuning gates start about where
* they settle. The shift is extrapolated from the two levels before, and the first
* level runs with none. A level whose remaining offset, times the slope from the
* level before, moves it by more than 5 MHz runs once more from its own shift.
* Level 0 has no slope until level 1 has run, so it is judged then.
set reruns = 0
set shift_before = 0
set shift_last = 0
foreach index 0 1 2 3 4 5 6 7 8
  alterparam vtune_index = $index

  * extrapolate the preset from the two levels before
  set preset_shift = 0
  if $index = 1
    set preset_shift = "$shift_last"
  end
  if $index > 1
    let extrapolated = 2 * ($shift_last) - ($shift_before)
    set preset_shift = "$&extrapolated"
  end

  foreach attempt 0 1
    if $index > 0
      let preset = ($vgb_divider) - ($preset_shift)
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

    * read this run's own shift and frequency
    meas tran gate_window avg v(replica_gate) from=11.3n to=12.5n
    meas tran level_v find v(vtune_drive) at=0
    meas tran cycle_first when v(out_i0_p)=v(out_i0_n) rise=1 td=11n
    meas tran cycle_last when v(out_i0_p)=v(out_i0_n) rise=9 td=11n
    let offset = gate_window - ($vgb_divider)
    let shift = offset + ($preset_shift)
    let frequency = 8 / (cycle_last - cycle_first)
    set level_shift = "$&shift"
    set level_offset = "$&offset"
    set level_frequency = "$&frequency"
    set level_volts = "$&level_v"
    if $index = 0
      echo level 0 run 0: replica offset $&offset V, $&frequency Hz
      break
    end

    * judge the offset at the slope from the level before
    let slope = abs(frequency - ($frequency_last)) / abs(level_v - ($volts_last))
    let error = abs(offset) * slope
    echo level $index run $attempt: replica offset $&offset V, $&frequency Hz, slope $&slope Hz/V, error $&error Hz
    if error lt 5e6
      break
    end
    if $attempt = 0
      set preset_shift = "$level_shift"
      let count = $reruns + 1
      set reruns = "$&count"
      destroy all
    end
  end
  let vgb_reference = 0 * time + $vgb_divider
  wrdata waves_{$index}.txt v(vtune_drive) v(xdut.vgb) v(replica_gate) vgb_reference v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n)
+ v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
  destroy all

  * judge level 0 at the slope to level 1, and run it again from its own shift if needed
  if $index = 0
    set shift_zero = "$level_shift"
    set offset_zero = "$level_offset"
  end
  if $index = 1
    let slope = abs(($level_frequency) - ($frequency_last)) / abs(($level_volts) - ($volts_last))
    let error = abs($offset_zero) * slope
    if error gt 5e6
      echo level 0 runs again: error $&error Hz at the slope to level 1
      alterparam vtune_index = 0
      let preset = ($vgb_divider) - ($shift_zero)
      alterparam vgb_preset = $&preset
      alterparam preset_on = 1
      reset
      save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
+ v(vtune_drive) v(xdut.vgb) v(replica_gate)
      tran 2p 12.5n 0 2p
      meas tran gate_window avg v(replica_gate) from=11.3n to=12.5n
      let offset = gate_window - ($vgb_divider)
      let shift = offset + ($shift_zero)
      set shift_zero = "$&shift"
      echo level 0 run 1: replica offset $&offset V
      let count = $reruns + 1
      set reruns = "$&count"
      let vgb_reference = 0 * time + $vgb_divider
      wrdata waves_0.txt v(vtune_drive) v(xdut.vgb) v(replica_gate) vgb_reference v(out_i0_p) v(out_i0_n) v(out_q0_p)
+ v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
      destroy all
    end
    set shift_last = "$shift_zero"
  end

  * carry the shifts and this level's reading to the next level
  set shift_before = "$shift_last"
  set shift_last = "$level_shift"
  set frequency_last = "$level_frequency"
  set volts_last = "$level_volts"
end
echo tune_reruns = $reruns
rusage totalcputime
.endc

.end
