* mudqvco varactor bias

.subckt varactor_bias vdd vss vtune m1 m2 m3 m4 tune vgb

* tune node feed
* The four phases cancel on tune, so a small resistor keeps the FM noise down.
xrtune vtune tune vss rhigh w=4u l=0.5u ; 0.2 kohm, settles the 2 pF tune node in 0.5 ns

* link middles held at vdd, pairs inverted
xrm1 vdd m1 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance
xrm2 vdd m2 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance
xrm3 vdd m3 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance
xrm4 vdd m4 vss rhigh w=0.5u l=6.5u ; 22 kohm, far above the pair's reactance

* tuning gate bias, 0.144 vdd
* The string runs under 1 uA, so rhigh flicker stays small, and its 170 kohm
* Thevenin resistance with xcgb puts the pole near 90 kHz.
xrtop vdd vgb vss rhigh w=0.5u l=405u ; 1.2 Mohm
xrbottom vgb vss vss rhigh w=0.5u l=68.2u ; 0.2 Mohm, puts the C-V step at mid-Vtune
xcgb_a vgb vss cap_cmim w=57.7u l=57.7u ; 5 pF, two halves since one MIM device may not exceed 5625 um2
xcgb_b vgb vss cap_cmim w=57.7u l=57.7u ; 5 pF, with xcgb_a 10 pF

.ends varactor_bias
