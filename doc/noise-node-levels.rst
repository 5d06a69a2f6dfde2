Node impedance levels for noise
===============================

Every cell of the channel puts its output noise current into the node that it writes, with a density proportional to its G and one noise factor for all cells. Multiplying every cell that writes a node, its termination included, and the node's capacitor by a factor a keeps every transfer function, divides that node's noise power at the output by a and multiplies its k by a. At a fixed sum of k the least output noise then sets each node's factor in proportion to the square root of its noise power over its k. Scaling a node's swing is a separate freedom: its writers from other nodes are multiplied by b, its readers divided by b, and its capacitor is kept.

The design solve (dontdroop/design.py) works both out on the nodal network that it solves. A node's noise power is the sum over its writers of G times the integral, from 1 kHz to fb, of the squared transimpedance from the node to the output, and the two ranges are added. The swing scaling sets every internal node at 0.95 of the output peak, now including the inductor node nl, which sat at 0.76. The level groups and their rules are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - group
     - rule
   * - n1 and n3
     - One level, because the notch capacitor c2 joins them. The input cell k_in writes n1 from the source and scales with it.
   * - nl, v1, v2
     - A level each.
   * - out
     - Kept. Its termination against the load's 2 pF and 50 kΩ per side sets the load pole near 2.5 fb, k_ef follows k_et, and the load slice k_el carries the load conductance.

The levels may spend 18.44 G-units of 155 µS, with k_el at half because its range pin is tied low. The design before took 18.48. The solve prints each node's share and k, the levels tried and kept, the G-unit sum and the projected power (1.47 µA/µS and 0.26 mA for the cmfb and bias) in the comments of spice/design.param.

Levels on the measured cell
---------------------------

The square-root rule holds only while a level change keeps every transfer function, and in the solve it does not quite. The solve fits the equaliser again after every change, with ce1 and ce2 held at ten units to one and with the unit and k_e5 at the top of the range that the solver allows them, and a cell's phase depends on its k: k_e1 at 0.31 leads by 1.9 ns at 10 MHz (see the note "Small transconductors lead, and the channel trimmed a code slow"). On the tt cell the rule moves k from the ladder (level 0.91) to v1 (level 2.28, k_e1 to 0.73). The refitted network is then 2.1% noisier (rms) than at the levels of the swing scaling alone, where the rule predicts about 2.4% less, and its flatness is 0.10 dB worse. Every node's noise comes out above the rule's prediction, the ladder's most. With ideal cells the rule's levels lower the noise, but they too cost 0.05 dB of flatness.

The solve therefore tries the levels on the way from the rule's back to the swing scaling's (steps 1, 0.5 and 0, each at the same G-unit budget) and keeps the quietest whose flatness stays within 0.01 dB of the start's. On the tt cell it keeps step 0, which spends the budget on every group alike (each level ×1.018). The equaliser's capacitors stay at 10 and 1 units, as drawn, because no step of ce1's count buys 0.01 dB of flatness. With ideal cells the same solve keeps step 0.5, and its tests hold the rule itself to the closed form.

Noise split by node
-------------------

The split is the design solve's network (model, not schematic) with the cell figures of ``make design`` at tt: ``signoff sim signoff/dontdroop.toml transconductor``, ``cmfb`` and ``cell_scaling --corner tt``, and the drawn equaliser's extraction. Each entry gives the node's share of the cells' output noise power, both ranges together, and the k that writes the node. The design before is the element values that landed before this change, evaluated in the same network.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - node
     - before (nl at 0.76, 18.48 G-units)
     - square-root levels (18.42 G-units, not kept)
     - after (kept, 18.45 G-units)
   * - n1
     - 25.2%, 3.83
     - 28.9%, 3.05
     - 25.4%, 3.63
   * - nl
     - 23.4%, 1.56
     - 19.7%, 2.17
     - 20.5%, 1.92
   * - n3
     - 12.6%, 2.34
     - 15.0%, 1.79
     - 12.1%, 2.11
   * - v1
     - 12.3%, 0.31
     - 6.7%, 0.73
     - 13.2%, 0.31
   * - v2
     - 16.2%, 1.95
     - 18.5%, 2.04
     - 17.5%, 1.99
   * - out
     - 10.4%, 4.56
     - 11.3%, 4.74
     - 11.3%, 4.56

In the same network the cells' output noise after the change is 4.9% (rms) below the design before, 4.9% in the 13.5 MS/s range and 4.8% in the 27 MS/s range, and 4.9% with the cell figures of the transconductor and cell_scaling benches at slow and 85 C.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - before
     - after
     - limit
   * - noise, slow, 85 C, 13.5 / 27 MS/s (trim code)
     - 261.43 / 258.21 µV (13)
     - 248.38 / 245.51 µV (13)
     - 250 µV
   * - flatness, tt, 13.5 / 27 MS/s
     - 0.252 / 0.263 dB
     - 0.244 / 0.241 dB
     - ±0.6 dB
   * - stopband, tt, 13.5 / 27 MS/s
     - 34.9 / 34.3 dB
     - 34.6 / 33.9 dB
     - 30 dB
   * - power, tt, 27 MS/s
     - 14.74 mW
     - 14.71 mW
     - 16 mW
   * - flatness and stopband, fast, -20 C, 27 MS/s (trim code)
     - 0.550 dB, 33.2 dB (0)
     - 0.480 dB, 33.2 dB (0)
     - ±0.6 dB, 30 dB
   * - solved flatness, range 0 / 1 (model)
     - 0.267 / 0.266 dB
     - 0.267 / 0.235 dB
     -

Every bench figure is schematic with the equaliser's extraction. The figures before come from the last landed run of the whole sign-off (commit 320ff81, listed in the README). The figures after come from single runs of this design, ``signoff sim signoff/dontdroop.toml noise --corner slow --at temp=85 --at fs_mhz=13.5,27``, ``response --corner tt --at fs_mhz=13.5,27``, ``response --corner fast --at temp=-20 --at fs_mhz=27`` and ``power --corner tt --at fs_mhz=27``. The noise row is met with 1.6 µV to spare at 13.5 MS/s. The noise bench at the other corners, the response bench at slow and at fast 85 C, the psrr, thd, job, stability and startup benches and the model bench were not run on this design.
