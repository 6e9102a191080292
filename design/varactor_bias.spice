* mudqvco varactor bias

.subckt varactor_bias vdd vss vtune m1 m2 m3 m4 tune vgb1 vgb2 vgb3

* tune node feed
* The four phases cancel on tune, so a small resistor keeps the FM noise down.
xrtune vtune tune vss rhigh w=4u l=0.5u ; 0.2 kohm, settles the 2 pF tune node in 0.5 ns

* link middles held at vdd, pairs inverted
xrm1 vdd m1 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance
xrm2 vdd m2 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance
xrm3 vdd m3 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance
xrm4 vdd m4 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance

* tuning gate levels, 0.05, 0.30 and 0.51 of vdd
* The string runs under 2 uA, so rhigh flicker stays small, and a 0.7 Mohm string
* lets the levels settle within 30 us of power-up at ss_cold. The lowest level keeps
* the lowest slice's gate to well within the oxide limit at ff_cold. Its Thevenin
* resistance is only 35 kohm, so its noise current is the largest, and it gets 20 pF
* where the upper levels, at about 150 kohm, get 10 pF.
xrtop vdd vgb3 vss rhigh w=0.5u l=115.95u ; 0.35 Mohm
xrupper vgb3 vgb2 vss rhigh w=0.5u l=49.7u ; 0.15 Mohm
xrlower vgb2 vgb1 vss rhigh w=0.5u l=59.15u ; 0.18 Mohm
xrbottom vgb1 vss vss rhigh w=0.5u l=11.85u ; 0.04 Mohm
xcgb1_a vgb1 vss cap_cmim w=57.7u l=57.7u ; 5 pF, since one MIM device may not exceed 5625 um2
xcgb1_b vgb1 vss cap_cmim w=57.7u l=57.7u
xcgb1_c vgb1 vss cap_cmim w=57.7u l=57.7u
xcgb1_d vgb1 vss cap_cmim w=57.7u l=57.7u
xcgb2_a vgb2 vss cap_cmim w=57.7u l=57.7u
xcgb2_b vgb2 vss cap_cmim w=57.7u l=57.7u
xcgb3_a vgb3 vss cap_cmim w=57.7u l=57.7u
xcgb3_b vgb3 vss cap_cmim w=57.7u l=57.7u

.ends varactor_bias
