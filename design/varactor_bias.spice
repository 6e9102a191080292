* mudqvco varactor bias

.subckt varactor_bias vdd vss vtune m1 m2 m3 m4 tune vgb

* tune node feed
* The four phases cancel on tune, so a small resistor keeps the FM noise down.
xrtune vtune tune vss rhigh w=4u l=0.5u

* link middles held at vdd, pairs inverted
xrm1 vdd m1 vss rhigh w=0.5u l=6.5u
xrm2 vdd m2 vss rhigh w=0.5u l=6.5u
xrm3 vdd m3 vss rhigh w=0.5u l=6.5u
xrm4 vdd m4 vss rhigh w=0.5u l=6.5u

* tuning gate bias, a fifth of vdd
xrtop vdd vgb vss rhigh w=0.5u l=45u
xrbottom vgb vss vss rhigh w=0.5u l=7.5u
xcgb vgb vss cap_cmim w=25u l=25u

.ends varactor_bias
