* mudqvco output buffer

.subckt cml_buffer vdd vss in_p in_n out_p out_n nbuf vbb

* couple the tank in
xcouple_p in_p gate_p cap_cmim w=10u l=10u ; 150 fF, five times the gate load
xcouple_n in_n gate_n cap_cmim w=10u l=10u ; matches xcouple_p
xbias_p gate_p vbb vss rhigh w=0.5u l=7u ; 23 kohm, high-pass corner near 40 MHz
xbias_n gate_n vbb vss rhigh w=0.5u l=7u ; matches xbias_p

* steer the tail current
xpair_p out_n gate_p tail vss sg13_lv_nmos w=18u l=0.13u ng=15 ; switches 1.5 mA on 0.2 V peak, about 24 fF seen at the input
xpair_n out_p gate_n tail vss sg13_lv_nmos w=18u l=0.13u ng=15 ; matches xpair_p

* load the outputs
xload_p vdd out_p vss rppd w=4u l=2.4u ; 173 ohm, 550 mVpp into 50 fF at tt
xload_n vdd out_n vss rppd w=4u l=2.4u ; matches xload_p

* sink the tail, 15 units of 100 uA
xtail1 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail2 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail3 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail4 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail5 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail6 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail7 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail8 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail9 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail10 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail11 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail12 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail13 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail14 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror
xtail15 tail nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; same unit as xsink in tail_mirror

.ends cml_buffer
