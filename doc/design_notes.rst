Design notes
============

These notes keep each failure met while the design was built, with its cause
and the fix now in the design. Figures are from runs of the named bench
(``signoff sim signoff/mudqvco.toml BENCH --corner CORNER``). Notes up to Bias
and buffer are from the schematic first cut. The later notes say whether a
figure comes from the schematic or the extracted core.

Targets of revision 3
---------------------

Revision 3 keeps the ring, the links and the transformers, and changes the bias
blocks and the tuning capacitors so that the bias starts, stays quiet and tunes
evenly. It is built in two steps: first the self-starting, quiet bias with the
I/Q-symmetric core, then the three-level tuning. The targets below hold at tt on
the extracted core unless a row says otherwise. They are the project's own
aims, beside the specification's limits.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Quantity
     - Target
     - Signed-off macro
   * - Phase noise at 1 MHz, estimate
     - tank line (Leeson, with F, Ps and loaded Q referred to the same cut) at
       most -105 dBc/Hz; each bias line at most -112 dBc/Hz (gate bias levels,
       slice gate resistors, nbias with its direct and vgb paths added
       coherently, tail resistors, tune on chip, device flicker); total at
       most -101 dBc/Hz; every line printed
     - -91.5 dBc/Hz printed, about -90 dBc/Hz with the missing paths
   * - Kvco
     - largest Kvco magnitude of the nine tune levels over the mean slope of
       the Vtune range at most 1.6 at tt and 2 at the other locked corners
     - 2.4 at tt
   * - Tuning margin
     - at least 2.5 % beyond each band edge at every locked corner and
       crossing
     - 2.3 % (ss_hot, bottom), 2.7 % (ff_cold, top)
   * - Start-up
     - kick 3 at ss_hot within 17 ns after every change to the gate
       resistors
     - 13.7 ns
   * - Oxide
     - gate to well and gate to channel of every tuning capacitor at most
       1.65 V at ff_cold at both Vtune ends, as a row
     - 1.27 V, schematic first cut
   * - Power-up
     - nbias, nbuf, vbb and every gate level within 2 % of their final values
       within 30 us of vdd reaching its minimum, iref with vdd or 2 us later,
       at every locked corner, on the bias blocks alone
     - vbb at 0.4 V after 3.0 ms at ss, wcs, -20 C
   * - Supply pushing
     - measured at fixed Vtune at every locked corner, guarded at tt by a row
     - +0.53 GHz/V at tt
   * - Reverse rotation
     - decays at every locked corner and crossing, and under 20 mismatch
       samples at ff_cold, top step
     - -0.087 /ns at ff_cold, top step
   * - Power
     - at most 16.5 mW at tt, with the core's 7.1 mA not raised
     - 16.2 mW
   * - Area
     - filter capacitors of about 20 to 50 pF in all
     -
   * - Winding loops
     - drawn length from each winding port to its device within 1 % between
       I and Q, printed by the layout script
     - I 93 um, Q 120 um per loop
   * - CPU
     - the whole CI within 60 minutes on 8 cores, no run over 30 minutes
     - 47 to 54 min

Weak ring coupling
------------------

The first core used links of about 50 fF against 300 fF on each tank node. It
ran at 10.5 GHz with I and Q 157 deg apart instead of 90 deg, because each
Colpitts pair is an oscillator of its own and weak capacitive coupling pulls two
oscillators toward in-phase or antiphase locking. The links are now
back-to-back pairs of 0.7 pF each, comparable to the node capacitance, so the
ring resonance sets the phase.

Both rotations growing
----------------------

A small-signal model of the ring (four cells, each a gate node, a drain node and
a winding, the pMOS as a unilateral transconductance) showed both rotations
growing at every gm once the links are lossless, with the rotation sign only
moving the frequency. A series resistance in each link makes the coupling
partly dissipative, which damps one rotation and feeds the other. The link
resistor is an rppd of 206 ohm.

Loop gain spread at the crossings
---------------------------------

The first cut had 100 um pMOS devices, 14-unit tails cross-coupled through a
7.5 um cap_cmim straight onto the tail gate, 110 ohm links and 1 nH windings.
It met every row at the four sign-off corners, but at the crossings it did not
start with slow devices and fast passives (1.08 V, 85 C), and its reverse
rotation grew with fast devices and slow passives (1.32 V, -20 C). On a
candidate with a wider pMOS, a sweep of one corner parameter at a time showed
the capacitor corner moving the forward growth by -0.4 and +0.4 /ns, more than
the supply, the temperature or the device corner. The cross-coupling ratio was a cap_cmim against the tail's gate
capacitance, so the cap corner moved the gain that both rotations share.

The tails are now cross-coupled through a divider of two cap_cmim (43 fF over
167 fF), whose ratio the cap corner leaves alone. The pMOS, the only gain that
favours the I-leading rotation, is wider (122 um), and the whole tank was
rescaled to 1.22 nH windings so that the core still draws 5.3 mA at tt. The
rotation rows now hold at every corner and crossing, with at least 0.39 /ns of
forward growth and at most -1.0 /ns of reverse growth.

Tuning step at the top of Vtune
-------------------------------

With the capacitor gates on the tank (DC at vdd - Vsg, 0.6 V at tt), the C-V
step sat near Vtune = 1.0 V, so the lower half of the range did not tune. The
gates are now AC coupled through 0.78 pF cap_cmim and biased at vgb through
22 kohm rhigh. With vgb at 0.17 V the settled mid-tune frequency is 8.06 GHz at
tt, and the range covers 7.8 to 8.2 GHz at every corner and crossing.

Re-centring on the extracted core
---------------------------------

The netlist that sign-off simulates for the drawn core sets ``pre_layout=0`` on
every MOS, which drops the kit's allowance for layout capacitance, and adds the
drawn wiring and Magic's junction areas. Each step below was run at tt.

.. list-table::
   :header-rows: 1

   * - Step
     - Mid-tune
     - Tuning range
     - Run
   * - schematic, 1.22 nH, estimated wire loads
     - 8.06 GHz
     - 7.26 to 8.42 GHz
     - sign-off run of the first cut
   * - schematic at ``pre_layout=0``, 10 fF on each tank net
     - 8.82 GHz
     - not run
     - function bench
   * - schematic at ``pre_layout=0``, 20 fF on each tank net
     - 8.69 GHz
     - 7.76 to 9.13 GHz
     - function bench, staircase tune bench
   * - one drawn cell with its link
     - not run
     - not run
     - wiring only: d_ip 67 fF, g_ip 38 fF, g_qn 21 fF, m1 26 fF
   * - drawn core, 1.22 nH
     - 7.40 GHz
     - 6.83 to 7.66 GHz
     - sequence bench (kick 1, step 2), staircase tune bench
   * - drawn core, 1.0 nH, tails at 4/3 current
     - 8.09 GHz
     - 7.54 to 8.45 GHz
     - function and tune benches

The drawn wiring is 77 fF on each d net and 65 fF on each g net, within 0.6 %
and 0.05 % of each other (``make wiring``), and 23 fF on each tuning gate and
tail gate. The extracted core therefore carries about 45 % more capacitance at
the tank than the schematic at ``pre_layout=0``. The windings were cut from
1.22 nH to 1.0 nH. At the worst corners the band then runs from 7.62 GHz
(ss_hot) to 8.42 GHz (ff_cold), 2.3 % and 2.7 % beyond the band edges.

Tuning margin with the quiet bias
---------------------------------

With the quiet bias the tune bench on the extracted core read 7.622 GHz at
ss_hot, Vtune 0.98 V, and 8.422 GHz at ff_cold, Vtune 0.1 V, 2.28 % and 2.71 %
beyond the band edges, against the 2.5 % that revision 3 aims at
(``signoff sim signoff/mudqvco.toml tune -j 4 --corner
tt,ss_hot,ss_cold,ff_cold``). At ss_hot the curve was still falling at
0.25 GHz/V at the bottom of the window and fell by less each step, so it was
close to the MOS capacitors' largest capacitance, and the top at ff_cold had
only 17 MHz to spare. Moving the band or the gate level alone cannot give both
edges 2.5 %. The tuning MOS capacitors are now 2.2 um fingers instead of 2 um
(39.6 um, 10 % wider), which widens the range, and the windings are 0.988 nH
instead of 1.0 nH, which puts it back on the band. The same run then read
7.585 GHz at ss_hot and 8.426 GHz at ff_cold, 2.76 % beyond each edge, and
tt ran from 7.500 to 8.455 GHz. The function bench read 8.053 GHz at tt and
the start-up bench 14.76 ns for kick 3 at ss_hot, top step. The crossing
corners were not rerun.

The tune bench's largest gate error in that run was 9.7 MHz (ss_cold,
Vtune 0.76 V, where the slope is -1.9 GHz/V), against its 10 MHz limit: each
level's preset comes from the level before, and the start-up shift changes
fastest on the steep part of the curve. At ss_cold the shift ran 41.1, 39.7,
34.4 and 36.7 mV over the levels from 0.54 to 0.87 V, so the 0.76 V level
started 5 mV off. Once the replicas copied the wider capacitors, the same
level read a gate error of -10.4 MHz and the run failed (CI run of commit
032c6b3, stopped there). A level whose replica now ends more than 2 mV from
vgb's operating point runs a second time from its own shift, which brought a
test level's offset from 53 uV to 1 uV on a shortened copy of the deck. That
adds one or two 12.5 ns runs at each corner.

Loop gain on the extracted core
-------------------------------

With 1.0 nH windings and the first cut's bias, the extracted core did not
start at ss_hot. The forward rotation decayed at -0.14 /ns and -0.23 /ns at the
two Vtune ends, and kick 3 at the top step died out within 6 ns. The added
capacitance lowers the tank impedance at the same frequency, and the smaller
windings lower it further. The reference device of the tail mirror is now
1.5 um wide instead of 2 um, so each 2 um core tail unit runs 4/3 of the former
current, and the pMOS turnaround copy was narrowed with it so that the buffers
keep their current. The forward growth at ss_hot is now 0.78 /ns and
0.57 /ns, and kick 3 at the top step reaches 90 % in 13.7 ns. The price is
power. The core draws 7.1 mA while oscillating at tt, 3.5 mA for each
oscillator against the budget of about 2.5 mA, and the whole macro 16.2 mW
against the 14 mW that the budget adds up to (the limit is 28 mW). The reverse
rotation at ff_cold, top step, decays at only -0.09 /ns, against -1.0 /ns on
the schematic first cut, so the extra gain has used up most of the margin of
the sequence there.

Tuning gate bias after start-up
-------------------------------

When the core starts, the tank level rises by about 33 mV at tt, because the
pMOS runs at a larger swing. The AC-coupled tuning gates jump with it, and the
MOS capacitors' own rectification adds a few millivolts. The gates then share
their charge with vgb within about 3 ns and return to the divider's level with
a time constant near 160 ns. A probe of one gate on the schematic showed the
gates 35 mV above their operating point 5 ns after the kick. In the function
bench's window vgb sat 26 mV high and the frequency read 83 MHz above its
settled value (``make settle`` without a preset: 8.164 GHz in the window,
8.081 GHz at 400 ns).

Lower gate resistors shorten the time constant but load the tank. With about
2 kohm in place of 22 kohm the core no longer started at ss_hot within 40 ns,
so the resistors stay. The function and tune benches instead hold vgb at a
preset through the operating point of each transient, and release it at
t = 0. The function bench runs once to measure how far start-up moves vgb, and
runs again with vgb held that far below its operating point, so that the gates
start near the level they settle to. The tune bench takes the preset of each
Vtune level from the level before, and its first level, at 0.1 V, is the one
with the flattest slope. Both then read the offset of vgb from the divider's
own level and fail a run whose offset moves the frequency by more than 10 MHz.
The function bench judges the offset at the slope that its two runs show. With
the preset, ``make settle`` on the schematic first cut read 8.081 GHz in the
bench's window and 8.071 GHz at 400 ns. On the extracted core at tt it read
8.085 GHz in the window and 8.077 GHz at 400 ns, 7.8 MHz apart, while the
gate offset fell from 3.3 mV to 1.0 mV.

The gates trail vgb by a few millivolts while they share their charge, so the
check reads vgb late in each run. The sequence bench, which judges phase only,
no longer prints a frequency and prints its gate offset for information.

Oxide and junction stress
-------------------------

The AC-coupled gates swing around vgb while the tune node reaches
vdd - 0.1 V and the wells sit on vdd, so the tuning capacitors see the largest
voltage in the core. The oxide bench reads the inner nets of every cell and
link, so it runs on the schematic core in a configuration of its own
(``signoff/stress.toml``), whose one corner is the locked ff_cold. Its row
``oxide_stress`` holds gate to channel and gate to well of all eight tuning
capacitors, both link devices of every link and the core pMOS and tails to
1.65 V at both Vtune ends. The row ``link_junction`` holds the forward bias of
each link middle's p+ diffusion on its well to 0.4 V, where the junction
current at -20 C is still negligible.

``make oxide`` on the re-centred schematic core read a peak of 1.46 V at
Vtune = 0.1 V and 1.36 V at 1.22 V, set by gate to well of a drain-side tuning
capacitor whose gate swings from -0.14 V to 0.64 V around 0.22 V. The link
middles sit about 30 mV above vdd on average, because the pairs rectify, and
reach 0.27 V and 0.28 V above it at the peak of each cycle. The buffers and
the mirror are not checked.

Supply pushing
--------------

The pushing bench runs the function bench's circuit with Vtune held at the
corner's mid-tune level and the supply 30 mV below and above its corner value,
each supply with its own gate preset, inside one deck run. On the signed-off
macro at tt (extracted core) the frequency moved from 8.067 to 8.102 GHz
between 1.167 and 1.227 V at the macro's pins, +586 MHz/V, and the change in
the two runs' gate offsets explained at most 28 MHz/V of it at the gate bias
bound. The tuning gates' level is 0.144 vdd, which gives about half of the
pushing, and the tuning capacitors' wells on vdd give the rest.

With the quiet bias and before the tuning capacitors were widened the bench
read +595 MHz/V at tt. As built, ``make pushing`` (``signoff sim
signoff/mudqvco.toml pushing -j 4 --corner tt,ss_hot,ss_cold,ff_cold``) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pushing
     - Gate offsets explain at most
     - CPU
   * - tt
     - +650 MHz/V
     - 41 MHz/V
     - 370 s
   * - ss_hot
     - +315 MHz/V
     - 16 MHz/V
     - 346 s
   * - ss_cold
     - +269 MHz/V
     - 0 MHz/V
     - 381 s
   * - ff_cold
     - +651 MHz/V
     - 16 MHz/V
     - 389 s

The wider tuning capacitors carry more well area on vdd, which raised the tt
figure by 9 %. The bench now judges the gate offsets' share at the largest
slope against the gate level that its own runs show (2.0 to 2.2 GHz/V), where
it used the 4.5 GHz/V bound before. The row ``pushing`` holds tt to 780 MHz/V,
the 650 MHz/V that the design holds with 20 % margin.

A ground-referenced share of the gate level would lower the pushing, but it
moves with the rhigh corner. At tt the level is about 0.17 V, and a 20 % move
of it shifts the band by about 75 MHz, about 1 % of the band, while the
extracted core keeps 2.76 % beyond each band edge against the 2.5 % margin
that the design aims at. The level therefore stays a fraction of vdd,
and the pushing is guarded at tt by the row ``pushing``. ``make pushing`` runs
the bench at every locked corner.

Kick 3 sequence window
----------------------

The sequence bench read its lead over the last 2 ns of a 12 ns run. At ss_hot,
kick 3, top step, the extracted core's envelope there still grew from 116 to
224 mVpp (93 %), because the forward rotation first has to undo the forced
reverse one. The lead already read 89.60 deg, but it was read well before the
amplitude had settled. The bench now prints ``envelope_trend_pct`` and runs
kick 3 for 18 ns at the 1.08 V corners, where the trend falls to -0.5 % and the
lead reads 89.61 deg. At ff_cold kick 3 is within 0.4 % at 12 ns, so the 1.32 V
corners keep 12 ns.

Reverse rotation under mismatch
-------------------------------

At ff_cold, top step, the reverse rotation decays by only -0.087 /ns without
mismatch on the signed-off core. Under the 20 mismatch samples of the row
``rotation_reverse_decays_mismatch`` its growth ran from -0.289 to +0.137 /ns,
and it grew in 5 of the 20 samples (``signoff sim signoff/mudqvco.toml
rotation --corner ff_cold --at rotation=-1 --at vtune_step=4``, extracted
core). In those samples the small-signal proof no longer holds, and the
sequence rests on the forward rotation out-growing the reverse one, which
grows at about 2 /ns there. The row ``sequence_mismatch`` therefore runs the
kick-3 sequence bench under the same 20 samples at the same corner and step.
Every sample settled with I leading Q, by 87.53 to 90.88 deg, with an envelope
trend within -0.16 % over the window.

As built (quiet bias, wider tuning capacitors, 0.988 nH windings) the CI runs of
commits aab83d3 and 3ecccc5 read -0.072 /ns without mismatch, -0.259 to +0.136 /ns under the
20 samples, growing again in 5, and the kick-3 sequence under the same samples
read I leading Q by 88.83 to 91.67 deg in every sample. The per-sample records
of the last CI run are in ``doc/records/sequence_mismatch.csv``
(``make record-samples``). The reverse-decay margin of -0.3 /ns is not held at
ff_cold (row ``rotation_reverse_margin``), since the loop gain that start-up at
ss_hot needs leaves the reverse rotation barely damped at the fast corner, and
both rows stay listed until the links or the gain are changed.

Tune node settling
------------------

The first tune bench was a staircase of Vtune steps in one transient. The tune
node carries 1 to 2.5 pF of channel charge behind the 1 kohm bench feed, so it
lagged the staircase, and the tuning gates lagged further (see Tuning gate bias
after start-up). The on-chip tune resistor was cut from 1 kohm to 200 ohm, and
the bench is now nine fixed-Vtune transients in one run, each from its own
operating point and 12.5 ns long, which lets the slowest start (ss_hot, top
Vtune step) settle to within 1 MHz.

Quadrature error under mismatch
-------------------------------

The first 20-sample run gave up to 9.5 deg. Both buffer pairs showed nearly the
same error, so the core dominated. In the first cut the link resistors were the
largest source, and widening them to 6 um helped. In the rescaled core,
switching mismatch off device group by device group showed the pMOS alone
bringing the sigma of the lead from 2.3 to 0.7 deg. The kit draws the length
error of a MOS device once for each instance, 2 nm whatever its area, which is
1.5 % of a 0.13 um length for a 122 um device. Each core pMOS is now eight
slices and each tail thirteen unit devices, as their fingers would average in
a layout. In 300 samples on the schematic first cut (``make mismatch``) the sigma of the lead is now 1.11
and 1.07 deg for the two buffer pairs, and the worst error is 4.21 deg. The
20 samples of CI reach 2.3 deg on the schematic first cut and 2.96 deg on the
extracted core, where the drawn wiring also adds a systematic 0.52 deg at tt.
In 300 samples on the extracted core at tt (``make mismatch``) the quadrature
error has a mean of 1.08 deg, a sigma of 0.58 deg and a worst value of
2.96 deg, with none over 6 deg. The lead of the two buffer pairs has a sigma
of 0.82 deg, and the worst amplitude mismatch is 0.18 dB.

Kick 3 at ff_cold
-----------------

A 2 mA quadrature burst at 8 GHz did not hold the reverse rotation at ff_cold,
where the core runs near 8.4 GHz at the low Vtune steps and its own forward
rotation grew through the burst. The burst is now 6 mA for 2.5 ns, and the
post script checks the forced state with the forward and reverse components of
I + jQ instead of a lead angle, which is undefined while the two rotations mix.

Fault A stops the core
----------------------

With the dot of one I winding reversed, the core does not oscillate at all,
instead of locking in phase. The function bench's lead angle is then undefined,
and a post script that raises would void the run, which counts as a crash and
not a catch. The function bench now prints swing, power and the operating
point in every case and leaves frequency and phase out when nothing
oscillates, and the fault is aimed at the swing row.

Bias and buffer
---------------

The buffer tail diode first sat at its own Vgs while the tails sat 0.2 to 0.45 V
lower, so the tail current moved by -25 to +5 %. A cascode driven from vbb now
holds the diode at the tails' drain voltage. The pMOS turnaround copy followed
vdd by -11 to +6 % until a vbb-biased cascode held its drain. vbb is set as the
pair's Vgs plus 0.24 V on an rppd, which tracks the threshold rather than vdd
and keeps 0.2 V across the tails at ss_cold. The nbuf node carries about 3 pF
and settles in about 10 ns, so the 8 ns function bench reads the buffer swing
about 3 % high.

Bias power-up
-------------

The pMOS turnaround of the tail mirror is a loop. The gate of
``xcopy_cascode`` is vbb, which ``xpmos_common`` sets from ``pmos_gate``, and
``xcopy`` sets ``pmos_gate`` through ``xcopy_cascode``. The loop has a state
with almost no current, and every bench that starts from an operating point
lands in the good state, so none showed it. The power-up bench simulates the
bias blocks alone from zero (``uic``), with the supply ramped in 1 us, the four
buffers, and kit instances for the core's gate loads. On the signed-off blocks
vbb stayed near 0.06 V for 3.0 ms at ss_cold, and vbb and nbuf took 14 to
18 us at the other corners (``signoff sim signoff/mudqvco.toml powerup
--corner tt,ss_hot,ss_cold,ff_cold --at iref_delay_us=0,2``, with the stop
lengthened to 8 ms for that run):

.. list-table::
   :header-rows: 1

   * - Corner
     - iref with vdd
     - iref 2 us later
   * - tt
     - 17.8 us
     - 17.8 us
   * - ss_hot
     - 14.4 us
     - 14.4 us
   * - ss_cold
     - 3020 us
     - 3022 us
   * - ff_cold
     - 17.5 us
     - 16.7 us

The tank side of every coupling capacitor in the bench sits on vss. A tank
level that rises with the supply couples enough charge onto vbb to start the
loop by accident, and with it the signed-off blocks passed at every corner, so
that bench could not show the fault.

A start-up branch now pulls ``pmos_gate`` down while vbb is low. Its sense
device turns off once vbb is up, and its weak pull-up then draws 0.30 to
0.98 uA. With the filters below, the bias settles within 6.6 to 18.4 us of vdd
reaching 1.08 V at every locked corner, with iref arriving with vdd or 2 us
later, and the slowest node is vgb.

That bench still tied the tank side of every tuning coupling capacitor, tail
drain and link gate to vss, and its copies of the tuning capacitors were 36 um
wide against the core's 39.6 um (``benches/cv.sp`` too). Before the core
starts, each winding shorts a cell's gate to its drain, so the tank nodes sit
at vdd - Vsg and rise with the supply. The bench now carries kit copies of the
four cells and four links with gate and drain joined on one tank node each and
no windings, so nothing in it can oscillate. ``tests/test_replica.py`` holds
every bench copy of a core device (power-up, C-V and the gate replica) to
``design/qvco_core.spice``. The buffer inputs stay on vss, because the tank's
rise couples enough charge onto vbb to start the turnaround by accident, and
the bench must not give the start-up branch that help.

With the tank at its DC level, vgb is pulled up as the supply ramps (+134 mV
at 1.33 us at ss_cold, +235 mV at ff_cold) and undershoots by 31.8 mV at
9.15 us at ss_cold before it settles through the string. Settling to 2 % now
takes 8.3 to 21.3 us with iref arriving with vdd and 10.7 to 23.6 us with iref
2 us later (ss_cold the slowest), against 6.6 to 18.4 us before, at 7 to 12 s
of CPU a run (``make powerup``). The datasheet now asks for 25 us instead of
20 us. The model of the tank's DC level leaves out the 22 to 55 mV by which
class-C operation lifts it once the core runs, which does not matter here
because the core is not running yet.

Bias noise filters
------------------

nbias reached the tails from the reference through a 0.65 kohm tie, so the
reference device's flicker reached the tails unfiltered, and vgb came from a
7.7 uA divider with 0.94 pF. nbias now passes through 160 kohm of rhigh with
10 pF of cap_cmim to vss, and vgb comes from a 0.8 uA rhigh string of about
170 kohm Thevenin with 10 pF to vss. Both poles are near 100 kHz, and vgb stays
at 0.144 vdd. Both capacitors are on vss, since one on vdd would put supply
noise on the bias above the pole. Each 10 pF is two 5 pF devices of 57.7 um square,
since the kit's DRC allows at most 5625 um2 in one MIM device. The kit's
cap_cmim model has no voltage term, so at nbias' DC level (0.71 to 0.83 V in
the power-up runs) and vgb's (0.16 to 0.19 V) each filter holds its area
value at every corner: 9 pF with the bcs passives of ss_hot and 11 pF with
the wcs passives of ff_cold, read from the kit's corner file. With rhigh's
sheet at its corners (1020 and 1700 ohm per square against about 1360 at tt)
the poles stay between about 65 and 150 kHz. The string and the start-up
branch draw 1.4 uA against the divider's 7.7 uA, and power at tt fell from 16.16 to 16.08 mW.

The tail gate resistors stay at 22 kohm. Their own line in the phase-noise
estimate is about -115 dBc/Hz, under the -112 dBc/Hz budget, and the tail gate
is a capacitive divider whose loss at 8 GHz they barely load.

Gate bias with a stiff vgb
--------------------------

With 10 pF on vgb, the tuning gates no longer share their start-up charge with
vgb in a few nanoseconds. Each gate settles towards vgb through its own
22 kohm with about 20 ns, while vgb hardly moves. A probe of the schematic core
at tt showed vgb 8 mV above its operating point in the function bench's first
run and the drain-side gates 35 mV above it, and in the preset run vgb read
its string level while a gate sat 24 mV high. The function bench on the
extracted core read 8.122 GHz against 8.085 GHz with the old bias, and its
offset check saw nothing, since it reads vgb.

The benches now carry a replica of one tuning capacitor of each side
(``benches/gate_replica.spice``): the kit's cap_cmim, rhigh and MOS capacitor,
driven through ideal buffers from g_ip, d_ip, vgb, tune and vdd, so that they
load nothing. On the schematic core at tt the drain-side replica read the same
window mean as the drain-side gate of cell ip, 200.0 mV, and the gate-side gate
read 197.1 mV. Every frequency bench and the model and pnoise benches take
their preset and gate offset from the mean of the two replicas instead of vgb,
and the model fit holds vgb at the gates' mean level.

With 10 pF on vgb the preset no longer recovers within a run. ``make settle``
on the schematic core at tt (``signoff sim signoff/mudqvco.toml settle
--corner tt --schematic``, 1218 s of CPU) held vgb 34 mV below its string
level at the start, and vgb then rose with a time constant of microseconds. The
replicas crossed the string level in the bench's window (6 to 10 ns, offset
+0.3 mV, 8.879 GHz) and then followed vgb down, so at 400 ns they sat 13.3 mV
low and the frequency read 8.846 GHz. The 33 MHz between the two windows is
the 13.3 mV at the 2.42 GHz/V that the run itself shows, so the 400 ns
reading is not a settled one, and the window's reading, with the replicas at
the string level, is the one that holds once vgb has recovered. Each
frequency bench therefore judges the replicas' offset inside its own window.

Phase noise
-----------

The pnoise bench (``scripts/pnoise.py``) estimates the phase noise at 1 MHz
from a loop-cut small-signal run, .noise runs of the bias nodes and transients
that measure how hard each node pushes the frequency. It cuts the loop at the
core's four d ports in its own copy of the top level and refers F, Ps and the
loaded Q to that same cut, so the Leeson line counts the windings' and the
buffers' loss once. Each FM line is a node's noise density at 1 MHz times its
push, and the nbias line adds its direct path to the tails and its share on
vgb coherently. The gate and tail resistors sit inside the drawn core, so
their lines take each resistor's noise on its own gate, and its push, from a
schematic run at the same corner; the bench says so beside those two lines.
Its transients hold the gate bias at the replicas' preset.

The table gives each line at tt. The first two columns are the signed-off
design, with the former estimate and with the whole one. The third is the
quiet bias (filters on nbias and vgb, start-up branch) before the tuning
capacitors were widened, and the fourth that design with 10 % wider tuning
capacitors and 0.988 nH windings, on Magic's netlist. The last is the design as
it stands, 1.004 nH windings on the merged netlist, with the gate resistor
line taken as described below. Every column is ``signoff sim
signoff/mudqvco.toml pnoise --corner tt`` on the extracted core, and the last
one took 418 s of CPU in 16 ngspice jobs, three at a time. The budget is
revision 3's.

.. list-table::
   :header-rows: 1

   * - Line, dBc/Hz at 1 MHz
     - signed off, former estimate
     - signed off, whole estimate
     - quiet bias
     - wider capacitors
     - as built
     - budget
   * - ``pn_leeson_dbc``, tank
     - -96.1
     - -106.3
     - -106.3
     - -106.3
     - -106.6
     - -105
   * - ``pn_levels_dbc``, gate level string
     - -95.7 (divider)
     - -95.2
     - -108.3
     - -107.8
     - -107.9
     - -112
   * - ``pn_gate_r_dbc``, gate resistors
     - not estimated
     - -98.1
     - -97.7
     - -97.4
     - -104.3
     - -112
   * - ``pn_nbias_dbc``, nbias direct and on vgb
     - not estimated
     - -95.3
     - -114.1
     - -113.9
     - -112.5
     - -112
   * - ``pn_tail_r_dbc``, tail resistors (schematic)
     - not estimated
     - -115.0
     - -115.0
     - -115.8
     - -115.3
     - -112
   * - ``pn_tune_dbc``, tune on chip
     - not estimated
     - -110.4
     - -110.2
     - -109.5
     - -109.6
     - -112
   * - ``pn_flicker_dbc``, device flicker
     - not estimated
     - -111.3
     - -114.7
     - -114.2
     - -114.2
     - -112
   * - ``pn_rest_dbc``, the core's own thermal share on vgb
     - not estimated
     - -102.7
     - -106.3
     - -105.8
     - -110.2
     -
   * - ``pn_1mhz_dbc``, total
     - -91.5
     - -90.7
     - -96.0
     - -95.7
     - -99.66
     - -101

The bench's 1 kohm vtune feed adds -102.9 dBc/Hz as built and is printed
apart (``pn_vtune_feed_dbc``). The filters took the gate level and nbias lines
down by 13 and 19 dB, and the total rests on the eight 22 kohm gate resistors
of the tuning capacitors, the tank and the gate level string.

Gate resistor noise returning through vgb
-----------------------------------------

Up to the wider capacitors, ``pn_gate_r_dbc`` put each gate resistor's noise on
its own gate with a one-gate push from the schematic core, and
``pn_rest_dbc`` counted the same noise again at vgb, in power. The noise
current of one resistor returns through vgb, whose 10 pF is only about 1.5
times the other seven gates, so those gates move the other way. Injected as
1 A at 1 MHz into cell ip's gate-side gate, the merged core at tt moves that
gate by 19.96 - 2.41j kohm, the other three gate-side gates by -3.27 kohm,
the four drain-side gates by -4.36 kohm and vgb by -1.11 kohm.

The line now takes each resistor's noise current (0.881 pA/rtHz, 4kT/R of the
21.4 kohm that the run reads) to all eight gates, weights each gate by its own
push and adds the paths with sign. The pushes are measured on the extracted
core itself, with the same replica preset (37.8 mV) as the other runs: 0.206
GHz/V for a gate-side gate and 0.320 GHz/V for a drain-side one, against
0.249 and 0.478 GHz/V on the schematic core. Their sum over the eight gates,
2.103 GHz/V, must agree with vgb's own push (2.085 GHz/V) within 10 %, since at
DC vgb reaches the tank only through those gates, and the bench fails
otherwise. The eight resistors leave ``pn_rest_dbc``. The bench prints the
former lines beside the new ones (``pn_gate_r_old_dbc``, ``pn_rest_old_dbc``,
``pn_1mhz_old_dbc``):

.. list-table::
   :header-rows: 1

   * - Line, dBc/Hz at 1 MHz, tt
     - former
     - as built
   * - ``pn_gate_r_dbc``
     - -97.39
     - -104.3
   * - ``pn_rest_dbc``
     - -105.8
     - -110.2
   * - ``pn_1mhz_dbc``
     - -95.69
     - -99.66

About half of the 6.9 dB fall of the gate line is the signs (with the
schematic pushes the signed sum gives -100.9 dBc/Hz), and the other half is
the smaller pushes of the extracted core. The tail resistors' line still takes
each resistor on its own gate with a schematic push, while ``pn_rest_dbc``
holds their share at nbias and vgb too. That line is -115.3 dBc/Hz, so the
double count moves the total by less than 0.1 dB, and it stays listed in
``signoff/pending``.

The total meets the -97 dBc/Hz aim of the quiet bias and misses the
-100 dBc/Hz stretch row by 0.34 dB, which stays listed. The gate resistor is
chosen again with the slices of the three-level tuning, from the ss_hot
start-up margin first.

Crossing runs
-------------

Before the drawn core, ``make crossings`` ran the function, tune, rotation and
kick-3 sequence benches on the schematic first cut (1.22 nH windings) at five
crossings. Every run oscillated with I leading Q, and kick 3 was undone at
every Vtune step.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mid-tune swing
     - Tuning range
     - Rotation growth, forward and reverse
   * - ss, 1.32 V, 85 C, wcs passives
     - 600 mVpp
     - 7.28 to 8.45 GHz
     - at least 1.18 /ns, at most -1.55 /ns
   * - ss, 1.32 V, -20 C, wcs passives
     - 683 mVpp
     - 7.27 to 8.46 GHz
     - at least 1.97 /ns, at most -1.13 /ns
   * - ff, 1.08 V, 85 C, bcs passives
     - 397 mVpp
     - 7.25 to 8.41 GHz
     - at least 0.67 /ns, at most -2.37 /ns
   * - ss, 1.08 V, 85 C, bcs passives
     - 358 mVpp
     - 7.39 to 8.55 GHz
     - at least 0.39 /ns, at most -2.59 /ns
   * - ff, 1.32 V, -20 C, wcs passives
     - 662 mVpp
     - 7.14 to 8.35 GHz
     - at least 2.12 /ns, at most -1.01 /ns

The last two are now locked corners (ss_hot and ff_cold). ``make crossings``
now simulates the extracted core at seven crossings: ss at 1.32 V hot and
cold, ff at 1.08 V hot, the sf skew at 1.08 V and 85 C with bcs passives, the
fs skew at 1.32 V and -20 C with wcs passives, and tt at 1.2 V hot and cold.
Every crossing oscillated with I leading Q and covered the band. The table
gives the function bench's mid-tune frequency and swing, the tune bench's
range and the rotation growth at both Vtune ends, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mid-tune
     - Swing
     - Tuning range
     - Rotation growth, forward and reverse
   * - ss, 1.32 V, 85 C, wcs passives
     - 8.04 GHz
     - 635 mVpp
     - 7.54 to 8.44 GHz
     - at least 1.38 /ns, at most -0.67 /ns
   * - ss, 1.32 V, -20 C, wcs passives
     - 8.15 GHz
     - 701 mVpp
     - 7.54 to 8.46 GHz
     - at least 2.15 /ns, at most -0.20 /ns
   * - ff, 1.08 V, 85 C, bcs passives
     - 7.97 GHz
     - 469 mVpp
     - 7.55 to 8.44 GHz
     - at least 0.94 /ns, at most -1.48 /ns
   * - sf, 1.08 V, 85 C, bcs passives
     - 8.05 GHz
     - 453 mVpp
     - 7.57 to 8.45 GHz
     - at least 0.81 /ns, at most -1.56 /ns
   * - fs, 1.32 V, -20 C, wcs passives
     - 8.09 GHz
     - 702 mVpp
     - 7.52 to 8.45 GHz
     - at least 2.20 /ns, at most -0.18 /ns
   * - tt, 1.2 V, 85 C
     - 8.01 GHz
     - 557 mVpp
     - 7.54 to 8.44 GHz
     - at least 1.15 /ns, at most -1.07 /ns
   * - tt, 1.2 V, -20 C
     - 8.13 GHz
     - 625 mVpp
     - 7.54 to 8.46 GHz
     - at least 1.88 /ns, at most -0.66 /ns

The cold crossings at high supply have the weakest reverse decay, as ff_cold
has among the locked corners. The kick-3 sequence bench at every crossing and
all five Vtune steps read I leading Q by 89.41 to 89.64 deg, with a
quadrature error of at most 0.59 deg.

With the three-level tuning (0.922 nH windings, 44 kohm slice resistors),
``make crossings`` gave the figures below, 23 min on 8 cores and 137 min of
CPU. The narrowest band edges are 7.46 GHz (sf, 4.3 % below the band) and
8.45 GHz (ff at 1.08 V, 3.0 % above it), every Kvco ratio is within 1.6, and
the reverse rotation decays at every crossing, most weakly at the fs skew
(-0.17 /ns at the top step). The kick-3 sequence read I leading Q by 89.84 to
89.97 deg at every crossing and Vtune step, with a quadrature error of at most
0.16 deg. No crossing is worse than a locked corner in a way that would call
for a fifth corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mid-tune
     - Swing
     - Tuning range
     - Kvco peak ratio
     - Forward growth, least
     - Reverse growth, most
   * - ss, 1.32 V, 85 C, wcs passives
     - 8.12 GHz
     - 636 mVpp
     - 7.42 to 8.47 GHz
     - 1.50
     - 1.17 /ns
     - -0.64 /ns
   * - ss, 1.32 V, -20 C, wcs passives
     - 8.19 GHz
     - 691 mVpp
     - 7.45 to 8.49 GHz
     - 1.54
     - 1.89 /ns
     - -0.20 /ns
   * - ff, 1.08 V, 85 C, bcs passives
     - 8.07 GHz
     - 481 mVpp
     - 7.43 to 8.45 GHz
     - 1.41
     - 0.79 /ns
     - -1.35 /ns
   * - sf, 1.08 V, 85 C, bcs passives
     - 8.13 GHz
     - 468 mVpp
     - 7.46 to 8.47 GHz
     - 1.45
     - 0.69 /ns
     - -1.42 /ns
   * - fs, 1.32 V, -20 C, wcs passives
     - 8.15 GHz
     - 694 mVpp
     - 7.42 to 8.47 GHz
     - 1.51
     - 1.92 /ns
     - -0.17 /ns
   * - tt, 1.2 V, 85 C
     - 8.10 GHz
     - 562 mVpp
     - 7.42 to 8.46 GHz
     - 1.44
     - 0.98 /ns
     - -0.98 /ns
   * - tt, 1.2 V, -20 C
     - 8.18 GHz
     - 619 mVpp
     - 7.46 to 8.48 GHz
     - 1.52
     - 1.65 /ns
     - -0.60 /ns

Model fit at the operating point
--------------------------------

The first model fit read the core's admittance at the winding loops with the
tank nets at their operating point. At tt it put the forward rotation's
susceptance zero at 8.29 GHz, against 8.085 GHz in the transistor run on the
extracted core, 2.5 % high. Two causes were found with block runs at tt:

- Class-C operation lifts the tank nets' mean level from 0.590 V at the
  operating point to 0.632 V, which lowers the pMOS current and moves the
  device capacitance. Holding every tank net at 0.632 V through 1 mH in the
  fit moves the zero to 8.137 GHz.
- The tuning capacitors' step is sharp in small signal (112.5 to 141 fF at the
  loop, most of it between 0.5 and 0.75 V of Vtune), and the tank swings them
  by 0.2 to 0.3 V. Averaging the step over the swing (a describing function)
  takes the prediction to 8.092 GHz.

The model bench therefore runs the whole circuit first, reads each tank net's
mean level, vgb and the loop amplitude over the function bench's window, and
fits the core at that bias. The model evaluates the tuning step at the
capacitors' instantaneous voltage, each side swinging by the share of the loop
swing that the fit reads on the gate and drain nets times the 0.78 pF to
MOS divider (0.85), so the averaging happens in its own transient. The cubic
limit is set so that the model's amplitude equals the loop amplitude of the
transistor run, because the class-C core limits through its bias shift, which
no small-signal run shows. This is the one figure besides the bias levels that
the fit takes from the transistor run. A 30 % error in it would move the
model's mid-tune frequency by 0.3 to 1.5 % (ff_cold and ss_cold), from the
describing function of the fitted cards.

With the fix the model agrees within 0.73 % at every corner
(``signoff sim signoff/mudqvco.toml model``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank level
     - Loop amplitude
     - Model
     - Transistors
     - Error
   * - tt
     - 0.632 V
     - 1.078 V
     - 8.084 GHz
     - 8.085 GHz
     - 0.01 %
   * - ss_hot
     - 0.457 V
     - 0.730 V
     - 8.242 GHz
     - 8.266 GHz
     - 0.28 %
   * - ss_cold
     - 0.450 V
     - 1.140 V
     - 8.220 GHz
     - 8.280 GHz
     - 0.73 %
   * - ff_cold
     - 0.793 V
     - 1.238 V
     - 7.933 GHz
     - 7.897 GHz
     - 0.46 %

Fault B gives the I transformer 1.2 nH. The fit reads the transformer's
default, so the row fails at every corner. In the CI run of commit 3d911cf
the transistor runs read 7.995, 8.192 and 8.203 GHz at tt, ss_hot and ss_cold,
with I leading Q by only 13 to 32 deg, and the model 8.221, 8.387 and
8.477 GHz (errors 2.8, 2.4 and 3.3 %). At ff_cold the I and Q oscillators no
longer lock (I at 7.22 GHz, Q at 7.80 GHz), so I's zero crossings were
irregular and the bench stopped without a figure, which signoff does not
count as a caught fault. That was the CI run of commit 0c230b9. The bench now takes the frequency from
I's mean crossing rate when I and Q do not lock, and prints no lead, and in
the CI run of commit 3d911cf it reads 7.224 GHz against the model's
7.983 GHz at ff_cold, an error of 10.5 %.

Model records
-------------

``make record-sequence`` runs the fitted model (the cards of the CI run of
commit 0c230b9) at 101 Vtune levels from 0.1 V
to vdd - 0.1 V at each corner, once from a kick into the I tank and once from
a Q kick a quarter period ahead of the I kick, which starts the reverse
rotation (it reads -101 deg over the first nanosecond at tt). I leads Q at
every point from either start, by 89.94 to 90.03 deg. Against the extracted
transistors of the CI run at the sequence bench's steps 0, 2 and 4
(``doc/records/sequence_comparison.csv``), the model's lead is 0.38 to
0.56 deg larger, which is the extracted core's own quadrature error, and its
frequency is within 1.4 % of the tune bench (ff_cold, 0.1 V, 8.539 against
8.424 GHz) and within 0.7 % at mid-tune.

``make record-mismatch`` detunes the model's Q tank C or L, or its link from
Q into I, by -5 to +5 % at mid-tune at each corner
(``doc/records/mismatch_model.csv``). The quadrature error grows by 4.6 to
6.5 deg per percent of tank C and 4.8 to 6.6 deg per percent of tank L, the
least at ss_hot and the most at ss_cold, and by 0.06 to 0.11 deg per percent of
link (``doc/records/mismatch_slopes.csv``). The same target runs the function
bench on the extracted core at tt with the Q windings at 0.876, 0.922 and
0.968 nH (``doc/records/mismatch_transistors.csv``). The records are those of
commit e02fd43:

.. list-table::
   :header-rows: 1

   * - Q winding L
     - Model, error
     - Transistors, error
     - Model, f
     - Transistors, f
   * - -5 %
     - 29.9 deg
     - 32.7 deg
     - 8.254 GHz
     - 8.267 GHz
   * - 0
     - 0.0 deg
     - 0.08 deg
     - 8.154 GHz
     - 8.150 GHz
   * - +5 %
     - 28.2 deg
     - 29.8 deg
     - 8.054 GHz
     - 8.058 GHz

The model reads 5 to 9 % less quadrature error than the transistors at 5 % of
L, and the frequencies agree within 0.2 %. Only the windings' L can be
detuned in the whole circuit, because the links and the tuning capacitors are
inside the drawn core.

The model keeps the small-signal link. On the circuit of commit 799d857
(1.0 nH windings), where the model read about 27 % less than the transistors,
scaling its link by 0.7 closed most of that gap but moved the detuned
frequencies further from the transistors', and no block run gives such a
factor.

I and Q winding loops
---------------------

Both rows of the drawn core were translated alike, with the I winding ports on
the bottom edge and the Q ports on the top, so each Q winding loop ran farther
from its ports to its devices than each I loop. The layout script measures each
loop on the drawn shapes as the centre line of the TopMetal2 bus from the g port
to the gate tower plus from the drain tower to the d port. It read 53.4 um for
the I loops and 67.0 um for the Q loops, 13.6 um or about 7 pH a loop, about
0.2 % of the 3.2 nH loop. Capacitance-only extraction cannot show this. The Q
row is now drawn as the I row mirrored about the core's mid-line, and every loop
reads 53.4 um. ``tests/test_layout.py`` runs the script and fails if the I and
Q loops differ by more than 1 %. The extracted d nets now read 77.3 to 77.6 fF
(0.4 % apart) and the g nets 64.7 fF (0.04 %), and the quadrature error of the
sequence bench at tt, kick 1, mid-tune fell from 0.52 to 0.13 deg on the
extracted core, which comes from the better-matched capacitance only.

Fill block on the drawn core
----------------------------

Drawing the kit's per-layer no-fill layers (datatype 23 on Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2) over the core passed DRC, but Magic
reads them as obstruction types. Activ.nofill painted over the poly and the
resistor bodies, so LVS lost every resistor and many gates, and with all nine
layers each tank net extracted only 9 to 12 fF. Metal fill is now blocked by
NoMetFiller (160/0) over the core's bounding box, which the kit's metal and
TopMetal fillers exclude and Magic ignores, so extraction and LVS are
unchanged. Active and GatPoly fill are not blocked, and by the kit's exclusion
rules about 20,400 of the core's 26,432 um2 could still take them. That item is
listed in ``signoff/pending``.

Junctions counted twice on the extracted core
---------------------------------------------

Magic writes one device per finger, and where two fingers share a diffusion it
gives the area to one of them and writes as=0 and ad=0 on the other. The kit's
model wrapper tests ``as`` alone and gives a finger with as=0 its own default
areas, so the netlist that sign-off simulated counted those junctions twice.
Every frequency read about 0.8 % low, and the margins of 2.76 % quoted above
were about 1.95 % at the bottom of the band at ss_hot. Its 728 MOS fingers, against
100 MOS instances in the schematic, also
made the tune run at ff_cold take up to 1667 s of CPU.

``scripts/merge_fingers.py`` now reads Magic's netlist (``make merged``, from
``layout/extract.toml``, in which the core has no extracted netlist) and
writes each schematic instance as one device of m copies of its finger. It
groups fingers by gate, bulk, the unordered drain and source pair, model,
finger width and length, swaps as with ad and ps with pd on a finger drawn
the other way round, sums the areas of each instance and shares them among its
copies with none below 1e-18. It stops on a finger that no instance takes and
on a count other than the schematic's instances times their ng. The kit
divides a device's outer fringe capacitance by its ng, so the merged devices
are written with m, which keeps the per-finger fringe, and not with ng. The
wiring that sign-off reports for the merged netlist is Magic's, 1198.4 fF
(``signoff run signoff/qvco_core.toml --only pex`` and the same on
``layout/extract.toml``).

``make views`` runs the function and tune benches on four netlists of the same
layout: A, Magic's as signoff writes it; B, A with every as=0 and ad=0
written as 1e-18; C, the merged netlist; D, one device per instance written
with the schematic's ng. It writes ``doc/records/views.csv`` (runs started
08:47 UTC on commit 5d07c75's design, three at a time). The CPU is the tune
run's, as ngspice reported it.

.. list-table::
   :header-rows: 1

   * - View, corner
     - Mid-tune
     - Band
     - Swing
     - Core current
     - Tune CPU
   * - A, tt
     - 7.988 GHz
     - 7.442 to 8.390 GHz
     - 594.0 mVpp
     - 7.047 mA
     - 1739 s
   * - B, tt
     - 8.048 GHz
     - 7.496 to 8.461 GHz
     - 599.1 mVpp
     - 7.077 mA
     - 1670 s
   * - C, tt
     - 8.051 GHz
     - 7.498 to 8.463 GHz
     - 599.2 mVpp
     - 7.083 mA
     - 285 s
   * - D, tt
     - 8.325 GHz
     - 7.715 to 8.795 GHz
     - 608.4 mVpp
     - 7.102 mA
     - 298 s
   * - A, ss_hot
     - 8.180 GHz
     - 7.526 to 8.414 GHz
     - 427.4 mVpp
     - 6.412 mA
     - 1517 s
   * - B, ss_hot
     - 8.230 GHz
     - 7.586 to 8.489 GHz
     - 468.1 mVpp
     - 6.434 mA
     - 1695 s
   * - C, ss_hot
     - 8.232 GHz
     - 7.588 to 8.492 GHz
     - 469.1 mVpp
     - 6.434 mA
     - 302 s
   * - D, ss_hot
     - 8.520 GHz
     - 7.812 to 8.826 GHz
     - 498.0 mVpp
     - 6.429 mA
     - 272 s
   * - A, ff_cold
     - 7.788 GHz
     - 7.366 to 8.361 GHz
     - 673.0 mVpp
     - 7.617 mA
     - 1814 s
   * - B, ff_cold
     - 7.842 GHz
     - 7.417 to 8.428 GHz
     - 673.5 mVpp
     - 7.650 mA
     - 1653 s
   * - C, ff_cold
     - 7.846 GHz
     - 7.418 to 8.431 GHz
     - 673.0 mVpp
     - 7.702 mA
     - 309 s
   * - D, ff_cold
     - 8.101 GHz
     - 7.628 to 8.760 GHz
     - 676.0 mVpp
     - 7.739 mA
     - 332 s

C agrees with B within 0.06 % in frequency, 0.2 % in swing, 0.01 deg in lead
and 0.7 % in core current (ff_cold, the closest to its 1 % budget). The lead
is 89.86 to 89.89 deg in every view. A reads 0.6 to 0.8 % low, the junctions
counted twice. D reads 2.8 to 3.9 % high, because the kit divides the outer
fringe capacitance by ng, and its bottom edge at ss_hot, 7.812 GHz, misses
the band. C runs the tune bench in about a sixth of A's CPU.

The windings went from 0.988 to 1.004 nH, which puts the band edges 2.72 %
(ss_hot) and 2.82 % (ff_cold) beyond 7.8 and 8.2 GHz, from 2.0 % and 3.6 % on
the merged netlist before. In the CI run of commit 5d07c75 the function bench
read 8.051 GHz and 16.12 mW at tt, and kick 3 at ss_hot, top step, reached
90 % in 11.75 ns (14.76 ns before, on Magic's netlist). The 20 mismatch
samples read a worst quadrature error of 2.96 deg (mean 1.14 deg) against
1.71 deg with Magic's per-finger draws. Each merged device draws its threshold
once with m in the area, as the schematic does, but it also shares one draw
of its finger length among its fingers. For the 0.13 um slices that length
draw (2 nm) is about as large as the threshold draw, so the merged draws are
somewhat wider than per finger, and the record errs on the safe side. The
samples are also different ones, and 20 of them do not separate the two.

Tune bench reruns
-----------------

The tune bench ran a level a second time whenever its gate replica ended more
than 2 mV from vgb's operating point. In the CI run of commit 3ecccc5 that
added seven runs, of which only ss_cold at 0.76 V (10.4 MHz) needed one, and
ff_cold took 1534 s of CPU. Level 0 was never judged. Each level's preset is
now extrapolated from the start-up shifts of the two levels before it (level 1
takes level 0's shift, level 0 none). A level runs again from its own shift
only where its offset times the slope from the level before moves the
frequency by more than 5 MHz, and level 0 is judged at the slope to level 1
once that has run. The bench prints ``tune_reruns``.

On the re-centred core (``signoff sim signoff/mudqvco.toml tune -j 4 --corner
tt,ss_hot,ss_cold,ff_cold``, four runs at once) the reruns were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reruns
     - Levels rerun, error before and after
     - CPU
   * - tt
     - 1
     - 0.725 V, 7.3 to 1.4 MHz
     - 340 s
   * - ss_hot
     - 2
     - 0.65 V, 7.0 to 1.0 MHz; 0.76 V, 6.6 to 0.2 MHz
     - 369 s
   * - ss_cold
     - 2
     - 0.76 V, 11.4 to 1.7 MHz; 0.87 V, 11.2 to 0.1 MHz
     - 408 s
   * - ff_cold
     - 1
     - 0.8 V, 14.9 to 1.1 MHz
     - 355 s

Level 0 ran once at every corner, its 19 to 48 mV offset giving at most
1.3 MHz at the flat slope there. The post still fails a run whose gate
error exceeds 10 MHz, and the largest left was 2.8 MHz.

Reference current window
------------------------

The core's loop gain follows the tail current, so iref moves both the start at
ss_hot and the reverse decay at ff_cold (DR-44). ``make iref`` runs kick 3 at
ss_hot and the reverse rotation and kick-3 sequence at ff_cold, top Vtune step,
at iref 90 and 110 uA through the harness parameter ``iref_ua``. The reverse
rotation was also run at 102 to 108 uA to find its edge.

.. list-table::
   :header-rows: 1

   * - iref
     - Kick 3 to 90 %, ss_hot
     - Reverse growth, ff_cold
     - Lead after kick 3, ff_cold
   * - 90 uA
     - 15.94 ns
     - -0.303 /ns
     - 89.93 deg
   * - 100 uA
     - 11.75 ns
     - -0.095 /ns
     - not run here
   * - 102 uA
     - not run
     - -0.055 /ns
     - not run
   * - 104 uA
     - not run
     - -0.017 /ns
     - not run
   * - 106 uA
     - not run
     - +0.022 /ns
     - not run
   * - 108 uA
     - not run
     - +0.059 /ns
     - not run
   * - 110 uA
     - 9.85 ns
     - +0.096 /ns
     - 89.91 deg

Start-up stays within 17 ns and I still leads Q after kick 3 over 90 to
110 uA, because the forward rotation outgrows the reverse one. The reverse
rotation itself grows from about 105 uA, so the row that asks it to decay
holds for iref only from -10 % to +4.9 %. That window stays listed in
``signoff/pending``, and it goes into the gain budget of the next core change.

With the three-level tuning the same runs (``make iref``, and 95 uA by hand)
read kick 3 at ss_hot, top step, at 19.19 ns with 95 uA and 12.19 ns with
110 uA, and at 90 uA the swing was still growing at the end of the 30 ns
window. The reverse rotation at ff_cold, top step, read -0.284, -0.182 and
+0.101 /ns at 90, 95 and 110 uA, and the kick-3 sequence there ended with I
leading Q by 89.92 and 89.86 deg at 90 and 110 uA. The slices' added tank
capacitance and gate loss moved the start-up edge of the window up, so
start-up within the 20 ns row now needs iref of at least about 95 uA. The
window stays listed.

Three-level tuning
------------------

With one gate level the C-V step of every tuning capacitor fell in the same
fifth of the Vtune range, so Kvco peaked at 2.4 times its mean at tt (DR-20).
Each of the eight tuning capacitors is now three slices, one on each of three
gate levels, vgb1 < vgb2 < vgb3. A slice has its own cap_cmim coupling
(15.1 um square), its own rhigh gate resistor and a pMOS capacitor of eight
2.2 um fingers, so a capacitor carries a third more MOS width than before. The
levels come from one rhigh string in ``varactor_bias`` at 0.05, 0.30 and 0.51
of vdd, with 20 pF on vgb1 and 10 pF on each of the others.

A slice's step sits about 0.45 V above its level in Vtune, so the levels
cannot spread the steps below about 0.5 V. The lowest level is held at 0.05 vdd
by the oxide row: its slice's gate swings about 0.38 V below its level, and the
well is on vdd. Each step must also be mostly complete by 0.98 V at ss_hot, or
the bottom of the band is lost. Runs of the tune bench's circuit at fixed
Vtune, on the merged netlist with its tuning capacitors split by hand into
slices (nine 12.5 ns transients per corner with one preset shift for all
levels), placed the levels:

.. list-table::
   :header-rows: 1

   * - Levels (of vdd)
     - Fingers a slice
     - Kvco peak ratio, tt
     - ss_hot
     - ss_cold
     - ff_cold
     - f_max at ff_cold over f_min at ss_hot
   * - 0.06, 0.28, 0.52
     - 6
     - 1.58
     - 1.63
     - 1.70
     - 1.50
     - 1.092
   * - 0.04, 0.22, 0.40
     - 6
     - 1.74
     - 1.74
     - not run
     - 1.73
     - 1.104
   * - 0.04, 0.20, 0.36
     - 8
     - 1.89
     - 1.87
     - not run
     - 1.85
     - 1.137
   * - 0.05, 0.26, 0.47
     - 8
     - 1.59
     - 1.64
     - not run
     - 1.55
     - 1.127
   * - 0.05, 0.30, 0.51
     - 8
     - 1.49
     - 1.60
     - 1.69
     - 1.43
     - 1.121

Both band edges with 2.5 % beyond them need a ratio of at least 1.105.
Levels close together keep the range but peak Kvco where the steps overlap,
and levels spread apart flatten Kvco but leave the top slice unfinished at
ss_hot. The third more MOS width pays for the spread. The winding inductance
was then cut from 1.004 to 0.922 nH to centre the band on the drawn core.

Each slice resistor loads the tank through its coupling capacitor, and a tank
node now has three. Kick 3 at ss_hot, top step, on the drawn core with
0.952 nH windings (``signoff sim signoff/mudqvco.toml startup --corner ss_hot
--at kick=3 --at vtune_step=4``, one schematic and extracted netlist for each
resistor) reached 90 % in 14.94 ns with 66 kohm (the former loss), 15.30 ns
with 44 kohm and 15.71 ns with 33 kohm. The noise of a slice resistor below
its gate pole grows with its resistance, and 44 kohm was taken as the lowest
value that keeps a margin to 17 ns once the windings are re-centred. With
0.922 nH the same run reads 15.70 ns.

Every frequency bench presets each level on its own. The gate replica now
copies one slice of each side on each level, driven from the tank nets through
the kit's own coupling capacitor, MOS capacitor and resistor, so each replica
is the tank's mean level times the coupling ratio, filtered by the gate time
constant, with the MOS capacitor's rectification included. The time constant is
about 20 ns, as before. The function, pushing and settle benches hold each
level at twice its operating point less its replica's window mean. The tune
bench extrapolates each level's shift from the two Vtune levels before and
reruns a level whose largest replica offset, times the slope from the level
before, moves it by more than 5 MHz. Every slice pushes the frequency the same
way, so the largest offset times the whole slope bounds what the three do
together.

The phase-noise estimate now pushes each level on its own, driving all three
through their measured DC impedance matrix so that only one moves, and takes
each of the 24 slice resistors' noise current to every slice gate, the levels
and tune with sign. On the drawn core at tt (``signoff sim
signoff/mudqvco.toml pnoise --corner tt``) it read a total of -101.23 dBc/Hz.
The tank line is -107.64, the levels -112.26 (vgb1 -112.86 with 20 pF, where
10 pF had read -107.9 on a stand-in netlist), the slice resistors -104.8,
nbias -114.47, the tail resistors -109.94, tune -113.99, flicker -125.98 and
the rest -119.57 dBc/Hz. At mid-tune vgb1 pushes 0.944 GHz/V, vgb2 0.337 and
vgb3 -0.013 GHz/V, so the lowest slice carries most of the FM noise. The
slice resistors' line misses the -112 dBc/Hz budget, and a lower resistance
would take the ss_hot start-up margin, so it stays listed with the tail line.

The model's C(Vtune) is now three steps, one per level, each with its own
size, centre and width, fitted from the core's admittance at 35 Vtune levels
with each level held at its own gates' mean. On the merged netlist the steps
sat 0.37 to 0.51 V above their gates, the top one lower because of the body
effect, and the top step was always the widest. With the 44 kohm slices the
core at ss_cold had almost no excess gain left at its oscillating bias
(+0.002 mS), so the fitted card would not start. The fit now also reads the
core at its DC operating point and sets the model's gain at start to the
core's at rest (-0.72 to -1.25 mS over the corners), and the model bench
starts the model in the forward rotation and fails unless its frequency and
swing have settled to 0.05 % over its last two 4 ns windows. Fault B now
gives the I winding 1.106 nH, 20 % above the 0.922 nH default. On a patched
copy the model bench read errors of 2.08 % at tt (I leading Q by only 14 deg),
2.56 % at ss_hot and 9.94 % at ff_cold, so the row fails.

The oxide bench (``make oxide``, schematic core, ff_cold) read the lowest
slice's gate to well at 1.565 V at Vtune = 0.1 V and 1.462 V at 1.22 V, the
middle slice 1.236 V and the top slice 1.018 V.

CPU time
--------

With the three-level tuning the CI run of commit 5caea0e took 41.0 min on
8 cores and 295 min of CPU (293.2 min user, 2.0 min system). It stays within
the 60 minutes that revision 3 allows but misses the 35 minutes and the
200 minutes of CPU of revision 4, which stay listed. The slices add 16 MOS
capacitors, 32 passives and 400 fF of wiring to every extracted run, and the
tune bench reran one to five levels a corner. That run failed the powerup row
(49.9 us at ss_cold), because the three levels' string of 1.4 Mohm charged
40 pF. The string is now 0.7 Mohm.

On the merged netlist (revision 4) the CI run of commit 4dcc3a8 (``.ci/run``
on a clean clone) took 29.3 min on 8 cores and 203 min of CPU (201.7 min user,
1.2 min system), 1.5 % over the 200-minute aim, which stays listed in
``signoff/pending``. The benches' own CPU in that run, with every core busy:
sequence 3389 s over 80 runs (27 to 73 s each), startup 2129 s over 18 runs
(86 to 174 s), function 1869 s over 24 runs (66 to 108 s), tune 1770 s over
4 runs (425 to 476 s, the longest run of CI), rotation 642 s over 36 runs,
pushing 143 s, powerup 94 s over 8 runs and cv 2 s. Alone, a tune run takes
290 to 315 s and a function run 60 to 72 s (``make views``, view C), against
1525 to 1823 s and 230 to 287 s on Magic's per-finger netlist. The function
bench is 3.5 to 3.9 times faster than per finger, under the factor of 4 that
revision 4 expected. The figures below are the per-finger history.


Magic writes one device per finger, so the extracted core holds about 760
devices against the schematic's 132. The table gives the CPU of each bench's
runs as ngspice reported it in the CI run of commit aab83d3 (``.ci/run`` on a
clean clone), where eight runs shared eight cores, and the schematic first cut
for the older benches. On this machine a run under that load reports about
1.8 times the CPU of the same run alone: the function bench at tt took 216 s
in CI and 119 s alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU, CI run
     - Schematic
   * - function (two 10 ns runs), 4 corners and 20 mismatch samples
     - 196 to 240 s
     - 28 s
   * - tune (nine 12.5 ns runs), 4 corners
     - 985 to 1074 s
     - 140 to 180 s
   * - sequence (12 ns, kick 3 at 1.08 V 18 ns), 60 runs
     - 96 to 203 s
     - 17 to 29 s
   * - sequence, kick 3 under 20 mismatch samples, ff_cold
     - 104 to 117 s
     - not run
   * - startup (30 ns), 18 runs
     - 236 to 323 s
     - 36 to 47 s
   * - rotation (2.5 ns), 16 runs
     - 32 to 84 s
     - 7 s
   * - rotation, reverse, under 20 mismatch samples, ff_cold
     - 32 to 61 s
     - not run
   * - pushing (four 10 ns runs), tt
     - 401 s
     - not run
   * - pushing, other corners (``make pushing``, four runs sharing eight cores)
     - 346 to 389 s
     - not run
   * - powerup (200 us, bias blocks only), 8 runs
     - 4.2 to 6.7 s
     - the only netlist
   * - pnoise (13 ngspice jobs, three at a time), tt
     - 663 s
     - 53 s (five jobs)
   * - model (one transistor run, 14 fit runs and the model), 4 corners
     - 281 to 633 s
     -
   * - oxide (``signoff/stress.toml``), 2 runs
     - 11 to 13 s, schematic
     - 11 to 13 s
   * - settle (400 ns), tt, outside CI
     - 3460 s before revision 3
     - 1218 s

The tune run sets the length of one sign-off run, since its nine levels must
stay in one run. The CI run of commit 3d911cf, before revision 3, took
46.9 min on 8 cores (353 min of CPU). The CI run of commit aab83d3 took
70 min, and that of commit 3ecccc5, whose tune bench reruns its steep levels
(1280 to 1667 s a corner), 75 min. The sign-off phase of commit aab83d3 ran
63 min with every core busy, and it added the
20 mismatch samples of the sequence and rotation rows (about 60 min of CPU),
the pushing and power-up rows, the whole phase-noise estimate (13 jobs against
5) and 18 ns kick-3 runs at the 1.08 V corners. That misses the 60 minutes of
revision 3 and is listed in ``signoff/pending``. Attempts to shorten it:

- The tune bench runs nine fixed-Vtune transients of 12.5 ns, the shortest
  that settle, instead of one long staircase (Tuning gate bias after
  start-up).
- The start-up bench stops at 30 ns, where kick 3's t90 at ss_hot reads
  within 0.1 ns of a 60 ns run.
- The model bench was fitted at 10 Vtune levels instead of 14 on the CI run's
  data. That saves about 30 % of its fit runs but moves the fitted step
  centre by up to 10 mV (ss_cold), so the 14 levels stay.
- Every transient holds its step to at most 2 ps. The function bench at tt
  alone took 119 s at 2 ps, 112 s at 3 ps and 123 s at 4 ps, since the
  step is set by the error control at about that size, while the frequency
  moved by 25 to 29 MHz and the quadrature error from 0.12 to 0.27 deg. The
  2 ps cap stays.
- The gate replicas cost nothing measurable: the same run without them took
  121 s.

On 2 cores the run would take about four hours.
