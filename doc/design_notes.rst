Design notes
============

These notes keep each failure met while the first cut was built, with its cause
and the fix now in the design. Figures are from schematic runs of the named
bench (``signoff sim signoff/mudqvco.toml BENCH --corner CORNER``) unless a note
says otherwise.

Weak ring coupling
------------------

The first core used links of about 50 fF against 300 fF on each tank node. It
ran at 10.5 GHz with I and Q 157 deg apart instead of 90 deg, because each
Colpitts pair is an oscillator of its own and weak capacitive coupling pulls two
oscillators toward in-phase or antiphase locking. The links are now back-to-back
pairs of 1.6 pF each (0.8 pF in series), comparable to the node capacitance, so
the ring resonance sets the phase.

Both rotations growing
----------------------

A small-signal model of the ring (four cells, each a gate node, a drain node and
a winding, the pMOS as a unilateral transconductance) showed both rotations
growing at every gm once the links are lossless, with the rotation sign only
moving the frequency. A series resistance in each link makes the coupling
partly dissipative, which damps one rotation and feeds the other. On
transistors the reverse rotation grew at ff_cold both with 250 ohm and with
more current, and it decayed at every corner with 110 ohm. The link resistor is
an rppd of 6 um by 2.3 um.

The nMOS cross-coupling turned out to carry most of the start-up gain. With a
5 um coupling capacitor the core did not start at any corner, and with 8 um the
reverse rotation grew at ff_cold. The final 7.5 um capacitor and 14-unit tails
leave 0.53 /ns of forward growth at ss_hot and -1.7 /ns of reverse decay at
ff_cold (rotation bench, CI run).

Tuning step at the top of Vtune
-------------------------------

With the capacitor gates on the tank (DC at vdd - Vsg, 0.6 V at tt), the C-V
step sat near Vtune = 1.0 V, so the lower half of the range did not tune. The
gates are now AC coupled through 1.1 pF cap_cmim and biased at vgb through
22 kohm rhigh. With vgb at 0.17 V the settled mid-tune frequency is 7.88 GHz at
tt, and the range is 7.0 to 8.5 GHz at every corner.

Tune node settling
------------------

The first tune staircase held each step 2.5 ns and read 8.0 GHz at mid-tune,
where a fixed Vtune gave 7.5 GHz. The tune node carries 1 to 2.5 pF of channel
charge behind the 1 kohm bench feed, so it lagged the staircase by tens of
millivolts. The on-chip tune resistor was cut from 1 kohm to 200 ohm, the steps
are held 7 to 10 ns, and the post script fails the run when the remaining lag
moves the frequency by more than 10 MHz.

Quadrature error under mismatch
-------------------------------

The first 20-sample run gave up to 9.5 deg. Both buffer pairs showed nearly the
same error, so the core dominated. Perturbing one device at a time showed 0.63
deg for 2 % on one link resistor, against 0.45 deg for 1 % on one pMOS and
0.29 deg for 1.8 % on one tail. The link resistors were 2 um by 0.6 um, where
the kit's width and length mismatch alone is about 2 %. Widening them to 6 um
by 2.3 um brought the worst of 20 samples to 3.2 deg (CI run).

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

CPU time
--------

One ss_cold kick-3 sequence run takes 18 s of one core and one tune run 67 s,
against the 60 s budget of each run. These were measured after every bench was
written, not before. The whole CI run took 3 min on 8 cores, 22.5 min of CPU.

Phase noise
-----------

The pnoise bench estimates -88.8 dBc/Hz at 1 MHz at tt, against the stretch
limit of -100 dBc/Hz. The link resistors take about three quarters of the RF
power that the devices deliver, so the loaded Q of the ring is only 1.7, and
Leeson alone gives -100 dBc/Hz. Kvco at mid-tune is -3.4 GHz/V, so the thermal
noise of the vgb divider and the eight gate resistors adds -92.6 dBc/Hz, and the
flicker noise of the bias reference reaching the capacitor gates adds
-92.0 dBc/Hz. The bench's own 1 kohm vtune feed gives -100.1 dBc/Hz and is
reported apart. Lower link loss, a lower Kvco from the later coarse band and a
decoupled vgb are the levers.

Crossing runs
-------------

``make crossings`` runs the function, tune and rotation benches at five
crossings that the four sign-off corners do not cover. The schematic results
are below. Three crossings pass every figure that the specification bounds. Two
fail.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mid-tune swing
     - Tuning range
     - Rotation growth, forward and reverse
   * - ss, 1.32 V, 85 C, wcs passives
     - 617 mVpp
     - 7.06 to 8.54 GHz
     - at least 1.2 /ns, at most -2.1 /ns
   * - ss, 1.32 V, -20 C, wcs passives
     - 683 mVpp
     - 7.07 to 8.57 GHz
     - at least 2.2 /ns, at most -0.1 /ns
   * - ff, 1.08 V, 85 C, bcs passives
     - 49 mVpp after 8 ns
     - 6.96 to 8.32 GHz
     - at least 0.11 /ns, at most -3.5 /ns
   * - ss, 1.08 V, 85 C, bcs passives
     - no oscillation
     - no oscillation
     - at least -0.65 /ns, at most -3.9 /ns
   * - ff, 1.32 V, -20 C, wcs passives
     - 685 mVpp
     - 6.95 to 8.47 GHz
     - at least 1.6 /ns, at most +0.43 /ns

The loop gain is too sensitive to the cap_cmim corner. On one candidate design,
moving the capacitors alone from bcs to wcs at tt changed the forward growth
from 1.28 to 2.09 /ns, against 1.50 to 1.86 /ns for the resistors and 1.76 to
1.69 /ns from ss to ff devices. The slow-device, fast-passive crossing does not
start, and the fast-device, slow-passive crossing lets the reverse rotation
grow in small signal. These two crossings need a corner of their own in the
locked limits, since the four sign-off corners pair slow devices with slow
passives only.
