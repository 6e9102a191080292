* mudqvco bench harness

* supply with its source resistance
* supply_offset steps the supply away from the corner's vdd in the pushing bench
.param supply_offset = 0
vsupply supply 0 {vdd + supply_offset}
rsupply supply vdd 0.2

* reference current, drawn from the same supply
* iref_ua moves it for the reference-current runs (make iref).
.param iref_ua = 100
iref vdd iref {iref_ua * 1u}
rref vdd iref 1meg

* tuning voltage through 1 kohm, source in each deck
rtune vtune_drive vtune 1k

* device under test
xdut vdd 0 iref vtune out_i0_p out_i0_n out_i1_p out_i1_n out_q0_p out_q0_n out_q1_p out_q1_n mudqvco

* next-stage mixer switches, 50 fF per side
xload_i0p out_i0_p 0 cap_cmim w=5.75u l=5.75u
xload_i0n out_i0_n 0 cap_cmim w=5.75u l=5.75u
xload_i1p out_i1_p 0 cap_cmim w=5.75u l=5.75u
xload_i1n out_i1_n 0 cap_cmim w=5.75u l=5.75u
xload_q0p out_q0_p 0 cap_cmim w=5.75u l=5.75u
xload_q0n out_q0_n 0 cap_cmim w=5.75u l=5.75u
xload_q1p out_q1_p 0 cap_cmim w=5.75u l=5.75u
xload_q1n out_q1_n 0 cap_cmim w=5.75u l=5.75u

.options method=gear reltol=1e-4
