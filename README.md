# mudqvco

mudqvco is an 8 GHz quadrature LC VCO hard macro for IHP SG13G2. It is the
local oscillator of a wearable breathing and heart-rate radar and gives I and Q
from 7.8 to 8.2 GHz, with I always leading Q, from a 1.08 to 1.32 V supply over
-20 to 85 C.

The core is a Colpitts cross-coupled QVCO. Four p-core Colpitts cells form a
ring. Each cell's drain reaches the next cell's gate through a back-to-back pair
of sg13_lv MOS capacitors and a series rppd, and the ring closes with one
crossover, so the four tank nodes settle 90 deg apart. The series resistors make
the reverse rotation lossy, so I leads Q from any start. The nMOS tails are
capacitively cross-coupled and class-C biased from a mirror. Tuning is by eight
AC-coupled MOS capacitors on the tank nodes.

```
 iref --> tail_mirror --nbias---------------+       vtune --> varactor_bias --m1..m4, tune, vgb--+
             | nbuf, vbb                    v                                                    v
             |               +------------------------- qvco_core ---------------------------------+
             |               | 4 pMOS Colpitts cells, nMOS tails capacitively cross-coupled      |
             |               | 4 links: rppd + back-to-back pMOS capacitors, wells on vdd        |
             |               | 8 tuning capacitors, cap_cmim coupled, gates biased at vgb        |
             |               +---+--------+------------------+--------+----------------------------+
             |              g_ip,d_ip  g_in,d_in         g_qp,d_qp  g_qn,d_qn
             |              [ transformer I ]            [ transformer Q ]    L = 1.22 nH, k = 0.6, Q = 12
             |                   d_ip, d_in                   d_qp, d_qn
             +------------> 2 x cml_buffer (I0, I1)      2 x cml_buffer (Q0, Q1) --> 50 fF per side
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 100 uA bias reference, sunk by the macro |
| vtune | input | tuning voltage, 0.1 V to vdd - 0.1 V, Kvco negative |
| out_i0_p/n, out_i1_p/n | output | I, two buffered copies, CML |
| out_q0_p/n, out_q1_p/n | output | Q, two buffered copies, CML |

## Results

Every figure below is from the schematic (transistors with estimated wire loads,
no layout yet) in the CI run of `signoff run signoff/mudqvco.toml`.

| Row | Bench | Limit | Result | Where |
|---|---|---|---|---|
| tuning_low | tune | at most 7.8 GHz | 7.26 GHz | tt, worst 7.31 GHz at ss_cold |
| tuning_high | tune | at least 8.2 GHz | 8.42 GHz | tt, worst 8.41 GHz at ff_cold |
| function_typical | function | 7.8 to 8.2 GHz | 8.06 GHz | tt, Vtune = vdd/2 |
| function_corners | function | lead 0 to 180 deg | 89.98 to 89.99 deg | four corners |
| sequence | sequence | lead 0 to 180 deg | 89.98 to 90.02 deg | four corners, 5 Vtune steps, 3 kicks |
| quadrature_typical | sequence | at most 3 deg | 0.013 deg | tt |
| quadrature_mismatch | function | at most 6 deg | 2.29 deg | tt, worst of 20 samples |
| startup | startup | at most 20 ns | 3.8 ns | ss_hot |
| swing | function | at least 300 mVpp | 530 mVpp | ss_hot |
| power | function | at most 28 mW | 14.1 mW | tt |
| amplitude_mismatch (stretch) | function | at most 0.5 dB | 0.19 dB | tt, worst of 20 samples |
| model_agreement | model | at most 2 % | not built | |
| phase_noise (stretch) | pnoise | at most -100 dBc/Hz | -89.3 dBc/Hz, an estimate | tt, missed |

The project adds three rows of its own: the C-V of one tuning capacitor moves
against its main direction by at most 2.9 % (`cv_monotonic`, limit 5 %), and a
10 mV seed of the wanted rotation grows by at least 0.75 /ns while one of the
reverse rotation decays by at least 1.45 /ns (`rotation_forward_grows`,
`rotation_reverse_decays`, every corner, both Vtune ends).

The function, tune, rotation and kick-3 sequence benches were also run outside
CI at five crossings that the four sign-off corners do not cover
(`make crossings`), and every row they bear on held there. The design notes
list them.

What is not built or not met yet stands in `signoff/pending`, which CI prints
on every run.

## Use

The project needs the `signoff` command, ngspice with the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, and pytest. The last line of a `signoff run`
is its verdict, and only SIGNOFF PASS is signed off.

You run the function bench at the typical corner with

    make sim

and the unit tests followed by every sign-off configuration with

    make test

`make sim CORNER=ss_hot` picks another corner. `make cv`, `make rotation` and
`make rest` run the C-V sweep, the rotation growth check and the kick check,
`make oxide` the oxide stress at both Vtune ends, `make mismatch` a 300-sample
mismatch run, `make crossings` the benches at the crossing corners, and
`make plots` the datasheet's tuning plot from the last sign-off run.

## Files

| Folder | Contents |
|---|---|
| design | one subcircuit a block, and the top level `mudqvco.spice` |
| benches | ngspice decks, the shared harness and the start-up kicks |
| scripts | waveform measurements and the bench figures |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, their inputs and the planted faults |
| doc | design review table and design notes |
