mudqvco oxide and junction stress in the core

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

* Reads nets inside the schematic core, which the extracted core renames, so it
* runs in a configuration of its own on the schematic.
.param kick = 1
vtune_src vtune_drive 0 {vtune_v}

.control
set nets = ( v(vdd) v(xdut.tune) )
foreach cell ip in qp qn
  set nets = ( $nets v(xdut.g_{$cell}) v(xdut.d_{$cell}) v(xdut.xcore.xcell_{$cell}.tail_gate) )
  foreach level 1 2 3
    set nets = ( $nets v(xdut.xcore.xcell_{$cell}.gate_var{$level}) v(xdut.xcore.xcell_{$cell}.drain_var{$level}) )
  end
end
foreach link 1 2 3 4
  set nets = ( $nets v(xdut.m{$link}) v(xdut.xcore.xlink{$link}.drain_side) )
end
save $nets
tran 2p 8n 0 2p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt $nets
rusage totalcputime
.endc

.end
