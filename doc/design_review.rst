Design review
=============

The plan was reviewed twice before the first circuit, by reading and hand
arithmetic. The table below keeps each failing case that the reviews found, the
fix that the design carries now and the run that covers it. A status of *met*
means the named run shows the fix working, on the schematic for DR-1 to DR-11
and R2-1 to R2-3 and on the extracted core for DR-12 to DR-44. The rows DR-1 to
DR-11 are from the first review, R2-1 to R2-3 from the second review of the
plan, DR-12 to DR-17 from the review of the built circuit, the drawn core
and the model plan, and DR-18 to DR-29 from the review of the signed-off macro
and of revision 3 of the plan. Revision 3 was built in two steps, the second
being the three-level tuning. DR-30 to
DR-38 are from the review of the quiet bias and of revision 4 (the merged
netlist of the drawn core), and DR-44 from runs on the merged netlist with the
reference current moved. DR-39 to DR-43 belong to revision 5, the coarse band,
which is not built, and become rows when it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 16 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - A MOS capacitor with source, drain and well joined has its flat band
       near +0.89 V, so its C-V is U-shaped and Kvco and the direction set by
       the capacitors change sign inside the tuning range.
     - blocks tuning
     - Every MOS capacitor has its n-well on vdd. No gate reaches 0.9 V above
       vdd, so the accumulation branch is never entered.
     - Row ``cv_monotonic`` (``make cv``): C-V of one tuning capacitor at every
       corner. Tune bench slope reversals.
     - met, 2.9 % at ff_cold against 5 %, 0 reversals at every corner
   * - DR-2
     - The capacitively driven tails raise the core current 1.9 to 4 times
       once the core oscillates.
     - risks power
     - Tail size set from the oscillating transient. The tails are 13 reference
       units, and each cell draws 1.3 mA mean while oscillating at tt.
     - Function bench prints ``core_current_ma`` and ``tank_dc_v`` at every
       corner.
     - met, 14.1 mW at tt against 28 mW
   * - DR-3
     - The plan named the coupling without the dot, so the in-phase mode could
       see L + M.
     - risks function
     - Dots on g_ip and d_in. The reversed dot is the planted fault
       ``transformer_dot``.
     - Function bench at every corner. With the fault the core does not start
       at all, so the fault is aimed at the swing row, which the function bench
       prints with or without oscillation.
     - met, fault caught
   * - DR-4
     - No port reaches a tank node, so a bench could not kick the oscillator.
     - risks schedule
     - Kicks are bench current sources tied to the top-level tank nets
       (``xdut.g_ip``). No port was added.
     - ``make rest``: with no kick the tank stays at exactly 0 V differential
       for 6 ns, each kick starts it.
     - met
   * - DR-5
     - A ±7.5 % range covers the band only if the centre is within 7.63 to
       8.43 GHz, and the pMOS gm pulls the centre.
     - blocks tuning_high
     - Centre set from the settled transient. Range at tt 7.26 to 8.42 GHz.
       The band edges are set by the capacitors' depletion and inversion
       limits, which barely move with the corner.
     - Tune bench at every corner and at five crossings (design notes).
     - met, 8.35 GHz at the worst crossing
   * - DR-6
     - With the capacitor asymmetry alone, both rotations grow and the start-up
       decides the sequence.
     - risks sequence
     - A series rppd in every link makes the reverse rotation lossy. See R2-2.
     - Rows ``rotation_forward_grows`` and ``rotation_reverse_decays`` at every
       corner and both Vtune ends. Kick 3 in the sequence bench.
     - met, reverse at most -1.45 /ns
   * - DR-7
     - At L = 0.5 nH the loop gain at ss_hot is only 1.8.
     - risks start-up
     - L(1 + k) = 1.95 nH.
     - Startup bench at ss_hot and ss_cold, rotation rows.
     - met, 3.8 ns at ss_hot against 20 ns
   * - DR-8
     - A random quadrature sigma of 2.5 deg fails the 20-sample row 40 to 64 %
       of the time.
     - risks quadrature_mismatch
     - The kit draws one length error for each instance, so each core pMOS is
       eight slices and each tail thirteen unit devices. The link resistors
       are wide rppd bodies.
     - 20-sample row in CI. ``make mismatch`` ran 300 samples at tt: sigma of
       the lead 1.11 and 1.07 deg for the two buffer pairs, worst error
       4.21 deg, none over 6 deg.
     - met
   * - DR-9
     - ``.ac`` and ``.noise`` of the closed ring read its growth, not its Q.
     - risks phase noise
     - The pnoise command cuts the four d ports of the core in its own copy of
       the top level and drives them in the forward rotation with Tian's double
       injection. A cut inside a link would leave each pair's own tail loop
       closed, so its return ratio would never reach 0 deg.
     - pnoise bench on the schematic: the forward loop gain crosses 0 deg at
       8.25 GHz with magnitude 1.22, against 8.16 GHz in the transient.
     - met, loaded Q 2.3
   * - DR-10
     - About 110 simulations must fit in 30 minutes.
     - risks schedule
     - Fixed stop times. Every bench but tune stays under 30 s of CPU.
     - CPU times in the design notes.
     - open, the tune run takes 1280 to 1667 s on the extracted core (see DR-15)
   * - DR-11
     - The bench's 1 kohm vtune feed alone gives about -108 dBc/Hz.
     - minor, stretch
     - Reported apart in the phase noise estimate.
     - pnoise bench prints ``pn_vtune_feed_dbc`` (-100.8 dBc/Hz) apart from the
       IP's own terms.
     - met
   * - R2-1
     - Kick 3 by ``.ic`` stores winding currents 12 times too large and seeds
       both rotations equally.
     - risks sequence
     - Kick 3 drives the four drains with quadrature currents, Q ahead of I, for
       2.5 ns. The sequence bench fails a run in which the reverse rotation is
       not at least three times the forward one at release.
     - Sequence bench, kick 3, every corner and Vtune step.
     - met
   * - R2-2
     - At a loop gain of 2 both rotations grow, and the rotation sign only
       moves the frequency.
     - risks sequence
     - Confirmed in a small-signal ring model and on transistors. A 206 ohm
       rppd in series with each link damps the reverse rotation.
     - Rows ``rotation_forward_grows`` and ``rotation_reverse_decays``.
     - met
   * - R2-3
     - With the gates of the tuning capacitors on the tank, the C-V step sits at
       the top of the Vtune range.
     - blocks tuning
     - Confirmed by a C-V sweep (the step sat near 1.0 V). The gates are AC
       coupled through cap_cmim and biased at vgb, 0.17 V at 1.2 V, from an
       rhigh divider. The link pairs keep their gates on the tank and their
       middles on vdd, so they stay inverted.
     - Tune bench. Oxide stress is the oxide bench's ``oxide_peak_v``, which
       the function bench does not print. It is the row ``oxide_stress`` of
       the stress configuration, on the schematic core at ff_cold at both
       Vtune ends (see DR-28).
     - met
   * - DR-12
     - The extracted netlist runs every MOS at ``pre_layout=0`` and adds the
       drawn wiring, so the core no longer sits in the band.
     - blocks tuning and function_typical on the extracted core
     - Re-centred in steps against the netlist that sign-off simulates. The
       windings are now 1.0 nH, and the core tails run 4/3 of their former
       current to win back the loop gain that the extracted capacitance took.
     - Function and tune benches at tt on each step, listed in the design
       notes (Re-centring on the extracted core).
     - met, 7.50 to 8.46 GHz at tt, worst edges 7.585 GHz (ss_hot) and
       8.426 GHz (ff_cold), 2.76 % beyond the band, CI run of commit 3ecccc5
   * - DR-13
     - Benches and scripts read inner nets and devices of the schematic core,
       which the flat extracted core does not have.
     - blocks every function row, fault A and phase noise
     - Benches probe port nets, the top-level tank nets and the schematic
       blocks only. Core current is the supply current less the schematic
       blocks' own currents. The oxide check is a schematic-only bench
       (``make oxide``). The pnoise command cuts the loop at the core's ports
       in its own copy of the top level.
     - Every bench of the sign-off run, on the extracted core. Fault A in the
       same run.
     - met
   * - DR-14
     - The tuning gates' bias settles with a time constant near 160 ns, so a
       short bench reads a frequency that the gates have not settled to.
     - risks tuning, function_typical
     - The tune bench is nine fixed-Vtune transients in one run. Start-up
       moves the gate bias by 15 to 40 mV, so the function and tune benches
       hold vgb at a preset through the operating point (design notes, Tuning
       gate bias after start-up). Both print ``gate_offset_mv`` and fail a run
       whose offset moves the frequency by more than 10 MHz. The model bench
       fits the core with vgb and the tank nets held at their mean levels in
       its own transistor run (design notes, Model fit at the operating
       point).
     - Function and tune benches at every corner in CI. ``make settle`` at tt.
       Model bench at every corner in CI.
     - met, largest tune gate error 3.1 MHz (ss_cold), model within 0.57 %,
       CI run of commit 3ecccc5
   * - DR-15
     - Magic writes one device per finger, so the extracted core simulates
       several times slower than the schematic.
     - risks the 30-minute CI aim
     - CPU of each bench measured on the extracted core (design notes, CPU
       time).
     - Sign-off run on a clean clone.
     - open, the tune run takes up to 1667 s and the whole CI 75 min
   * - DR-16
     - The locked corners paired slow devices with slow passives only.
     - risks tuning_high, swing, sequence
     - The lock pairs ss_hot with bcs passives and ff_cold with wcs passives.
       The crossings add the sf and fs skews and mid supply.
     - Every row at the new corners in CI. ``make crossings`` on the
       extracted core.
     - met in CI; the crossings were not rerun after revision 3
   * - DR-17
     - The start-up row ran kick 1 at mid-tune only, and kick 3 at the top
       Vtune step is the slowest start.
     - risks startup
     - The start-up bench runs 30 ns at Vtune steps 0, 2 and 4 under all three
       kicks.
     - startup row at ss_hot and ss_cold in CI.
     - met, 14.76 ns worst (ss_hot, kick 3, step 4) on the extracted core
   * - DR-18
     - The tail mirror's pMOS turnaround is a loop with a state of almost no
       current. At ss_cold vbb stayed low for 3.0 ms after power-up, so the
       buffers gave no LO. Every bench starts from an operating point and
       lands in the good state.
     - no output for milliseconds
     - A start-up branch in ``tail_mirror`` pulls ``pmos_gate`` down while vbb
       is low and draws 0.30 to 0.98 uA once it is up. nbias, nbuf, vbb and
       vgb are judged on the bias blocks alone (design notes, Bias power-up).
     - Row ``powerup`` at every locked corner, iref with vdd and 2 us later,
       in CI. On the signed-off blocks it read 3020 us at ss_cold, 100 times
       over its 30 us limit.
     - met, 6.6 to 18.4 us, slowest ff_cold (vgb)
   * - DR-19
     - The phase-noise estimate referred F and Ps to the ports' loss but took
       the loaded Q from the loop's phase slope, and it left out the nbias
       path, the gate resistors on their own gates, the tail resistors, tune
       on chip and device flicker. Its transients ran without the gate preset.
     - phase_noise (stretch), a misleading figure
     - ``scripts/pnoise.py`` refers F, Ps and the loaded Q to the same cut,
       adds each missing line, holds the gate preset in its transients and
       prints every line. nbias is filtered and vgb comes from a quiet string
       (design notes, Bias noise filters, Phase noise).
     - pnoise bench at tt in CI; known-answer tests in ``tests/test_pnoise.py``
       for the referral and for a bias line. Old and new estimate of the
       signed-off design side by side in the design notes.
     - estimate whole; the total misses the stretch row (``signoff/pending``)
   * - DR-20
     - The band is held by a fifth of the Vtune range, and the largest slope is
       2.4 times the mean.
     - quality of the tuning; FM noise
     - Three gate levels at 0.05, 0.30 and 0.51 vdd, each a slice of every
       tuning capacitor, with a third more MOS width (design notes,
       Three-level tuning).
     - Rows ``kvco_peak_ratio_typical`` and ``kvco_peak_ratio_corners`` on the
       tune bench in CI; ``make crossings``; ``make sweep`` for the Kvco curve.
     - met, 1.48 at tt and at most 1.67 at the other locked corners, 1.54 at
       the crossings
   * - DR-21
     - No bench moved the supply, and pushing was about +0.5 GHz/V, unguarded.
     - supply sensitivity of the LO
     - Pushing bench at fixed Vtune, two supplies in one deck run, guarded at
       tt. The gate level stays a fraction of vdd, since a ground-referenced
       share moves with the rhigh corner by more than the tuning margin allows
       (design notes, Supply pushing).
     - Row ``pushing`` at tt in CI; ``make pushing`` at every locked corner.
     - met, 655 MHz/V at tt against 780 MHz/V; the vdd share of the gate
       level not lowered
   * - DR-22
     - The I and Q winding loops had unequal drawn lengths, which
       capacitance-only extraction cannot show.
     - quadrature_typical margin, hidden
     - The Q row is drawn as the I row mirrored. The layout script prints each
       loop's length (design notes, I and Q winding loops).
     - ``tests/test_layout.py`` holds I and Q within 1 %. DRC and LVS of
       ``signoff/qvco_core.toml`` in CI. Sequence bench at tt, kick 1,
       mid-tune, before and after.
     - met, every loop 53.4 um (before I 53.4, Q 67.0 um); quadrature error at
       tt 0.52 deg before, 0.13 deg after
   * - DR-23
     - The plan's noise lines, each at its limit, add to -99.8 dBc/Hz and miss
       the -100 dBc/Hz row, and device flicker had no line.
     - phase_noise (stretch)
     - Revision 3's budget: tank at most -105 dBc/Hz and each of six bias lines
       at most -112 dBc/Hz, in the design notes (Targets of revision 3).
     - pnoise bench prints every line and the total, at tt in CI.
     - total met, -100.92 dBc/Hz at tt (CI run of commit 5a15012); the slice
       resistors (-104.8), the levels (-109.4) and the tail resistors (-109.9)
       miss their lines (``signoff/pending``)
   * - DR-24
     - Three slices at 22 kohm triple the gate loss, and with a stiff vgb the
       offset check no longer sees the gates.
     - startup, phase_noise, the tune and model readings
     - Replicas of one tuning gate on each side read the gates' start-up shift
       in every frequency bench, the model and the pnoise bench (design notes,
       Gate bias with a stiff vgb), now one per level and side. The slice
       resistor is 44 kohm, chosen from kick 3 at ss_hot first (design notes,
       Three-level tuning).
     - Gate offset on every frequency bench in CI; row ``startup``; kick 3 at
       ss_hot with 66, 44 and 33 kohm.
     - met, kick 3 at ss_hot 15.7 ns; ``make settle`` not rerun
   * - DR-25
     - The levels' placement leaves little tuning margin, a ground-referenced
       level moves with the rhigh corner, and the lowest slice's gate to well
       nears 1.65 V at ff_cold.
     - tuning margin, Kvco budget, oxide
     - Oxide and junction stress as rows of ``signoff/stress.toml`` at ff_cold
       at both Vtune ends, every slice read. The levels stay fractions of vdd,
       placed from fixed-Vtune runs at every locked corner, and the MOS width
       grew by a third (design notes, Three-level tuning).
     - Rows ``oxide_stress`` and ``link_junction`` in CI. Tune bench at every
       locked corner in CI and ``make crossings``.
     - met, lowest slice 1.565 V at ff_cold; margins 2.86 % and 2.91 %
   * - DR-26
     - A 15 kohm string carrying 80 uA has loud rhigh flicker, and 100 pF a
       level would be needed to filter it.
     - phase_noise, area, pushing
     - A 0.7 Mohm rhigh string (1.7 uA, 35 to 175 kohm Thevenin at its three
       taps) with cap_cmim to vss on each level, and 160 kohm with 10 pF on
       nbias; the benches keep their preset, one per level.
     - The estimate's ``pn_levels_dbc`` and ``pn_nbias_dbc``; row ``powerup``.
     - met, one string with 20 pF on vgb1 and 10 pF on vgb2 and vgb3;
       ``pn_levels_dbc`` -109.4 dBc/Hz with the 0.7 Mohm string that power-up
       needs, listed
   * - DR-27
     - A power-up row on the oscillating extracted core would cost 50 to
       77 hours a corner, and the plan's CPU line was below the measured CI.
     - the row itself; CI's limit
     - Power-up on ``tail_mirror`` and ``varactor_bias`` alone with kit
       instances of the core's gate loads; CPU of each bench recorded.
     - Row ``powerup`` (4.7 to 6.2 s of CPU a run); whole CI timed on a clean
       clone (design notes, CPU time).
     - met
   * - DR-28
     - The oxide check ran outside CI, left out gate to well and the link
       middles, and the review table said that the function bench printed
       oxide_peak_v.
     - device stress unguarded; a false claim
     - The oxide bench reads all four cells and links, gate to channel and gate
       to well, and the link middles' forward bias, as rows at ff_cold at both
       Vtune ends. R2-3 corrected.
     - Rows ``oxide_stress`` and ``link_junction`` of ``signoff/stress.toml``
       in CI.
     - met, 1.46 V peak and 0.28 V forward bias, CI run of commit 3ecccc5
   * - DR-29
     - DRC ran the main deck with its extra rules only, density and antenna
       never ran, and fill beside the tank buses would add capacitance.
     - an unstated gap in the layout check
     - The README names the decks that ran and those that did not. Metal fill
       is blocked over the core by NoMetFiller.
     - README and design notes (Fill block on the drawn core).
     - metal fill met; Active and GatPoly fill not blocked
       (``signoff/pending``)
   * - DR-30
     - The kit's model wrapper tests ``as`` alone, so a finger that Magic
       writes with as=0 (its shared diffusion counted on its neighbour) gets
       the default as and ad. The netlist that sign-off simulated counted those
       junctions twice, and every frequency read about 0.8 % low.
     - tuning margin, every frequency figure
     - Merged netlist with each instance's areas summed, none below 1e-18,
       and the band re-centred on it with 1.004 nH windings.
     - Comparison record (``make views``) at tt, ss_hot and ff_cold; tune rows
       at every locked corner in CI.
     - met, C within 0.06 % of B in frequency; margins 2.72 % (ss_hot) and
       2.82 % (ff_cold), CI run of commit 5d07c75
   * - DR-31
     - Magic writes one device per finger (728 MOS fingers against 100 MOS
       instances). CI took
       75 min on 8 cores, and the tune run at ff_cold took 1534 to 1667 s of
       CPU against signoff's 30-minute run limit.
     - CI; every later step
     - One device per schematic instance, m copies of its finger
       (``scripts/merge_fingers.py``, ``make merged``).
     - CPU of each bench recorded (design notes, CPU time); whole CI timed on a
       clean clone.
     - met for wall time and runs (29.3 min on 8 cores, longest run 476 s,
       CI run of commit 4dcc3a8); 203 min of CPU, 1.5 % over the 200-minute
       aim, listed (``signoff/pending``)
   * - DR-32
     - The kit divides a device's outer fringe capacitance by its ng, so a
       merged device written with ng carries 1/ng of the fringe of its
       fingers, and reads 3 to 3.5 % higher than the per-finger netlist.
     - tuning margin; the extracted view's meaning
     - Merged netlist as m copies of the finger. The ng view (D) is recorded
       beside it at every band edge and stated in the datasheet.
     - Comparison record (``make views``); datasheet, Results.
     - met, D 2.8 to 3.9 % above C (``doc/records/views.csv``)
   * - DR-33
     - With ``extracted`` set, ``signoff extract`` hands back the given
       netlist, so the merge would read its own output, and on a clean clone
       the extraction fails.
     - CI on a clean clone
     - Magic's netlist comes from ``layout/extract.toml``, in which qvco_core
       has its layout and no ``extracted`` key.
     - ``make test`` from a clean clone (``.ci/run``).
     - met, CI run of commit 5d07c75
   * - DR-34
     - Magic alternates drain and source finger by finger, so grouping by
       ordered nets cannot match a 2-finger tail unit, and ignoring the order
       without swapping areas puts the supply-side junctions on the tank node.
     - build; junction areas
     - Fingers grouped by the unordered drain and source pair, with as and
       ad, ps and pd swapped for a reversed finger.
     - ``tests/test_merge_fingers.py`` with a reversed finger, a leftover
       finger, a count mismatch and a garbled line.
     - met
   * - DR-35
     - Built inside ``make layout``, the merge runs on the faulted layout of
       ``layout_crossing``, so the fault's build fails, which is no catch.
       Built only before ``signoff run``, the sim targets have no netlist on a
       clean clone.
     - planted fault; make targets
     - The merged netlist has its own rule on the GDS and the script, a
       prerequisite of ``signoff`` and every sim target on the drawn core,
       never of ``layout``.
     - Faults check of ``signoff/qvco_core.toml`` in CI.
     - met, CI run of commit 5d07c75
   * - DR-36
     - ``pn_gate_r_dbc`` took each gate resistor on its own gate with a
       one-gate schematic push, and ``pn_rest_dbc`` counted the same noise
       again at vgb. The noise current returns through vgb and moves the
       other gates the other way.
     - phase-noise estimate; the slice resistor choice
     - Each resistor's 1 MHz transimpedance to all eight gates, weighted by
       pushes measured on the extracted core with the replica preset and
       added with sign. Those resistors leave ``pn_rest_dbc``.
     - Known-answer tests in ``tests/test_pnoise.py``; pnoise bench at tt in
       CI, old and new lines side by side (design notes, Gate resistor noise
       returning through vgb).
     - met, gate line -97.4 to -104.3 dBc/Hz and total -95.7 to
       -99.66 dBc/Hz; the stretch row stays missed (``signoff/pending``)
   * - DR-37
     - The power-up bench tied the core's gate, tail and link loads to vss,
       and its tuning capacitor copies were stale, so it read 17.7 us at
       ss_cold against 23.6 us with the tank at its DC level.
     - power-up figure; datasheet
     - Kit copies of the four cells and links at their DC level, without
       windings. Every bench copy of a core device is held to the core by a
       test. The datasheet asks for 25 us.
     - Row ``powerup`` in CI; ``tests/test_replica.py``.
     - met, 8.3 to 23.6 us, slowest ss_cold with iref 2 us late, CI run of
       commit 5d07c75
   * - DR-38
     - The tune bench reran a level whenever its replica ended 2 mV off, not
       when the frequency error was large, and never judged level 0.
     - tune run time-out
     - Each level's preset extrapolated from the two levels before, a rerun
       only where the offset times the local slope exceeds 5 MHz, level 0
       judged at the slope to level 1, and the rerun count printed.
     - Tune bench's ``tune_reruns`` and CPU per corner (design notes, Tune
       bench reruns).
     - met, 1 to 2 reruns a corner, tune CPU 290 to 310 s alone, largest
       gate error 2.8 MHz
   * - DR-44
     - Every row ran at exactly 100 uA of iref, and the gain window is narrow
       in iref too.
     - start-up and sequence for a real reference
     - The harness takes ``iref_ua``, and ``make iref`` runs kick 3 at ss_hot
       and the reverse rotation and kick-3 sequence at ff_cold, top step, at
       90 and 110 uA. The datasheet states the range.
     - ``make iref``, with the reverse rotation also at 102 to 108 uA (design
       notes, Reference current window).
     - start-up (15.94 ns at 90 uA) and the sequence (89.91 deg at 110 uA)
       hold over 90 to 110 uA; the reverse rotation grows above about
       105 uA, listed (``signoff/pending``)
