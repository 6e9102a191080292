mudqvco datasheet
=================

mudqvco is an 8 GHz quadrature LC VCO hard macro for IHP SG13G2. It gives I
and Q from 7.8 to 8.2 GHz with I leading Q by 90 deg, from a 1.08 to 1.32 V
supply over -20 to 85 C, as the local oscillator of a wearable breathing and
heart-rate radar. This sheet still describes the schematic first cut, with
1.22 nH windings and estimated wire loads. The core has since been drawn and
re-centred on its extracted netlist (1.0 nH windings, 4/3 of the core tail
current), and the README gives the extracted figures.

Operation
---------

Four p-core Colpitts cells form a ring (I+, Q-, I-, Q+). In each cell the pMOS
gate and drain are joined by one winding of a transformer, and an nMOS tail,
capacitively driven from the opposite drain of the same oscillator, sinks the
drain current. Each drain reaches the next cell's gate through an rppd and a
back-to-back pair of MOS capacitors. The ring closes with one crossover, so the
cells settle 90 deg apart.

The bias mirror takes 100 uA at iref and sets the tails and the buffers. The
two windings of each transformer are 1.22 nH with k = 0.6, so the differential
mode sees 1.95 nH, with Q = 12 at 8 GHz.

You tune the frequency with vtune. The frequency falls as vtune rises, steeply
between 0.4 and 0.8 V and flat near the ends (figure below). Mid-tune
(vtune = vdd/2) is 8.06 GHz at tt.

.. figure:: tuning.png

   Frequency against Vtune at the four sign-off corners, from the tune bench on
   the schematic in the CI run. Made by ``make plots`` (scripts/plot_tuning.py).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - supply, 1.08 to 1.32 V
   * - iref
     - 100 uA bias reference, sunk by the macro
   * - vtune
     - tuning voltage, 0.1 V to vdd - 0.1 V
   * - out_i0_p/n, out_i1_p/n
     - I outputs, CML, each for 50 fF per side
   * - out_q0_p/n, out_q1_p/n
     - Q outputs, CML, each for 50 fF per side

Performance
-----------

Figures are from the schematic in the CI run of ``signoff run
signoff/mudqvco.toml``, at the corner named.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Condition
   * - Tuning range
     - 7.26 to 8.42 GHz
     - tt, tune bench
   * - Worst band edges
     - 7.31 GHz (ss_cold), 8.41 GHz (ff_cold)
     - tune bench
   * - Mid-tune frequency
     - 7.85 to 8.33 GHz
     - function bench, four corners
   * - Quadrature error
     - 0.02 deg at most, 2.3 deg worst of 20 mismatch samples
     - function and sequence benches
   * - I/Q amplitude mismatch
     - 0.19 dB worst of 20 mismatch samples
     - function bench, tt
   * - Output swing
     - 530 to 620 mVpp differential
     - function bench, four corners
   * - Start-up to 90 % amplitude
     - 2.0 ns (ss_cold), 3.8 ns (ss_hot)
     - startup bench
   * - Supply power
     - 14.1 mW (tt), 11.8 to 16.4 mW at the corners
     - function bench
   * - Core current while oscillating
     - 5.3 mA (tt)
     - function bench
   * - Kvco at mid-tune
     - -3.2 GHz/V
     - pnoise bench, tt
   * - Phase noise at 1 MHz
     - -89.3 dBc/Hz, an estimate from .noise and Leeson
     - pnoise bench, tt, without the 1 kohm vtune feed

What changed and why
--------------------

The reference design couples its two oscillators through accumulation-mode
MOS varactors. The kit has no such device, so sg13_lv pMOS capacitors stand
in. A pMOS with source, drain and well joined has its flat band near +0.9 V
and a U-shaped C-V, which would flip the sign of Kvco inside the tuning range.
Every MOS capacitor here keeps its n-well on vdd, so only the depletion and
inversion branches are used and the C-V is monotonic (``cv_monotonic`` row).

With the capacitor gates on the tank, whose DC level is vdd - Vsg, the C-V step
sat at the top of the Vtune range. The eight tuning capacitors are therefore
coupled to the tank through cap_cmim, and their gates are biased at 0.17 V, so
that the step falls in mid-range. The link pairs keep their gates on the tank
and their middles on vdd, so they stay inverted and set a steady coupling.

The reference relies on the polarity asymmetry of its varactors, a large-signal
effect, to set the phase direction. Here the direction is set in small signal,
so that it holds from any start. Each pMOS carries its gate's signal to its
drain only, and the rppd in every link makes the coupling partly dissipative.
Together they damp the Q-leading rotation and feed the I-leading one (rows
``rotation_forward_grows`` and ``rotation_reverse_decays``). The pMOS
capacitors' own asymmetry is still present in the links, because their drain
side swings far more than their gate side, but the design does not rely on it,
and its share of the direction has not been measured separately.

The price of the dissipative links is a loaded Q of about 2.3 and the phase
noise estimate above. The tails are cross-coupled through a divider made of
cap_cmim alone, so the capacitor corner does not move the gain that both
rotations share.
