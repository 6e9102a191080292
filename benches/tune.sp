mudqvco tuning staircase

.include ../design/mudqvco.spice
.include harness.spice
.include kicks.spice

.param kick = 1

* nine Vtune steps from 0.1 V to vdd - 0.1 V
* The 1 kohm feed and the tune node's 1 to 2.5 pF settle in 1.5 to 3 ns, so the
* upper, more inverted steps are held longer.
.param vstep = {(vdd - 0.2) / 8}
vtune_src vtune_drive 0 pwl(
+ 0 0.1 5n 0.1
+ 5.1n {0.1 + vstep} 12n {0.1 + vstep}
+ 12.1n {0.1 + 2 * vstep} 19n {0.1 + 2 * vstep}
+ 19.1n {0.1 + 3 * vstep} 26n {0.1 + 3 * vstep}
+ 26.1n {0.1 + 4 * vstep} 33n {0.1 + 4 * vstep}
+ 33.1n {0.1 + 5 * vstep} 43n {0.1 + 5 * vstep}
+ 43.1n {0.1 + 6 * vstep} 53n {0.1 + 6 * vstep}
+ 53.1n {0.1 + 7 * vstep} 63n {0.1 + 7 * vstep}
+ 63.1n {0.1 + 8 * vstep} 73n {0.1 + 8 * vstep})

.control
save v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n) v(vtune_drive) v(xdut.tune)
tran 3p 73n 0 3p

* write waves for the post script
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vtune_drive) v(xdut.tune) v(out_i0_p) v(out_i0_n) v(out_q0_p) v(out_q0_n) v(out_i1_p) v(out_i1_n) v(out_q1_p) v(out_q1_n)
.endc

.end
