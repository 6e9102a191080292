mudqvco datasheet
=================

mudqvco is an 8 GHz quadrature LC VCO hard macro for IHP SG13G2. It is the
local oscillator of a wearable breathing and heart-rate radar and gives I and Q
over 7.8 to 8.2 GHz, with I leading Q by 90 deg, from a 1.08 to 1.32 V supply
over -20 to 85 C. It draws 16.2 mW at tt.

Operation
---------

Four p-core Colpitts cells form a ring (I+, Q-, I-, Q+). In each cell a pMOS
has its gate and drain joined by one winding of a transformer, and an nMOS
tail, driven through a capacitive divider from the opposite drain of the same
oscillator, sinks its current in class C. Each drain reaches the next cell's
gate through a 206 ohm rppd and a back-to-back pair of sg13_lv MOS capacitors.
The ring closes with one crossover, so the four cells settle 90 deg apart, and
the link resistors make the Q-leading rotation lossy, so I leads Q from any
start. The two windings of each transformer are 0.922 nH with k = 0.6 and
Q = 12 at 8 GHz, and sit outside the drawn core.

Eight MOS capacitors tune the frequency, each split into three slices. A slice
is coupled to its tank net through a 15.1 um square cap_cmim and biased through
44 kohm of rhigh at one of three gate levels, vgb1 to vgb3 at 0.05, 0.30 and
0.51 vdd. The levels come from one 0.7 Mohm rhigh string with 20 pF on vgb1 and
10 pF on each of the others, which puts their poles between about 90 and
240 kHz.
Each slice's C-V step lies about 0.45 V above its level in Vtune, so the three
steps spread over the range and the frequency falls evenly as vtune rises.
Kvco peaks at 1.48 times its mean at tt and at most 1.67 times at the other
corners, about -1.4 to -1.8 GHz/V, and falls to about -0.1 GHz/V near
vtune = 0.1 V, where no slice has started its step. Mid-tune
(vtune = vdd/2) is 8.15 GHz at tt.

The bias mirror takes 100 uA at iref and sets the core tails and the buffers.
Its nbias reaches the tails through 160 kohm with 10 pF to vss, a pole near
100 kHz that keeps the reference device's flicker off the tails, and a
start-up branch keeps its pMOS turnaround from resting with no current.
Four CML buffers, two on each phase, each drive 50 fF per side, which stands
for the next stage's mixer switches. The outputs sit near vdd - 0.13 V. At
mid-tune they swing 448 (ss_hot) to 674 mVpp (ff_cold) differential (function
bench, CI run of commit e02fd43). They swing less toward the top of the Vtune
range, where the tank's own swing at ss_hot falls from 864 to 728 mVpp
(startup bench, same run).

.. figure:: tuning.png

   Frequency against Vtune at the four sign-off corners, extracted core, from
   the tune bench of the CI run of commit 5caea0e, whose circuit differs from
   this one only in the gate level string's resistance. Made by ``make plots``.

.. figure:: kvco.png

   Kvco against Vtune from ``make sweep`` (the tune bench with 25 levels at
   each locked corner, commit 5caea0e), by difference between neighbouring
   fixed-Vtune runs, plotted at their midpoints. The finer steps read peaks up
   to 1.55 at tt and 1.79 at ss_cold times the mean slope, against 1.48 and
   1.67 from the nine levels that the rows judge, since each step also
   carries a few MHz of gate offset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - 100 uA bias reference, sunk by the macro
   * - vtune
     - input
     - tuning voltage, 0.1 V to vdd - 0.1 V, Kvco negative
   * - out_i0_p/n, out_i1_p/n
     - output
     - I, two buffered copies, CML, 50 fF per side
   * - out_q0_p/n, out_q1_p/n
     - output
     - Q, two buffered copies, CML, 50 fF per side

Quadrature
----------

The lead of I over Q is read at the buffer outputs. Each differential output
(``out_i0_p`` less ``out_i0_n``, and so on) gives its rising zero crossings,
and the lead is the mean delay from an I crossing to the next Q crossing of
the same copy, in degrees of the period. The quadrature error is the lead's
distance from 90 deg, the worse of the two copies. A buffer's own offset moves
its crossings, so it counts in the error, as it does for a switching mixer
that the outputs drive. The mismatch record also gives the lead of the
outputs' fundamentals, which leaves the buffers' offsets out.

Start-up
--------

The oscillator starts from its operating point. The start-up bench kicks it in
three ways: a charge into the I gate (kick 1), one into the Q gate (kick 2),
and a 2.5 ns burst that drives the reverse rotation onto the drains (kick 3).
At ss_hot the envelope reaches 90 % of its final value within 15.7 ns in the
worst case (kick 3, top of the Vtune range), and kick 3's forced Q-leading
start always turns into I leading Q.

.. figure:: startup.png

   Differential tank envelope at ss_hot under each kick, at Vtune steps 0, 2
   and 4, extracted core, from the start-up bench of the CI run of commit
   5caea0e. The dot marks
   90 % of the final swing.

Reference current
-----------------

The core's loop gain follows iref. At ss_hot, kick 3 at the top of the Vtune
range reaches 90 % within 19.2 ns with iref at 95 uA and 12.2 ns at 110 uA,
and at 90 uA it has not settled within 30 ns. After kick 3 at ff_cold, top
step, I leads Q by 89.92 deg at 90 uA and 89.86 deg at 110 uA. The reverse
rotation on its own decays at 90 and 95 uA but grows at +0.10 /ns at 110 uA,
so somewhere between 100 and 110 uA the sequence starts to rest on the forward rotation outgrowing
it, as it does under mismatch (``make iref`` and a run at 95 uA). Keep iref
within -5 % and +5 % of 100 uA.

Power-up
--------

The bias blocks start by themselves. The power-up bench ramps vdd from 0 to
its corner value in 1 us from a zero state, on ``tail_mirror`` and
``varactor_bias`` with the four buffers and kit copies of the core's cells and
links at their DC level (each winding shorts a cell's gate to its drain, so the
tank nodes sit at vdd - Vsg as they do before the core starts). It reads the
time from vdd reaching 1.08 V until nbias, nbuf, vbb and vgb1 to vgb3 stay
within 2 % of their final values (row ``powerup``, at most 30 us). The CI run
of commit e02fd43 read:

.. list-table::
   :header-rows: 1

   * - Corner
     - iref with vdd
     - iref 2 us later
   * - tt
     - 16.34 us
     - 17.21 us
   * - ss_hot
     - 9.68 us
     - 10.84 us
   * - ss_cold
     - 25.61 us
     - 26.40 us
   * - ff_cold
     - 24.65 us
     - 25.32 us

vgb1 is the last to settle, because it sits near 0.05 vdd and its 2 % band is
only about 1 mV wide. As the tank nodes rise with the supply, the tuning
capacitors' coupling pulls vgb1 up by 13 mV (ss_hot) to 44 mV (ff_cold) about
1.1 us after the ramp starts, and it then falls 30 to 34 mV below its final
level before it settles through the string (waveforms of the same run). Allow
30 us after the supply is up before you use the LO. The core itself then
starts within the start-up time above.

Supply pushing
--------------

With Vtune held at its mid-tune level, the frequency rises with the supply.
``make pushing`` (``signoff sim signoff/mudqvco.toml pushing -j 4 --corner
tt,ss_hot,ss_cold,ff_cold``, before the gate replicas took the wider
capacitor and before the merged netlist, not rerun since) read, from
vdd - 30 mV to vdd + 30 mV, and the CI run of commit 5d07c75 read +650 MHz/V
at tt. With the three-level tuning the CI run of commit 5caea0e read
+402 MHz/V at tt, where the lowest level, at 0.05 vdd, carries most of the
tuning, and ``make pushing`` was not rerun at the other corners. Before:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pushing
   * - tt
     - +650 MHz/V
   * - ss_hot
     - +315 MHz/V
   * - ss_cold
     - +269 MHz/V
   * - ff_cold
     - +651 MHz/V

The gate levels are fractions of vdd, and the tuning capacitors' wells are on
vdd, so both follow the supply. Keep the supply's noise at 1 MHz below about
5 nV/rtHz if the pushing is not to add to the phase noise below: at
650 MHz/V, 5 nV/rtHz gives about -113 dBc/Hz and 10 nV/rtHz about
-107 dBc/Hz (by hand, narrowband FM).

Phase noise budget
------------------

The pnoise bench gives each line of the estimate at 1 MHz at tt on the
extracted core (``signoff sim signoff/mudqvco.toml pnoise --corner tt``, the
three-level tuning at commit 5caea0e). The budget is revision 3's. The tail
resistor line takes the noise and push of resistors inside the drawn core from
a schematic run at tt.

.. list-table::
   :header-rows: 1

   * - Line
     - Estimate
     - Budget
     - Source run
   * - tank (Leeson, referred to the port cut)
     - -107.6 dBc/Hz
     - -105 dBc/Hz
     - extracted
   * - gate level string, vgb1 (vgb2 -121.1, vgb3 -150.5)
     - -112.9 dBc/Hz
     - in the line below
     - extracted
   * - gate level string, three levels in power
     - -112.3 dBc/Hz
     - -112 dBc/Hz
     - extracted
   * - 24 slice gate resistors, signed over every gate
     - -104.8 dBc/Hz
     - -112 dBc/Hz
     - extracted
   * - nbias, direct and on the levels
     - -114.5 dBc/Hz
     - -112 dBc/Hz
     - extracted
   * - tail resistors
     - -109.9 dBc/Hz
     - -112 dBc/Hz
     - schematic noise and push
   * - tune on chip
     - -114.0 dBc/Hz
     - -112 dBc/Hz
     - extracted
   * - device flicker
     - -126.0 dBc/Hz
     - -112 dBc/Hz
     - extracted
   * - the core's own thermal share on the levels
     - -119.6 dBc/Hz
     - no line
     - extracted
   * - total
     - -101.23 dBc/Hz
     - -101 dBc/Hz
     - extracted

The table is from commit 5caea0e. With the 0.7 Mohm string of commit 5a15012
the CI run read the levels at -109.42 dBc/Hz and the total at -100.92 dBc/Hz.
The total meets the stretch limit of -100 dBc/Hz. The slice gate resistors and
the tail resistors miss their lines, and both stay listed. At mid-tune the
lowest slice is on its step, so vgb1 and its slices carry most of the FM noise.
A 1 kohm feed on your vtune adds about -107 dBc/Hz on its own (-100.3 dBc/Hz
in all with it), so drive vtune from a low impedance or filter it.

Results
-------

Every figure is held to the specification by ``signoff run
signoff/mudqvco.toml`` at the four corners (tt; ss at 1.08 V and 85 C with fast
passives; ss at 1.08 V and -20 C; ff at 1.32 V and -20 C with slow passives).
The source column says which netlist or model made the figure. "Extracted"
means the merged netlist of the core as Magic extracted it from
``layout/qvco_core.py`` (``make merged``) with the bias blocks and buffers as
schematics. "CI" is ``.ci/run`` on a clean clone of commit 5a15012, the run
that the README gives, which also runs the model bench. The power-up and model
tables give each corner from ``.ci/run`` on a clean clone of commit e02fd43,
whose circuit and benches are those of commit 5a15012 and whose worst figures
for those rows equal that run's.

The extracted view has a model spread of its own. Written as one device with
the schematic's ng instead of m copies of its finger, the same layout reads
higher in frequency, because the PDK divides a device's outer fringe
capacitance by its ng. The sign-off uses the m view.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source, run
   * - Lowest frequency, Vtune 0.1 V to vdd - 0.1 V
     - 7.577 GHz (ss_hot), 2.86 % below the band
     - at most 7.8 GHz
     - extracted, tune bench, CI
   * - Highest frequency
     - 8.439 GHz (ff_cold), 2.91 % above the band
     - at least 8.2 GHz
     - extracted, tune bench, CI
   * - Band edges with the ng view (D)
     - not run on this design
     - none, a model spread
     - ng view, tune bench, ``make views``
   * - Mid-tune frequency
     - 8.149 GHz (tt)
     - 7.8 to 8.2 GHz at tt
     - extracted, function bench, CI
   * - Largest Kvco over the mean slope
     - 1.48 (tt), at most 1.67 (ss_cold)
     - at most 1.6 at tt and 2 at the other corners (project rows)
     - extracted, tune bench, CI
   * - I leads Q
     - 89.85 to 90.01 deg, five Vtune steps, three kicks
     - 0 to 180 deg
     - extracted, sequence bench, CI
   * - Quadrature error
     - 0.10 deg (tt)
     - at most 3 deg
     - extracted, sequence bench, CI
   * - Quadrature error under mismatch
     - 2.99 deg worst of 20 samples
     - at most 6 deg
     - extracted, function bench, CI
   * - Start-up to 90 %
     - 15.7 ns (ss_hot, kick 3, top step)
     - at most 20 ns
     - extracted, startup bench, CI
   * - Output swing at mid-tune
     - 448 mVpp (ss_hot)
     - at least 300 mVpp
     - extracted, function bench, CI
   * - Supply power
     - 16.15 mW (tt)
     - at most 28 mW at tt
     - extracted, function bench, CI
   * - Model against transistors, mid-tune frequency
     - 0.49 % worst (ss_cold)
     - at most 2 %
     - model and extracted, model bench, CI
   * - I/Q amplitude mismatch (stretch)
     - 0.13 dB worst of 20 samples
     - at most 0.5 dB
     - extracted, function bench, CI
   * - Phase noise at 1 MHz (stretch)
     - -100.92 dBc/Hz, an estimate from .noise and Leeson
     - at most -100 dBc/Hz
     - extracted, pnoise bench, tt, CI
   * - Supply pushing at mid-tune
     - 402 MHz/V (tt)
     - at most 780 MHz/V at tt (project row)
     - extracted, pushing bench, CI
   * - Power-up of the bias
     - 26.4 us worst (ss_cold, iref 2 us late)
     - at most 30 us (project row)
     - bias blocks and core copies at DC, powerup bench, CI
   * - Oxide, gate to channel and gate to well
     - 1.565 V peak (ff_cold, lowest slice)
     - at most 1.65 V (project row)
     - schematic core, oxide bench, ``signoff/stress.toml``, CI
   * - Link middles' forward bias on their wells
     - 0.27 V peak (ff_cold)
     - at most 0.4 V (project row)
     - schematic core, oxide bench, ``signoff/stress.toml``, CI
   * - C-V move against its main direction
     - 2.9 % (ff_cold)
     - at most 5 %
     - one kit device, cv bench, CI
   * - Rotation growth, forward and reverse
     - at least 0.51 /ns (ss_hot), at most -0.084 /ns (ff_cold), top step
     - above 0.3 /ns, below 0 (project rows)
     - extracted, rotation bench, CI
   * - Reverse rotation margin
     - -0.084 /ns (ff_cold, top step), missed and listed
     - at most -0.3 /ns (project row)
     - extracted, rotation bench, CI
   * - Reverse rotation under 20 mismatch samples, ff_cold, top step
     - up to +0.082 /ns, growing in 3 of 20 samples. I still leads Q after
       kick 3 in every sample, by 87.71 to 93.52 deg
     - below 0 (project row, missed and listed)
     - extracted, rotation and sequence benches, CI
   * - Quadrature error, 300 samples
     - not run on this design
     -
     - extracted core, ``make mismatch``, tt
   * - Quadrature error per % of Q tank L
     - 5.7 deg/% (model, tt), 6.2 deg/% (transistors, tt)
     -
     - model and extracted, ``make record-mismatch`` on commit 5caea0e, whose
       circuit differs from this one only in the gate level string's
       resistance

.. figure:: mismatch.png

   Quadrature error of 300 mismatch samples at tt, extracted core of the
   signed-off design before revision 3, from ``make mismatch`` (``signoff sim signoff/mudqvco.toml function --corner tt
   --samples 300``).

Behavioural model
-----------------

``model/mudqvco.va`` is a Verilog-A model for OpenVAF with the macro's own
ports. Each oscillator is a van der Pol resonator at its winding loop (the two
windings of one transformer in series): the windings' 3.21 nH and 13.5 ohm, the
core's capacitance with three tuning steps, one for each gate level, a
negative conductance with a cubic limit, and a link from the other oscillator
whose phase sets the rotation. Each step has its own size, centre and width.
The tuning capacitors' steps are evaluated at their own instantaneous voltage, so
the model's tuning curve is averaged over the tank swing as the circuit's is.
The buffers are stiff limiting outputs whose gain already includes the 50 fF
loads.

The model bench fits the model at each corner. It first runs the whole circuit
at mid-tune and reads the tank nets' mean levels, each gate level's bias and
the loop amplitude. It then cuts the windings in its own copy of the top level,
holds each tank net and each gate level at its level, and reads the core's
admittance at 8 GHz at 35 Vtune levels. It also reads the core's gain at rest,
so that the model's excess gain at start is the core's. The windings' L and
loss come from the transformer's defaults. The fitted model then starts in the
forward rotation, runs at mid-tune until it has settled, and the bench prints
both frequencies.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Extracted transistors
     - Error
   * - tt
     - 8.155 GHz
     - 8.150 GHz
     - 0.06 %
   * - ss_hot
     - 8.274 GHz
     - 8.267 GHz
     - 0.09 %
   * - ss_cold
     - 8.233 GHz
     - 8.274 GHz
     - 0.49 %
   * - ff_cold
     - 8.045 GHz
     - 8.007 GHz
     - 0.47 %

The table is the model bench of the CI run of commit e02fd43, which runs every
transient at a 2 ps step. The model's frequency depends on the step, so use
the same step in your bench. At mid-tune the card ``model/cards/tt.spice``
reads 8.154 GHz at 2 ps, 8.160 GHz at 1 ps and 8.118 GHz at 5 ps (40 ns runs,
from the zero crossings of ``out_i0``).

You use the model in a PLL bench by compiling it and loading one corner's
card. ``make model`` compiles it to ``build/model/mudqvco.osdi``, and
``make cards`` copies the fitted cards of the last model bench run to
``model/cards/``::

    .include model/cards/tt.spice
    xvco vdd 0 iref vtune i0p i0n i1p i1n q0p q0n q1p q1n mudqvco_tt

    .control
    pre_osdi build/model/mudqvco.osdi
    tran 2p 2u
    .endc

``model/cards/tt.spice`` wraps the instance in a subcircuit named
``mudqvco_tt`` with the macro's port order. A 40 ns run of the model takes
under a second, against about 75 s of CPU for 10 ns of the extracted
circuit. Note these limits:

- The model's limit is set to the loop amplitude of the transistor run, and
  its gain at start is the core's at rest only in small signal, so it gives
  no start-up time.
- The outputs swing 461 mVpp at tt against 597 mVpp for the transistors
  (model and function benches of the CI run of commit e02fd43).
- The model's I and Q are exactly symmetric, so it reads 0 deg of quadrature
  error where the extracted core reads 0.10 deg at tt (sequence bench, CI).
- It has no noise. Add the phase noise estimate as an excess phase if your
  loop needs it.
- Away from mid-tune its frequency stays within 0.9 % of the extracted tune
  bench at 0.1 V and vdd - 0.1 V (0.88 % at ff_cold, 0.1 V, ``make
  record-sequence``).

Model records
-------------

Two records too long for transistors run on the model (``make
record-sequence``, ``make record-mismatch``). The first sweeps Vtune over 101
points at every corner, each from an I kick and again from a start forced
into the reverse rotation. I leads Q at every point from either start, by
89.94 to 90.03 deg. The second detunes the Q tank and the Q-into-I link.

.. figure:: sequence.png

   Model frequency and lead over the tuning sweep at every corner (lines;
   dotted from the reverse start), with the extracted tune and sequence bench
   figures of the CI run (dots).

.. figure:: quadrature.png

   Model quadrature error at mid-tune against a mismatch of the Q tank's C or
   L, or of the link from Q into I, at every corner, with whole-circuit runs
   on the extracted core at tt (dots).

The quadrature error grows by 4.6 to 6.6 deg for every percent of tank C or L
mismatch, and by 0.06 to 0.11 deg per percent of link mismatch, so it is the
transformers' matching that your floor plan must protect: at ss_cold 6 deg
allows about 0.9 % of tank L mismatch. The model reads 5 to 9 % less than the
extracted circuit at 5 % of L. On the transistors the lead of the outputs'
fundamentals is 57.41, 89.95 and 119.7 deg at -5, 0 and +5 % of Q tank L,
against a quadrature error at the crossings of 32.71, 0.08 and 29.8 deg, so
the buffers add little of their own (merged netlist, tt). These figures are
the ``make record-mismatch`` records of commit e02fd43. The records and their
comparisons are in the design notes.

What changed and why
--------------------

The reference design couples its two oscillators through accumulation-mode
MOS varactors. The kit has no such device, so sg13_lv pMOS capacitors stand
in. A pMOS with source, drain and well joined has its flat band near +0.9 V
and a U-shaped C-V, which would flip the sign of Kvco inside the tuning range.
Every MOS capacitor here keeps its n-well on vdd, so only the depletion and
inversion branches are used and the C-V is monotonic.

With the capacitor gates on the tank, whose DC level is vdd - Vsg, the C-V step
sat at the top of the Vtune range. The eight tuning capacitors are therefore
coupled to the tank through cap_cmim, and their gates are biased from a
string. With one gate level the step still filled only a fifth of the range,
and Kvco peaked at 2.4 times its mean, so each capacitor is now three slices
on three levels whose steps fall at about 0.5, 0.8 and 1.05 V. The link pairs
keep their gates on the tank and their middles on vdd.

The reference relies on the polarity asymmetry of its varactors to set the
phase direction. Here the direction is set in small signal by the link
resistors, so that it holds from any start. ``make asymmetry`` measures the
share of each. It runs the rotation bench on the schematic core with each
link pair replaced by cap_cmim of the pair's capacitance at its bias (262 fF in
series, and 123 fF from each end to AC ground), and with the link resistors
shorted:

.. list-table::
   :header-rows: 1

   * - Link
     - Forward less reverse growth, tt, Vtune 0.1 / 0.6 / 1.1 V
     - Share removed
   * - as drawn
     - 4.19, 4.38, 3.46 /ns
     -
   * - each pair as one cap_cmim of its series capacitance
     - -1.01, -0.50, 2.74 /ns
     - 124, 111, 21 %
   * - each pair as cap_cmim of its series and shunt capacitance
     - 4.17, 4.38, 3.46 /ns
     - 0.5, 0.0, -0.1 %
   * - resistors shorted
     - 0.94, 0.28, -0.28 /ns
     - 78, 94, 108 %

With both its series and shunt capacitance kept, the pair's polarity
asymmetry sets none of the direction at tt and at most 3.2 % at ss_hot, and at
ff_cold the linear capacitors favour the wanted rotation by up to 45 % more.
The series cap_cmim alone also removes the pair's 2 x 123 fF of shunt from
each tank net, which changes the tank and the coupling ratio, and the reverse
rotation then wins at the two lower Vtune steps. The resistors set 78 to
110 % of the direction at tt and ss_hot. The record Link pair asymmetry
holds every variant at tt, ss_hot and ff_cold. The price of the lossy links
is a loaded Q of about 2.3 and the phase noise above.

What was not run
----------------

- The asymmetry record ran on the schematic core, because the extracted core
  is flat and its link pairs cannot be swapped.
- The model's link mismatch and C mismatch have no transistor comparison,
  since the links and tuning capacitors are inside the drawn core. Only the Q
  transformer's L was detuned in whole-circuit runs.
- The phase noise is an estimate from .noise at the operating point, since
  ngspice has no periodic noise analysis.
- Crossing corners (sf, fs, mid supply) ran outside CI with ``make
  crossings`` on the function, tune, rotation and sequence benches only.
- The oxide and junction stress rows run on the schematic core at ff_cold,
  since their bench reads nets inside the core that the extracted core
  renames.
- The 300-sample mismatch run and the settle run were not rerun on the
  three-level core, since the mismatch run needs about 12 hours of CPU. The
  mismatch histogram is that of an earlier design.
- ``make pushing`` at the corners other than tt was not rerun on the
  three-level core.
- The kit's density rules and an antenna check did not run on the core.

.. figure:: layout.png

   The drawn core, from ``make layout-plot``.
