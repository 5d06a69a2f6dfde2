Noise integrated short of the band edge
=======================================

The noise bench swept ``dec 20 1k fb``, and a decade sweep ends on its last point below the stop frequency: 5.01 MHz at 13.5 MS/s and 10.0 MHz at 27 MS/s, 0.91 fb. The output noise density rises steeply over the last tenth of the band, where the equaliser boosts, so the bench read 241.6 and 237.9 uV (slow, 85 C, code 13) and the row seemed met with 3% to spare. The channel model integrates to fb and read 261.6 and 259.0 uV at the same corner, which pointed at the gap.

Fix: the bench places its 20 points a decade so that the last falls on fb and the first at or below 1 kHz, and stops with an error if the sweep does not end on fb. It now reads 261.43 and 258.21 uV (``signoff sim signoff/dontdroop.toml noise --corner slow --at temp=85 --at fs_mhz=13.5,27``, extracted equaliser), against 250 uV, so the noise row is missed and listed in signoff/pending.

With the schematic equaliser the same bench reads 245.11 and 242.64 uV at trim code 14, so the drawn equaliser's wiring adds about 16 uV. Three changes to the transconductor were tried against that schematic figure, in a copy of the project, and none of them is kept.

Why the cells are noisy
-----------------------

A ``.noise`` of one k = 1 cell at slow, 85 C, code 13 and range 0, integrated from 1 kHz to 5.5 MHz, splits the output noise as follows: top sources 32% (their rppd 18%, pmos 12%, range switch 3%), degeneration 21% (fixed rppd 14%, trim branches 8%), folded sinks 22%, tail sinks 14% and the input pair 9%. Flicker noise is 6% of the total. The devices' thermal noise is large because the sources are weakly degenerated (gm·R of 0.5 to 0.9), so the noise of each current source goes roughly as its current over the voltage that it is given, resistor drop plus saturation voltage.

That voltage is not free at 3.0 V. At slow, 85 C and code 13 the top pmos is 0.11 V above its saturation voltage, the pcas cascode is 0.03 V below its own, the folded sink sits at its saturation voltage and the tail sink is 0.09 V above it. Only the nmos cascode has room (0.76 V), and it cannot be given to the folded sinks, because they share the tail line with the tail sinks. The gm·Rs of the pair and degeneration moves their sum by only a few percent for a fixed G.

Attempts
--------

Each attempt was compared with the unchanged design by the same commands, run from the project root:

.. code-block:: console

   signoff sim signoff/dontdroop.toml noise --corner slow --at temp=85 --at fs_mhz=13.5,27 -j 2 --schematic
   signoff sim signoff/dontdroop.toml transconductor --corner slow
   signoff sim signoff/dontdroop.toml transconductor --corner fast
   signoff sim signoff/dontdroop.toml power --corner tt --schematic
   signoff sim crossings/crossings.toml transconductor --corner fast_cold_low_supply

The design script was not run again, so the capacitors and ratios are those of the unchanged cell, and the trim search takes up the change of G. The cell figures are for range 0 (range 1 differs in the third digit).

1. The top sources' rppd goes from 13.3 to 17.3 kohm per unit (0.2 to 0.26 V at nominal), using the top pmos's spare voltage, and the top range switch from 4.35 to 8.7 um per unit. The cmfb replica and its dummy follow (17.3 kohm, 8u switch).
2. As 1, and the folded sinks become 8u/2u over 15 kohm per unit on the same tail line (2% more current than the unit sink at slow, 85 C), with the nmos cascode widened from 8 to 16 um per unit k to lift their drains.
3. As 1, with the tail at 2.3 units and the folded branch at 2.1 units instead of 2.4 and 2.2, so that the top sources carry 4.4 units.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - unchanged
     - attempt 1
     - attempt 2
     - attempt 3
   * - noise_uv, 13.5 / 27 MS/s (trim code)
     - 245.11 / 242.64 (14)
     - 232.86 / 232.69 (15)
     - 230.07 / 230.91 (15)
     - 231.91 / 231.78 (15)
   * - power_mw, tt, 27 MS/s (trim code)
     - 14.739 (6)
     - 15.441 (7)
     - 15.787 (7)
     - 14.836 (7)
   * - slow: margin_pair, margin_fold
     - 1.360, 1.209
     - 1.387, 1.236
     - 1.391, 1.278
     - 1.337, 1.188
   * - slow: hd3_db_range0, supply_ua_per_us
     - -41.58, 1.287
     - -41.28, 1.309
     - -41.14, 1.332
     - -40.45, 1.260
   * - slow: noise_factor_range0 (-20 C)
     - 4.06
     - 3.86
     - 3.79
     - 3.76
   * - fast: margin_pair, margin_fold
     - 1.812, 1.579
     - 1.858, 1.626
     - 1.882, 1.782
     - 1.788, 1.562
   * - fast: hd3_db_range0, supply_ua_per_us
     - -47.12, 1.700
     - -46.48, 1.740
     - -46.15, 1.829
     - -45.89, 1.673
   * - fast_cold_low_supply: margin_pair, margin_fold, hd3_db_range0
     - 1.346, 1.171, -40.87
     - 1.362, 1.185, -40.11
     - not run
     - 1.311, 1.139, -39.32

Every attempt lowered the schematic noise by 5 to 6%, but in each the top pmos runs closer to triode, so the folded node loses about 2% of the signal current and the trim search moves up one code. The slow corner at 85 C then trims to code 15, the end of the span, and the extra code costs current. Attempt 1 raises the power at tt by 0.7 mW. Attempt 2 raises it by 1.05 mW, because the wider folded sinks no longer copy the unit sink away from the slow corner (margin_fold 1.78 at fast), and gains only 1% of noise over attempt 1. Attempt 3 brings the power back within 0.1 mW of the unchanged design, but the cell's HD3 at slow falls to -40.45 dB and at fast_cold_low_supply to -39.32 dB, against the cell budget of -42 dB, while its noise is no lower than attempt 1's. The extracted equaliser was not simulated for any attempt.

Result
------

No attempt on the cell lowered the noise at equal supply power without losing the trim span's last code at the slow corner, 85 C, or the cell's HD3, and this note first concluded that the row was out of reach. That conclusion looked only at the cell and missed the node impedance levels of the channel. The design solve had left the inductor node nl at 0.76 of the output peak, where its cells gave far more output noise per unit of k than those of any other node. With every node scaled to the common peak the noise bench read 248.38 and 245.51 uV on the unchanged cell (slow, 85 C, code 13, extracted equaliser), and the row was met (doc/noise-node-levels.rst).

The headroom fix of doc/failures/cascode-headroom.rst then raised the cell's noise factor by about 6% and the noise to 278.1 and 273.8 uV on the old solve. The design solve with nl at the common swing, every node at the output's peak and one unit of k at 163 uS instead of 155 uS (projected 15.44 mW at tt against the 16 mW row) brings it back under the limit: 245.34 and 241.79 uV at code 14 (``signoff sim signoff/dontdroop.toml noise --corner slow --at temp=85`` on commit 8a11c2a, extracted equaliser).
