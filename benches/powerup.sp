mudqvco bias power-up

.include ../design/tail_mirror.spice
.include ../design/varactor_bias.spice
.include ../design/cml_buffer.spice

* supply ramp from zero with its source resistance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.2

* reference current on a 100 ns edge, ending as vdd lands or 2 us later
.param iref_delay = {iref_delay_us}
.param iref_on = {(1 + iref_delay) * 1u}
iref vdd iref pwl(0 0 {iref_on - 0.1u} 0 {iref_on} 100u)
rref vdd iref 1meg

* tuning voltage at half the supply through 1 kohm
btune vtune_drive 0 v = v(supply) / 2
rtune vtune_drive vtune 1k

* bias blocks
xbias vdd 0 iref nbias nbuf vbb tail_mirror
xvbias vdd 0 vtune m1 m2 m3 m4 tune vgb varactor_bias

* buffers on nbuf and vbb
xbuf_i0 vdd 0 tank tank out_i0_p out_i0_n nbuf vbb cml_buffer
xbuf_i1 vdd 0 tank tank out_i1_p out_i1_n nbuf vbb cml_buffer
xbuf_q0 vdd 0 tank tank out_q0_p out_q0_n nbuf vbb cml_buffer
xbuf_q1 vdd 0 tank tank out_q1_p out_q1_n nbuf vbb cml_buffer

* tank side of every coupling capacitor, held on vss
* A tank level that rises with the supply couples charge onto vbb (0.4 V at
* ss_cold before iref arrives), and under uic even a fixed level steps at t = 0.
* That charge starts the turnaround by accident and shrinks with a slower ramp,
* so the bench gives the bias none. Only the tail drains lose their Vds.
vtank tank 0 0

* core loads, one set for each Colpitts cell
xload_ip vdd 0 tank tune nbias vgb cell_load
xload_in vdd 0 tank tune nbias vgb cell_load
xload_qp vdd 0 tank tune nbias vgb cell_load
xload_qn vdd 0 tank tune nbias vgb cell_load

* link pairs on the link middles
xca1 m1 tank m1 vdd sg13_lv_pmos w=56u l=1u ng=28
xcb1 m1 tank m1 vdd sg13_lv_pmos w=56u l=1u ng=28
xca2 m2 tank m2 vdd sg13_lv_pmos w=56u l=1u ng=28
xcb2 m2 tank m2 vdd sg13_lv_pmos w=56u l=1u ng=28
xca3 m3 tank m3 vdd sg13_lv_pmos w=56u l=1u ng=28
xcb3 m3 tank m3 vdd sg13_lv_pmos w=56u l=1u ng=28
xca4 m4 tank m4 vdd sg13_lv_pmos w=56u l=1u ng=28
xcb4 m4 tank m4 vdd sg13_lv_pmos w=56u l=1u ng=28

.subckt cell_load vdd vss tank tune nbias vgb

* tail gate behind its rhigh, with the cross-coupling divider
xrtail nbias tail_gate vss rhigh w=0.5u l=6.5u
xcross tank tail_gate cap_cmim w=5.3u l=5.3u
xdivider tail_gate vss cap_cmim w=10.5u l=10.5u

* thirteen tail units, drains on the tank level
xmn1 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn2 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn3 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn4 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn5 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn6 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn7 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn8 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn9 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn10 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn11 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn12 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn13 tank tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* two tuning capacitors behind their gate resistors
xcg tank gate_var cap_cmim w=22.7u l=22.7u
xrg vgb gate_var vss rhigh w=0.5u l=6.5u
xvg tune gate_var tune vdd sg13_lv_pmos w=36u l=0.5u ng=18
xcd tank drain_var cap_cmim w=22.7u l=22.7u
xrd vgb drain_var vss rhigh w=0.5u l=6.5u
xvd tune drain_var tune vdd sg13_lv_pmos w=36u l=0.5u ng=18

.ends cell_load

.options method=gear reltol=1e-4

.control
save v(supply) v(vdd) v(nbias) v(nbuf) v(vbb) v(vgb) v(iref) v(xbias.pmos_gate) v(xbias.start_gate)
+ @n.xbias.xstart_load.nsg13_lv_pmos[ids] @n.xbias.xstart.nsg13_lv_nmos[ids]
tran 10n 200u 0 100n uic

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(supply) v(vdd) v(nbias) v(nbuf) v(vbb) v(vgb) v(iref) v(xbias.pmos_gate) v(xbias.start_gate)
+ @n.xbias.xstart_load.nsg13_lv_pmos[ids] @n.xbias.xstart.nsg13_lv_nmos[ids]
rusage totalcputime
.endc

.end
