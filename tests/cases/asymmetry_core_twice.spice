* link with its pair listed twice

.subckt qvco_link vdd vss drain gate middle
xrloss drain drain_side vss rppd w=6u l=4.5u
xca middle drain_side middle vdd sg13_lv_pmos w=56u l=1u ng=28
xca middle drain_side middle vdd sg13_lv_pmos w=56u l=1u ng=28
xcb middle gate middle vdd sg13_lv_pmos w=56u l=1u ng=28
.ends qvco_link
