Design notes
============

These notes keep each failure met while the first cut was built, with its cause
and the fix now in the design. Figures are from schematic runs of the named
bench (``signoff sim signoff/mudqvco.toml BENCH --corner CORNER``) unless a note
says otherwise. Figures of the final design are from the CI run.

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

Oxide stress
------------

The AC-coupled gates swing around 0.17 V while the tune node reaches
vdd - 0.1 V, so the tuning capacitors see the largest voltage in the core.
``make oxide`` runs the function bench at ff_cold with Vtune at 0.1 V and
1.22 V. The peak across any core device, read on the nodes of one cell, is
0.79 V and 1.20 V, under the 1.65 V of the process. Only the core's nodes are
read. The buffers and the mirror were not checked.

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
same error, so the core dominated. In the first cut the link resistors were the
largest source, and widening them to 6 um helped. In the rescaled core,
switching mismatch off device group by device group showed the pMOS alone
bringing the sigma of the lead from 2.3 to 0.7 deg. The kit draws the length
error of a MOS device once for each instance, 2 nm whatever its area, which is
1.5 % of a 0.13 um length for a 122 um device. Each core pMOS is now eight
slices and each tail thirteen unit devices, as their fingers would average in
a layout. In 300 samples (``make mismatch``) the sigma of the lead is now 1.11
and 1.07 deg for the two buffer pairs, and the worst error is 4.21 deg. The
20 samples of CI reach 2.3 deg.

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

Phase noise
-----------

The pnoise bench estimates -89.3 dBc/Hz at 1 MHz at tt, against the stretch
limit of -100 dBc/Hz. The windings receive only 37 % of the RF power that the
devices deliver, the link resistors taking most of the rest, so the loaded Q of
the ring is only 2.3, and Leeson alone gives -97.8 dBc/Hz. Kvco at mid-tune is -3.2 GHz/V, so the thermal noise
of the vgb divider and the eight gate resistors adds -91.7 dBc/Hz, and the
flicker noise of the bias reference reaching the capacitor gates adds
-94.9 dBc/Hz. The on-chip tune resistor adds -107.5 dBc/Hz. The bench's own
1 kohm vtune feed gives -100.8 dBc/Hz and is reported apart. Lower link loss, a
lower Kvco from the later coarse band and a quieter vgb are the levers.

Crossing runs
-------------

``make crossings`` runs the function, tune, rotation and kick-3 sequence
benches at five crossings that the four sign-off corners do not cover. Every
run oscillated with I leading Q, and kick 3 was undone at every Vtune step.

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

The two passive-against-device crossings are the tightest: the slow one has the
least swing and forward growth, and the fast one the lowest top of band. The
four sign-off corners pair slow devices with slow passives only, so these two
crossings are checked by ``make crossings`` alone.

CPU time
--------

One ss_cold kick-3 sequence run takes 27 s of one core and one tune run 90 s,
against the 60 s budget of each run. These were measured after every bench was
written, not before. The sliced devices made both runs about 40 % slower. The
whole CI run took 4.7 to 5.5 min on 8 cores, 35 to 41 min of CPU, so about
20 min is expected on 2 cores.
