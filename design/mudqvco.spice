* mudqvco top level

.include qvco_core.spice
.include tail_mirror.spice
.include varactor_bias.spice
.include cml_buffer.spice
.include transformer.spice

.subckt mudqvco vdd vss iref vtune
+ out_i0_p out_i0_n out_i1_p out_i1_n out_q0_p out_q0_n out_q1_p out_q1_n

* core, tank nets kept at this level for the benches
xcore vdd vss g_ip g_in g_qp g_qn d_ip d_in d_qp d_qn m1 m2 m3 m4 tune nbias vgb1 vgb2 vgb3 qvco_core

* windings, dots on g_ip and d_in
xtank_i g_ip d_ip d_in g_in transformer
xtank_q g_qp d_qp d_qn g_qn transformer

* bias
xbias vdd vss iref nbias nbuf vbb tail_mirror
xvbias vdd vss vtune m1 m2 m3 m4 tune vgb1 vgb2 vgb3 varactor_bias

* buffers, two on each phase
xbuf_i0 vdd vss buf_ip buf_in out_i0_p out_i0_n nbuf vbb cml_buffer
xbuf_i1 vdd vss buf_ip buf_in out_i1_p out_i1_n nbuf vbb cml_buffer
xbuf_q0 vdd vss buf_qp buf_qn out_q0_p out_q0_n nbuf vbb cml_buffer
xbuf_q1 vdd vss buf_qp buf_qn out_q1_p out_q1_n nbuf vbb cml_buffer

* core to buffer wiring, estimated
rwire_ip d_ip buf_ip 2
rwire_in d_in buf_in 2
rwire_qp d_qp buf_qp 2
rwire_qn d_qn buf_qn 2
cwire_ip buf_ip vss 15f
cwire_in buf_in vss 15f
cwire_qp buf_qp vss 15f
cwire_qn buf_qn vss 15f

.ends mudqvco
