* mudqvco start-up kicks

* kick 1 and 2, 20 fC into g_ip or g_qp, about 50 mV on the gate node
ikick_i 0 xdut.g_ip pulse(0 {kick == 1 ? 0.5m : 0} 0 10p 10p 30p 1)
ikick_q 0 xdut.g_qp pulse(0 {kick == 2 ? 0.5m : 0} 0 10p 10p 30p 1)

* kick 3, reverse rotation forced onto the drains, then faded out
* The burst holds Q ahead of I for 2.5 ns, so the oscillator starts in the wrong sequence.
.param kick_amp = {kick == 3 ? 6m : 0}
.param kick_hz = 8e9
bkick_ip 0 xdut.d_ip i = {kick_amp} * sin(6.2831853 * kick_hz * time) * min(1, time / 0.2n) * max(0, min(1, (3n - time) / 0.5n))
bkick_in 0 xdut.d_in i = -{kick_amp} * sin(6.2831853 * kick_hz * time) * min(1, time / 0.2n) * max(0, min(1, (3n - time) / 0.5n))
bkick_qp 0 xdut.d_qp i = {kick_amp} * cos(6.2831853 * kick_hz * time) * min(1, time / 0.2n) * max(0, min(1, (3n - time) / 0.5n))
bkick_qn 0 xdut.d_qn i = -{kick_amp} * cos(6.2831853 * kick_hz * time) * min(1, time / 0.2n) * max(0, min(1, (3n - time) / 0.5n))
