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
xvbias vdd 0 vtune m1 m2 m3 m4 tune vgb1 vgb2 vgb3 varactor_bias

* buffers on nbuf and vbb, inputs on vss
* The buffer inputs stay off the tank, whose rise couples charge onto vbb that
* starts the turnaround by accident. At ss_cold with the inputs on the tank, the
* bias came up with its start-up branch removed. That charge shrinks with a slower
* ramp, so the bench gives vbb none.
xbuf_i0 vdd 0 0 0 out_i0_p out_i0_n nbuf vbb cml_buffer
xbuf_i1 vdd 0 0 0 out_i1_p out_i1_n nbuf vbb cml_buffer
xbuf_q0 vdd 0 0 0 out_q0_p out_q0_n nbuf vbb cml_buffer
xbuf_q1 vdd 0 0 0 out_q1_p out_q1_n nbuf vbb cml_buffer

* core at its DC level
* At DC each winding shorts a cell's gate to its drain, so each cell copy has both
* on one tank node. The windings are left out, so nothing here can oscillate.
xcell_ip vdd 0 d_ip d_ip d_in tune nbias vgb1 vgb2 vgb3 cell_copy
xcell_in vdd 0 d_in d_in d_ip tune nbias vgb1 vgb2 vgb3 cell_copy
xcell_qp vdd 0 d_qp d_qp d_qn tune nbias vgb1 vgb2 vgb3 cell_copy
xcell_qn vdd 0 d_qn d_qn d_qp tune nbias vgb1 vgb2 vgb3 cell_copy

* ring links, I+ to Q- to I- to Q+
xlink1 vdd 0 d_ip d_qn m1 link_copy
xlink2 vdd 0 d_qn d_in m2 link_copy
xlink3 vdd 0 d_in d_qp m3 link_copy
xlink4 vdd 0 d_qp d_ip m4 link_copy

* copy of qvco_cell in design/qvco_core.spice, held to it by tests/test_replica.py
.subckt cell_copy vdd vss gate drain partner tune nbias vgb1 vgb2 vgb3

* pMOS slices
xmp1 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp2 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp3 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp4 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp5 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp6 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp7 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp8 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8

* thirteen tail units
xmn1 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn2 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn3 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn4 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn5 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn6 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn7 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn8 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn9 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn10 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn11 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn12 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn13 drain tail_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xrtail nbias tail_gate vss rhigh w=0.5u l=6.5u

* cross-coupling divider
xcross partner tail_gate cap_cmim w=5.3u l=5.3u
xdivider tail_gate vss cap_cmim w=10.5u l=10.5u

* tuning slices behind their gate resistors
xcg1 gate gate_var1 cap_cmim w=15.1u l=15.1u
xcg2 gate gate_var2 cap_cmim w=15.1u l=15.1u
xcg3 gate gate_var3 cap_cmim w=15.1u l=15.1u
xrg1 vgb1 gate_var1 vss rhigh w=0.5u l=13u
xrg2 vgb2 gate_var2 vss rhigh w=0.5u l=13u
xrg3 vgb3 gate_var3 vss rhigh w=0.5u l=13u
xvg1 tune gate_var1 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xvg2 tune gate_var2 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xvg3 tune gate_var3 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xcd1 drain drain_var1 cap_cmim w=15.1u l=15.1u
xcd2 drain drain_var2 cap_cmim w=15.1u l=15.1u
xcd3 drain drain_var3 cap_cmim w=15.1u l=15.1u
xrd1 vgb1 drain_var1 vss rhigh w=0.5u l=13u
xrd2 vgb2 drain_var2 vss rhigh w=0.5u l=13u
xrd3 vgb3 drain_var3 vss rhigh w=0.5u l=13u
xvd1 tune drain_var1 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xvd2 tune drain_var2 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xvd3 tune drain_var3 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8

.ends cell_copy

* copy of qvco_link, held to it the same way
.subckt link_copy vdd vss drain gate middle
xrloss drain drain_side vss rppd w=6u l=4.5u
xca middle drain_side middle vdd sg13_lv_pmos w=56u l=1u ng=28
xcb middle gate middle vdd sg13_lv_pmos w=56u l=1u ng=28
.ends link_copy

.options method=gear reltol=1e-4

.control
save v(supply) v(vdd) v(nbias) v(nbuf) v(vbb) v(vgb1) v(vgb2) v(vgb3) v(d_ip) v(iref) v(xbias.pmos_gate) v(xbias.start_gate)
+ @n.xbias.xstart_load.nsg13_lv_pmos[ids] @n.xbias.xstart.nsg13_lv_nmos[ids]
tran 10n 200u 0 100n uic

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(supply) v(vdd) v(nbias) v(nbuf) v(vbb) v(vgb1) v(vgb2) v(vgb3) v(d_ip) v(iref) v(xbias.pmos_gate) v(xbias.start_gate)
+ @n.xbias.xstart_load.nsg13_lv_pmos[ids] @n.xbias.xstart.nsg13_lv_nmos[ids]
rusage totalcputime
.endc

.end
