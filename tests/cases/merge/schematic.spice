* merge case schematic

.subckt pair vdd vss a b bias

* two cells of one slice kind and a tail
xcell_a vdd vss a b bias cell
xcell_b vdd vss b a bias cell

.ends pair

.subckt cell vdd vss drain partner bias
xmp1 drain partner vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmp2 drain partner vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn drain bias vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ; three fingers of 1u
xcap bias drain cap_cmim w=5u l=5u
.ends cell
