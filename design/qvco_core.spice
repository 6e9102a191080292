* mudqvco quadrature core

.subckt qvco_core vdd vss g_ip g_in g_qp g_qn d_ip d_in d_qp d_qn m1 m2 m3 m4 tune nbias vgb1 vgb2 vgb3

* colpitts cells
xcell_ip vdd vss g_ip d_ip d_in tune nbias vgb1 vgb2 vgb3 qvco_cell
xcell_in vdd vss g_in d_in d_ip tune nbias vgb1 vgb2 vgb3 qvco_cell
xcell_qp vdd vss g_qp d_qp d_qn tune nbias vgb1 vgb2 vgb3 qvco_cell
xcell_qn vdd vss g_qn d_qn d_qp tune nbias vgb1 vgb2 vgb3 qvco_cell

* ring links, I+ to Q- to I- to Q+
* This order makes I lead Q. Reversing it reverses the sequence.
xlink1 vdd vss d_ip g_qn m1 qvco_link
xlink2 vdd vss d_qn g_in m2 qvco_link
xlink3 vdd vss d_in g_qp m3 qvco_link
xlink4 vdd vss d_qp g_ip m4 qvco_link

.ends qvco_core

.subckt qvco_cell vdd vss gate drain partner tune nbias vgb1 vgb2 vgb3

* colpitts device, eight slices of 15.2 um, wide for gm/Id at the 1.3 mA rest current
* Its gain is the only one that favours the I-leading rotation, so it is kept large
* against the tail cross-coupling. The kit draws one length error for each instance
* whatever its area, so the slices stand for the fingers' own averaging.
xmp1 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp2 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp3 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp4 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp5 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp6 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp7 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8
xmp8 drain gate vdd vdd sg13_lv_pmos w=15.2u l=0.13u ng=8

* class-C tail, thirteen reference units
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
xrtail nbias tail_gate vss rhigh w=0.5u l=6.5u ; 22 kohm, keeps nbias off the tail gate swing

* cross-coupling divider, 43 fF over 167 fF
* The divider is cap_cmim on both sides, so the cap corner leaves its ratio alone.
xcross partner tail_gate cap_cmim w=5.3u l=5.3u
xdivider tail_gate vss cap_cmim w=10.5u l=10.5u

* tuning capacitors, three slices on each side, one on each gate level
* A slice's C-V step sits about 0.45 V above its level in Vtune, so the three levels
* spread the step over the range. The slices add a third more MOS width than the
* former capacitor, which leaves 3 % beyond each band edge with the steps spread.
* Each slice resistor is twice the former 22 kohm, so a tank node sees 1.5 times the
* former gate loss. Kick 3 at ss_hot still starts within 17 ns, and the lower
* resistance takes the slices' noise down.
xcg1 gate gate_var1 cap_cmim w=15.1u l=15.1u ; keeps the former coupling ratio, so the gate swing stays
xcg2 gate gate_var2 cap_cmim w=15.1u l=15.1u
xcg3 gate gate_var3 cap_cmim w=15.1u l=15.1u
xrg1 vgb1 gate_var1 vss rhigh w=0.5u l=13u ; 44 kohm
xrg2 vgb2 gate_var2 vss rhigh w=0.5u l=13u
xrg3 vgb3 gate_var3 vss rhigh w=0.5u l=13u
xvg1 tune gate_var1 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8 ; 2.2u fingers, range for 2.5 % beyond each band edge
xvg2 tune gate_var2 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xvg3 tune gate_var3 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xcd1 drain drain_var1 cap_cmim w=15.1u l=15.1u ; matches the gate side
xcd2 drain drain_var2 cap_cmim w=15.1u l=15.1u
xcd3 drain drain_var3 cap_cmim w=15.1u l=15.1u
xrd1 vgb1 drain_var1 vss rhigh w=0.5u l=13u
xrd2 vgb2 drain_var2 vss rhigh w=0.5u l=13u
xrd3 vgb3 drain_var3 vss rhigh w=0.5u l=13u
xvd1 tune drain_var1 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xvd2 tune drain_var2 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8
xvd3 tune drain_var3 tune vdd sg13_lv_pmos w=17.6u l=0.5u ng=8

.ends qvco_cell

.subckt qvco_link vdd vss drain gate middle

* 206 ohm of loss that damps the reverse rotation
* Wide body for matching, since link R mismatch is the largest phase error source.
xrloss drain drain_side vss rppd w=6u l=4.5u

* back-to-back pair, about 0.35 pF in series, well on vdd
xca middle drain_side middle vdd sg13_lv_pmos w=56u l=1u ng=28
xcb middle gate middle vdd sg13_lv_pmos w=56u l=1u ng=28

.ends qvco_link
