* mudqvco tail mirror

.subckt tail_mirror vdd vss iref nbias nbuf vbb

* set the core tail bias
xref iref iref vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; reference unit, narrower than a 2u tail unit so the drawn core gets 4/3 of the current

* filter the reference noise off nbias, pole near 100 kHz
* The capacitor must stay on vss, since one on vdd would put supply noise on the tails.
xrfilter iref nbias vss rhigh w=0.5u l=54u ; 160 kohm, carries no DC current
xcfilter_a nbias vss cap_cmim w=57.7u l=57.7u ; 5 pF, two halves since one MIM device may not exceed 5625 um2
xcfilter_b nbias vss cap_cmim w=57.7u l=57.7u ; 5 pF, with xcfilter_a 10 pF

* copy the reference into the pMOS rail
* The cascode holds the copy's drain near 0.35 V instead of letting it follow vdd.
* The copy then runs 13 to 19 % below the reference at every corner, and the
* 12:13:14 pMOS fingers make up for it.
xcopy copy_drain iref vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; same unit as xref
xcopy_cascode pmos_gate vbb copy_drain vss sg13_lv_nmos w=16u l=0.13u ng=16 ; wide for a low Vgs, keeps 0.15 V across itself at ss 1.08 V
xpmos_diode pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=48u l=1u ng=12 ; 12 fingers of 4u, low Vsg leaves room for the cascode
xpmos_buffer nbuf pmos_gate vdd vdd sg13_lv_pmos w=52u l=1u ng=13 ; 13 fingers, 93 uA puts the driven tails at 1.5 mA
xpmos_common vbb pmos_gate vdd vdd sg13_lv_pmos w=56u l=1u ng=14 ; 14 fingers, 100 uA for the pair replica

* start the turnaround
* Without iref's copy current the loop can rest with vbb below the cascode's
* threshold, which took 3 ms to leave at ss_cold. The weak pull-up turns xstart on
* until vbb rises, and then carries the branch's only current.
xstart_load start_gate vss vdd vdd sg13_lv_pmos w=0.15u l=10u ; long and narrow, 0.3 to 1 uA once vbb is up
xstart_sense start_gate vbb vss vss sg13_lv_nmos w=0.15u l=4u ; outpulls xstart_load once vbb passes its threshold
xstart pmos_gate start_gate vss vss sg13_lv_nmos w=1u l=0.5u ; pulls pmos_gate down while vbb is low, off once it is up

* bias the buffer tails
* The cascode copies the buffer pair's Vgs, so xsink sits at the tails' own drain
* voltage and the 15:1 ratio holds without a Vds error.
xsink_cascode nbuf vbb sink_drain vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ; buffer pair over 7.5, same finger width
xsink sink_drain nbuf vss vss sg13_lv_nmos w=8u l=0.5u ng=8 ; one buffer tail unit

* set the input common mode
* vbb is the pair Vgs plus 0.24 V of tail headroom. At ss and 1.08 V xpmos_common
* runs out of headroom and vbb sits 20 to 30 mV low, which still leaves 0.2 V.
xreplica vbb vbb replica_source vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ; pair replica at the pair's current density
xheadroom replica_source vss vss rppd w=1u l=9.5u ; 2.5 kohm, 0.24 V tail headroom

.ends tail_mirror
