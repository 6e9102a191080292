* mudqvco quadrature core

.subckt qvco_core vdd vss g_ip g_in g_qp g_qn d_ip d_in d_qp d_qn m1 m2 m3 m4 tune nbias vgb

* colpitts cells
xcell_ip vdd vss g_ip d_ip d_in tune nbias vgb qvco_cell
xcell_in vdd vss g_in d_in d_ip tune nbias vgb qvco_cell
xcell_qp vdd vss g_qp d_qp d_qn tune nbias vgb qvco_cell
xcell_qn vdd vss g_qn d_qn d_qp tune nbias vgb qvco_cell

* ring links, I+ to Q- to I- to Q+
* This order makes I lead Q. Reversing it reverses the sequence.
xlink1 vdd vss d_ip g_qn m1 qvco_link
xlink2 vdd vss d_qn g_in m2 qvco_link
xlink3 vdd vss d_in g_qp m3 qvco_link
xlink4 vdd vss d_qp g_ip m4 qvco_link

* wire loads to the winding ports, estimated
cwire_gip g_ip vss 10f
cwire_gin g_in vss 10f
cwire_gqp g_qp vss 10f
cwire_gqn g_qn vss 10f
cwire_dip d_ip vss 10f
cwire_din d_in vss 10f
cwire_dqp d_qp vss 10f
cwire_dqn d_qn vss 10f

.ends qvco_core

.subckt qvco_cell vdd vss gate drain partner tune nbias vgb

* colpitts device, about 15 mS at 1.6 mA
xmp drain gate vdd vdd sg13_lv_pmos w=100u l=0.13u ng=50

* class-C tail, fourteen reference units
xmn drain tail_gate vss vss sg13_lv_nmos w=28u l=0.13u ng=14
* cross-coupling, the main start-up gain
xcross partner tail_gate cap_cmim w=7.5u l=7.5u
xrtail nbias tail_gate vss rhigh w=0.5u l=6.5u

* tuning capacitors, gate side AC coupled
* The MOS gate sits at vgb, not at the tank level, so the C-V step falls mid-Vtune.
xcg gate gate_var cap_cmim w=27u l=27u
xrg vgb gate_var vss rhigh w=0.5u l=6.5u
xvg tune gate_var tune vdd sg13_lv_pmos w=52u l=0.5u ng=26
xcd drain drain_var cap_cmim w=27u l=27u
xrd vgb drain_var vss rhigh w=0.5u l=6.5u
xvd tune drain_var tune vdd sg13_lv_pmos w=52u l=0.5u ng=26

.ends qvco_cell

.subckt qvco_link vdd vss drain gate middle

* loss that damps the reverse rotation
* Both a larger and a smaller value let the reverse rotation grow at ff_cold.
* Wide body for matching, since link R mismatch is the largest phase error source.
xrloss drain drain_side vss rppd w=6u l=2.3u

* back-to-back pair, 0.8 pF in series, well on vdd
xca middle drain_side middle vdd sg13_lv_pmos w=130u l=1u ng=65
xcb middle gate middle vdd sg13_lv_pmos w=130u l=1u ng=65

.ends qvco_link
