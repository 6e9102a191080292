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
AC-coupled MOS capacitors on the tank nodes, each split into three slices whose
gates sit on three bias levels, so that Kvco stays within 1.6 times its mean
over the Vtune range at tt.

```
 iref --> tail_mirror --nbias---------------+       vtune --> varactor_bias --m1..m4, tune, vgb1..3--+
             | nbuf, vbb                    v                                                        v
             |               +------------------------- qvco_core -------------------------------------+
             |               | 4 pMOS Colpitts cells, nMOS tails capacitively cross-coupled          |
             |               | 4 links: rppd + back-to-back pMOS capacitors, wells on vdd            |
             |               | 8 tuning capacitors of 3 slices, cap_cmim coupled, gates on vgb1..3   |
             |               +---+--------+------------------+--------+--------------------------------+
             |              g_ip,d_ip  g_in,d_in         g_qp,d_qp  g_qn,d_qn
             |              [ transformer I ]            [ transformer Q ]    L = 0.922 nH, k = 0.6, Q = 12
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

The core is drawn (`layout/qvco_core.py`) and passes DRC and LVS. DRC is the
kit's main KLayout deck with its extra rules, LU.a and LU.b among them, as
`signoff run signoff/qvco_core.toml` runs it. The kit's density rules did not
run, since the macro carries no fill of its own and metal fill is blocked over
the core (NoMetFiller), and signoff runs no antenna check, so antenna was not
checked either. Active and GatPoly fill are not blocked over the core yet
(`signoff/pending`). Every row of the sign-off simulates the extracted core
with the other blocks as schematics. The extracted core is the merged netlist
(`make merged`): Magic's extraction with each schematic instance written as
one device of m fingers and its junction areas summed. Signoff's own netlist
of the drawn core counts shared junctions twice, so the merged one stands in
for it (a `tool:` row in `signoff/pending`). The extracted column is from the
sign-off run of `.ci/run` on a clean clone of commit 5a15012, the three-level
tuning (slices on three gate levels, 0.922 nH windings). The schematic column
is from a `signoff run signoff/mudqvco.toml` of the schematic first cut at the
same four corners, before the core was drawn and re-centred (1.22 nH windings,
the former tail bias). A corner names where the worst value lies. Note that
signoff's own table labels every row "met on the schematic", because the
buffers and bias blocks stay schematic, while the core it simulates is the
merged netlist (`build/merged/qvco_core.spice`).

That CI run took 45.6 min on 8 cores and 315 min of CPU. The three
configurations ended with these verdicts:

| Configuration | Last line |
|---|---|
| `signoff/mudqvco.toml` | SIGNOFF OPEN mudqvco (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals |
| `signoff/qvco_core.toml` | SIGNOFF PASS qvco_core: 6 passed; not applicable: lef, rebuilt, goals |
| `signoff/stress.toml` | SIGNOFF PASS stress: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults |

The spec rows open in `signoff/mudqvco.toml` are `rotation_reverse_margin`
and `rotation_reverse_decays_mismatch`, both listed in `signoff/pending`.

| Row | Bench | Limit | Schematic first cut | Extracted core |
|---|---|---|---|---|
| tuning_low | tune | at most 7.8 GHz | 7.39 GHz, ss_hot | 7.577 GHz, ss_hot (2.86 % below the band) |
| tuning_high | tune | at least 8.2 GHz | 8.35 GHz, ff_cold | 8.439 GHz, ff_cold (2.91 % above the band) |
| function_typical | function | 7.8 to 8.2 GHz | 8.06 GHz, tt | 8.149 GHz, tt |
| function_corners | function | lead 0 to 180 deg | 89.97 to 89.99 deg | 89.88 to 89.93 deg |
| sequence | sequence | lead 0 to 180 deg | 89.96 to 90.01 deg | 89.85 to 90.01 deg |
| quadrature_typical | sequence | at most 3 deg | 0.013 deg, tt | 0.10 deg, tt |
| quadrature_mismatch | function | at most 6 deg | 2.29 deg, worst of 20 samples | 2.99 deg, worst of 20 samples |
| startup | startup | at most 20 ns | 18.4 ns, ss_hot, kick 3, top step | 15.7 ns, ss_hot, kick 3, top step |
| swing | function | at least 300 mVpp | 358 mVpp, ss_hot, mid-tune | 448 mVpp, ss_hot, mid-tune |
| power | function | at most 28 mW | 14.1 mW, tt | 16.15 mW, tt |
| model_agreement | model | at most 2 % | not built | 0.49 %, ss_cold |
| phase_noise (stretch) | pnoise | at most -100 dBc/Hz | -89.3 dBc/Hz, missed | -100.92 dBc/Hz, an estimate, met |
| amplitude_mismatch (stretch) | function | at most 0.5 dB | 0.19 dB | 0.13 dB |

The model row compares the Verilog-A model (`model/mudqvco.va`), fitted at
each corner from block runs of the extracted core, with the whole circuit at
mid-tune, in the model bench of the same sign-off run.

The project adds rows of its own, in the same run:

| Row | Bench | Limit | Extracted core |
|---|---|---|---|
| cv_monotonic | cv | C-V against its main direction at most 5 % | 2.9 %, ff_cold (one kit device) |
| kvco_peak_ratio_typical | tune | largest Kvco over the mean slope at most 1.6 at tt | 1.48 |
| kvco_peak_ratio_corners | tune | the same at most 2 at the other locked corners | 1.67, ss_cold |
| rotation_forward_grows | rotation | at least 0.3 /ns, both Vtune ends | 0.51 /ns, ss_hot, top step |
| rotation_reverse_decays | rotation | at most 0 /ns, both Vtune ends | -0.084 /ns, ff_cold, top step |
| rotation_reverse_margin | rotation | at most -0.3 /ns | -0.084 /ns, ff_cold, top step, missed and listed |
| rotation_reverse_decays_mismatch | rotation | at most 0 /ns, 20 samples, ff_cold, top step | +0.082 /ns, 3 of 20 samples grow, missed and listed |
| sequence_mismatch | sequence | lead 0 to 180 deg, kick 3, 20 samples, ff_cold, top step | 87.71 to 93.52 deg |
| pushing | pushing | at most 780 MHz/V at tt | 402 MHz/V |
| powerup | powerup | at most 30 us, every corner, iref with vdd or 2 us later | 26.4 us, ss_cold, iref 2 us later |
| oxide_stress (`signoff/stress.toml`) | oxide | at most 1.65 V, ff_cold, both Vtune ends | 1.565 V, lowest slice, schematic core |
| link_junction (`signoff/stress.toml`) | oxide | at most 0.4 V, ff_cold, both Vtune ends | 0.27 V, schematic core |

`signoff/qvco_core.toml` signs off the drawn core on its own, with DRC, LVS and
the forward rotation growth (`core_rotation_forward_grows`), and
`signoff/stress.toml` holds the oxide and junction stress on the schematic
core, whose inner nets the extracted core renames.

The frequency benches read the tuning gates' bias on kit replicas of one
slice of each side on each gate level and fail a run whose offset moves the
frequency by more than 10 MHz. The design notes explain the preset that lets a short
run read a settled frequency.

What is not built or not met yet stands in `signoff/pending`, which CI prints
on every run.

## Use

The project needs the `signoff` command, ngspice with the IHP SG13G2 PDK under
`$PDK_ROOT`, KLayout (for the layout script), Magic and Netgen (which `signoff`
runs for extraction and LVS), OpenVAF (for the model), and Python 3 with
pip. `make sim`, `make test` and the other targets that run Python install
NumPy, pytest and Matplotlib first. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off.

`make layout` draws the core into `build/gds/qvco_core.gds`. `make merged`
extracts it with Magic (`signoff extract layout/extract.toml qvco_core`, a
configuration in which the core has its layout and no extracted netlist) and
writes `build/merged/qvco_core.spice`, where `scripts/merge_fingers.py` gathers
Magic's fingers into one device of m fingers per schematic instance, with its
junction areas summed. That merged netlist is the core that every sign-off
configuration simulates, and `make sim`, `make test` and every bench target
on the drawn core build it first. You run the function bench at the typical corner with

    make sim

and the unit tests followed by every sign-off configuration with

    make test

`make sim CORNER=ss_hot` picks another corner. `make cv`, `make rotation` and
`make rest` run the C-V sweep, the rotation growth check and the kick check,
`make oxide` the oxide and junction stress rows of `signoff/stress.toml` at both
Vtune ends on the schematic core, `make powerup` the bias power-up at every
locked corner with iref arriving with vdd and 2 us later, `make pushing` the
supply pushing at every locked corner, `make sweep` the tune bench with 25
Vtune levels at every locked corner for the Kvco curve, `make record-samples` the per-sample
record of the kick-3 sequence under mismatch from the last sign-off run,
`make settle` a 400 ns run that compares the function bench's frequency with
the settled one, `make iref` kick 3 at ss_hot and the reverse rotation and
kick-3 sequence at ff_cold with iref at 90 and 110 uA, `make views` the
function and tune benches on four netlists of the drawn core (Magic's as is,
Magic's with zero junction areas floored, merged, merged with ng) at tt,
ss_hot and ff_cold, writing `doc/records/views.csv`, `make mismatch` a 300-sample mismatch run, `make crossings`
the benches at the crossing corners, `make wiring` the extracted wiring of the
tank nets, `make asymmetry` the link asymmetry record on the schematic core,
`make layout-plot` the layout picture and `make plots` the
datasheet's curves. `make plots` reads the last sign-off run, the last
`make sweep` and the last `make mismatch` run by default, and
`make plots RUN=... SWEEP=... MISMATCH=...` reads the folders of other runs.

`make model` compiles the behavioural model to `build/model/mudqvco.osdi`.
`make fit` runs the model bench at every corner, `make cards` copies its
fitted cards to `model/cards/`, and `make record-sequence` and
`make record-mismatch` run the model's long records from that fit, writing
CSV summaries to `doc/records/` and their plots to `doc/`. The datasheet shows
how to use the model in a PLL bench.

## Files

| Folder | Contents |
|---|---|
| design | one subcircuit a block, and the top level `mudqvco.spice` |
| layout | the KLayout script that draws the core from the kit's PCells |
| benches | ngspice decks, the shared harness and the start-up kicks |
| model | the Verilog-A model and its fitted cards for each corner |
| scripts | waveform measurements, bench figures, the model fit and the records |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, their inputs and the planted faults |
| doc | datasheet, design review table, design notes, records and their plots |
| doc/records | CSV summaries that `make record-sequence`, `make record-mismatch` and `make asymmetry` write |
