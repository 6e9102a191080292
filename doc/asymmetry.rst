Link pair asymmetry
===================

Each of the four ring links in the core is an rppd of about 206 ohm in series
with a back-to-back pair of sg13_lv_pmos capacitors (w = 56 um, l = 1 um),
whose wells sit on vdd and whose shared source and drain (``middle``) are fed
from vdd through 22 kohm. The pair stands in for the accumulation-mode
varactors of the reference design, which rely on the varactors' polarity
asymmetry to favour one rotation. This record measures how much of the
I-before-Q preference in the rotation bench comes from the pairs and how much
from the link resistors.

All runs use the schematic core. The extracted core is a flat, renumbered
netlist, so its link pairs cannot be swapped for other devices, and none of
the figures below comes from it.

Method
------

The script copies the design, benches, scripts and sign-off files into
``build/asymmetry/VARIANT/`` and changes only the copy of the core netlist. The
project's own files are left alone. Each copy then runs the rotation bench,
which seeds a rotation at 8 GHz for 1 ns and reads its growth over the next
nanosecond. The difference is the forward growth (I leading Q) less the
reverse growth, in 1/ns, and the share removed is the part of the drawn
design's difference at the same corner and Vtune step that a variant no longer
shows. A share above 100 % means that the variant favours the reverse rotation.

.. list-table::
   :header-rows: 1

   * - Variant
     - Link
   * - drawn
     - as designed
   * - cmim
     - each pair replaced by one cap_cmim from drain_side to gate, equal to the
       pair's series capacitance
   * - no_resistor
     - rppd replaced by 1 mohm, pairs kept
   * - cmim_no_resistor
     - both changes
   * - cmim_pi
     - the series cap_cmim plus one cap_cmim from each end to vdd, equal to the
       pair's shunt capacitance, with the rppd kept

The ``middle`` port stays in place. In the cap_cmim variants it carries only
its 22 kohm feed.

The cmim_pi variant is the pair's own small-signal equivalent at its bias,
built from linear capacitors. What it keeps of the drawn difference comes from
the pair's linear capacitances, so what it loses is the part that the MOS
capacitors' bias dependence (their polarity asymmetry among it) contributes.

Commands
--------

You run the whole record with

    make asymmetry

which runs ``python3 scripts/asymmetry.py``. For every variant it runs the link
measurement below, then in the variant's folder

    signoff sim signoff/mudqvco.toml rotation --schematic --corner tt --at rotation=1,-1 --at vtune_step=0,2,4 -j 2

and then the same with ``--corner ss_hot,ff_cold --out
build/signoff/corners``. ``--extra-corners ""`` leaves the second run out. The
script reads the growth from each run's ``spec/values.csv``, the seed
amplitude from the lines that ``signoff sim`` prints, and writes the summary
to ``doc/records/asymmetry.csv``. It exits non-zero when a variant gives no
figure. The whole record takes about 5 minutes with two simulations at a time.

Link at its bias
----------------

A copy of one link is placed beside the full macro in the script's link deck,
with its drain and gate following ``d_ip`` and ``g_qn`` of the core through
unit-gain controlled sources, and its middle fed from vdd through 22 kohm. The
deck takes the operating point at mid-tune (Vtune 0.6 V, tt), then drives the
copy at 8 GHz from each end in turn. It runs as ``signoff sim
signoff/link.toml link --schematic --corner tt --at vtune_step=2`` in each
variant's folder. At that point the drain and gate sit at 0.590 V and the
middle at 1.197 V, so each pMOS sees 0.61 V from gate to channel, near its
threshold.

.. list-table::
   :header-rows: 1

   * - Variant
     - Series capacitance
     - Series resistance
     - Shunt at drain, at gate
   * - drawn (rppd and pair)
     - 262.2 fF
     - 304.5 ohm
     - 8.9 fF, 202.9 fF
   * - no_resistor (pair alone)
     - 262.3 fF
     - 0.0 ohm
     - 123.2 fF, 123.2 fF
   * - cmim
     - 263.0 fF
     - 207.7 ohm
     - 1.9 fF, 1.5 fF
   * - cmim_pi
     - 263.3 fF
     - 304.6 ohm
     - 9.0 fF, 202.9 fF

The series figures are taken from the current that leaves the gate end, and the
shunts from the sum of both end currents, so with the rppd in place they are
those of the whole link and not of the pair. The pair alone is 262 fF in series
with 123 fF from each end to AC ground, through the well and the middle node.
The cap_cmim sizes follow from the kit's model at tt, 1.5 fF per square micron
of area and 40 aF per micron of perimeter. The series cap_cmim is a
13.17 um square (262.3 fF) and each shunt a 9.01 um square (123.2 fF). The
same run on the variants checks the sizes. The cmim link reads 0.3 % above the
drawn link's series capacitance, and the cmim_pi link matches all four figures
of the drawn link within 0.7 %.

Results at tt
-------------

Forward and reverse growth in 1/ns, and the difference with the share of the
drawn difference removed, at the three Vtune steps (0.1, 0.6 and 1.1 V).

.. list-table::
   :header-rows: 1

   * - Variant
     - Step 0
     - Step 2
     - Step 4
   * - drawn
     - +2.97, -1.22, +4.19
     - +2.75, -1.63, +4.38
     - +2.29, -1.18, +3.46
   * - cmim
     - +1.55, +2.56, -1.01 (124 %)
     - +1.90, +2.40, -0.50 (111 %)
     - +2.76, +0.03, +2.74 (21 %)
   * - no_resistor
     - +2.44, +1.50, +0.94 (78 %)
     - +2.33, +2.04, +0.28 (94 %)
     - +2.05, +2.33, -0.28 (108 %)
   * - cmim_no_resistor
     - +2.51, +0.10, +2.40 (43 %)
     - +2.60, +0.30, +2.30 (48 %)
     - +2.48, +1.44, +1.05 (70 %)
   * - cmim_pi
     - +2.98, -1.19, +4.17 (0.5 %)
     - +2.76, -1.62, +4.38 (0.0 %)
     - +2.29, -1.17, +3.46 (-0.1 %)

Every variant oscillated and every run gave its figures. No bench crashed.

Results at ss_hot and ff_cold
-----------------------------

Difference in 1/ns and the share removed. The cap_cmim sizes are those found
at tt, so at these corners the cmim_pi variant also differs from the pair by
the pair's own move with the corner.

.. list-table::
   :header-rows: 1

   * - Variant
     - ss_hot, step 0
     - ss_hot, step 2
     - ss_hot, step 4
     - ff_cold, step 0
     - ff_cold, step 2
     - ff_cold, step 4
   * - drawn
     - +5.04
     - +4.71
     - +3.42
     - +1.71
     - +3.03
     - +2.92
   * - cmim
     - +0.71 (86 %)
     - +0.85 (82 %)
     - +4.64 (-36 %)
     - -1.35 (179 %)
     - -0.59 (120 %)
     - +1.30 (56 %)
   * - no_resistor
     - +0.12 (98 %)
     - -0.13 (103 %)
     - -0.34 (110 %)
     - +1.73 (-1 %)
     - +0.50 (84 %)
     - -0.01 (100 %)
   * - cmim_no_resistor
     - +1.94 (62 %)
     - +1.91 (60 %)
     - +0.68 (80 %)
     - +2.52 (-48 %)
     - +2.24 (26 %)
     - +1.47 (50 %)
   * - cmim_pi
     - +5.04 (-0.1 %)
     - +4.83 (-2.5 %)
     - +3.53 (-3.2 %)
     - +2.47 (-45 %)
     - +3.21 (-6 %)
     - +3.04 (-4 %)

On the schematic core at ff_cold, step 0, the drawn design's reverse rotation
grows at +0.90 /ns. The rotation rows are signed off on the extracted core,
where the same place reads a decay, so this record does not judge them.

Reading the results
-------------------

The polarity asymmetry of the link pairs sets none of the direction at tt. The
linear equivalent of the pair (cmim_pi) keeps the drawn difference within
0.5 % at every Vtune step, and at ss_hot it keeps it within 3.2 %, with the
linear links favouring the forward rotation slightly more. At ff_cold the
linear links favour it by up to 45 % more (step 0), so the pairs' bias
dependence there works against the wanted rotation, if at all. Note that the
cmim_pi sizes come from tt, so this part of the ff_cold result may also be the
corner's move of the pair's capacitance.

The link resistors set most of the direction. Without them the difference
falls by 78 to 108 % at tt and by 98 to 110 % at ss_hot, and at the top Vtune
step the reverse rotation grows faster than the forward one. At ff_cold,
step 0, the resistors make no difference to it.

The pairs matter through their linear shunt capacitance. Replacing each pair
by its series capacitance alone (cmim) removes 2 x 123 fF from every tank
node, and at tt the reverse rotation then outgrows the forward one at the two
lower Vtune steps. This is a change of the tank and of the coupling ratio, not
of the pairs' asymmetry.

Limits of the record
--------------------

The rotation bench sets its seed current for the drawn design. Where a
variant's rotation grows during the 1 ns seed, the first window already holds
a large signal, so its growth reads the start of limiting and not the small
signal. The reverse seed reaches 105 to 749 mV in cmim_no_resistor at every
step and in no_resistor at step 0, and the forward seed reaches 111 to 460 mV in cmim at
ff_cold and 152 mV at tt, step 0. Those growth figures read low, and the
differences built on them are not small-signal figures. The seeds are listed
in ``doc/records/asymmetry.csv``. The oscillation frequency of each variant
was not measured. The extracted core was not run, and no other corner than
tt, ss_hot and ff_cold was run.
