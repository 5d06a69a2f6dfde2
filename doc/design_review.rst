Design review
=============

The plan was reviewed before design work against the specification alone, by working concrete cases through it. Each finding below was fixed in the plan. The last column names the test or run that covers it, and says so where that test or run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At 1 Vpp out each ladder node swings 0.5 V peak differential, so each side must deliver G x 0.25 V. The first budget gave less, the cells clipped (THD near -20 dB), and sizing them for -40 dB cost 21 to 25 mW.
     - serious
     - Each cell is budgeted from its peak signal current after trim, with pair and folded-branch margins of 1.4 and 1.1, moderate inversion and gm Rs/2 of 2 to 3.
     - transconductor bench (HD3 against supply current, margins), then the thd, power and noise rows
   * - R2
     - Trimming on the gain at fb against fb/10 has no zero, because fb sits in the ladder's last ripple trough, so the search picked a code 2 to 5% fast and the stopband fell below 30 dB.
     - serious
     - Trim on the gain at 1.5 fb against fb/10, nearest the ideal cascade (-7.53 dB), by bisection.
     - tests/test_trim_search.py runs benches/trim_search.ctl in ngspice on a network whose frequency follows the code, at natural scales 0.70 to 1.40; trim_code and stopband_db from the response bench
   * - R3
     - A servo that trims a reference while the degeneration stays fixed moves gm Rs/2 with the passive corner, so HD3 reached -29 dB at the fast corner and the tail current left the headroom at the slow corner.
     - serious
     - The trim code switches the core resistor and every degeneration together, so gm Rs/2 is fixed.
     - transconductor bench prints gm Rs/2 and tail current at codes 0, 7 and 15; thd at every corner
   * - R4
     - The ladder's inductor node swings 1.96 times the output at fb and overloads the cells that read it.
     - serious
     - The inductor node is scaled to half swing (capacitor doubled, both readers at 2G).
     - job bench prints the peak of every internal node; design.py prints the node peaks against the output
   * - R5
     - The 2 pF and 50 kohm per side load on a summing output terminated by G puts a pole near 1.3 fb, and the load conductance differs between ranges.
     - serious
     - The summing output is terminated by 2G and the design solve absorbs the load pole and conductance in both ranges.
     - tests/test_design.py with a known cell pole and the full load; response bench in both ranges
   * - R6
     - The trim span was too narrow for the fast corner at 27 C and the slow corner at 85 C.
     - minor
     - Linear steps of 3.3% of nominal, span 0.76 to 1.255 with the nominal between codes 7 and 8 (0.785 and codes 6 and 7 before D5).
     - response bench trim_code at every corner, and at slow process and 85 C in ``make crossings`` (doc/crossings.rst); with the nominal between codes 6 and 7, slow process at 85 C trims to 13 but fast process at -20 C reaches code 0, so the span has no code in hand there; the rows flatness_cold_fast and stopband_cold_fast hold the response at that end of the span
   * - R7
     - With the pole Q bounded at 1.0 the fit fell 0.06 dB short of the boost at fb.
     - minor
     - The fit meets 1/sinc exactly at fb with the pole Q bounded at 1.1.
     - tests/test_fit.py (2.516 dB within 0.01 dB)
   * - R8
     - A 16-code scan in every run implied about 2,800 channel AC runs in CI.
     - minor
     - A trim search from the middle code that steps to the code the measured gains point to (two AC runs at tt, three to five at slow and fast, where a bisection took six), time budgets for OP plus AC, the THD transient and CI.
     - timings in doc/timing.rst
   * - R9
     - Start-up was held only in one range and the range change had no bench.
     - minor
     - The start-up row runs at both fs_mhz, and a range-change bench shows the 20 us settling.
     - startup bench at both fs_mhz; the range_change bench and its own row
   * - R10
     - One phase-margin figure cannot hold six loops.
     - note
     - The stability bench prints phase_margin_deg once per loop (each judged) and a named figure per loop.
     - stability bench
   * - R11
     - An unconstrained minimax fit converges to a pole Q near 8 with a 23 dB peak at 2.4 fb.
     - serious
     - The pole Q is bounded and the fit is global with a fixed seed.
     - tests/test_fit.py (gain above 2.5 fb below 3 dB)
   * - R12
     - Isolated CMFB fixtures with inputs at vcm hid v2's loop through v1 and its phase advance's lag; in the channel v2 read 42.3 degrees.
     - costs margin
     - Loops broken in the channel; v2's phase-advance capacitance cut to a quarter (doc/failures/cmfb-v2-loop-in-channel.rst).
     - stability bench
   * - R13
     - A code found at 27 C, 3.3 V and held to slow, -20 C, 3.6 V, 27 MS/s reads 30.00 dB of stopband.
     - costs margin
     - The datasheet holds each row at the code found at its temperature and supply.
     - datasheet
   * - C1
     - A constant-gm core's current falls by 0.59 to 0.71 from 85 C to -20 C at fixed G, so margins set at the fast corner (85 C) leave the cells clipping below 1 Vpp at fast process and -20 C.
     - serious
     - The pair and folded-branch margins are set at fast process and -20 C. The folded branch carries 2.2 unit currents against 2.4 for each tail, and one unit of k is 155 uS at 27 MS/s.
     - the row thd_cold_fast of signoff/dontdroop.toml (fast process, -20 C, both ranges); ``make crossings`` prints the cell's margins at ff, -20 C at 3.0 and 3.6 V (doc/crossings.rst) and runs the channel's thd bench at ff, -20 C, 3.0 V
   * - C2
     - A 10 us supply ramp injects about 0.3 uA per pF into the bias lines, which can start a core whose start-up branch is weak or miswired, so the start-up row cannot tell such a core from a good one.
     - serious
     - The start-up bench also releases the core from a forced zero-current state at full static supply with no kick, and prints the settled core current against its expected value.
     - the rows startup_static and startup_static_current of signoff/dontdroop.toml, at every corner in both ranges, and the startup bench at every crossing (doc/crossings.rst)
   * - F1
     - At fast process, -20 C and a low trim code the cell's I/gm is lowest, and at 1.5 uA/uS the folded branch keeps only 1.01 to 1.07 of the peak signal current.
     - serious
     - The cell draws 1.47 uA per uS at tt (folded branch 2.2 units, top source 4.6). The first cut drew 1.38 and printed a branch margin of 1.01 at ff, -20 C, 3.0 V (doc/failures/folded-branch-margin.rst).
     - ``make crossings``: the transconductor bench prints margin_pair and margin_fold at fast_cold and fast_cold_low_supply (at least 1.34 and 1.16)
   * - F2
     - Noise at the slow corner and 85 C exceeds 250 uV at 170 uS with a noise factor of 4.
     - serious
     - A noise factor of at most 3.4 and G near 160 uS. The cell reaches 3.9 to 4.3, and G is held at 155 uS per unit of k. That does not close the row, see F5.
     - the noise row at slow, 85 C; ``make crossings`` prints the cell's noise_factor at slow_hot, where it misses the 3.4 budget (doc/crossings.rst)
   * - F3
     - With F1's current, 16 mW allows G of at most 162 uS, where a noise factor of 4 gives 270 uV, so power, noise and margin did not close together.
     - serious
     - One unit of k is 155 uS with 1.47 uA/uS. Power closes with 8% to spare, noise does not (F5).
     - the power row at tt and the noise row at slow, 85 C
   * - F4
     - The load compensation followed the range, so at 13.5 MS/s the dc gain was 0.947 and the input and n3 swung 5% above the output.
     - serious
     - A fixed load slice (xel, its range pin tied low) carries the 50 kohm per side at the same G in both ranges.
     - tests/test_design.py (test_the_load_slice_does_not_double_with_the_range and test_solve_keeps_the_output_termination_and_dc_gain_in_both_ranges); the job bench's node peaks
   * - F5
     - The noise bench swept 20 points a decade from 1 kHz and stopped on the last point below fb (0.91 fb), where the density rises fastest. It read 241.6 uV, while up to fb the noise is 261.4 uV at 13.5 MS/s, slow corner, 85 C.
     - serious
     - The noise and psrr benches place their sweeps so that the last point falls on fb, and stop if it does not. The noise row was then unmet, and three attempts on the cell at equal power did not close it (doc/failures/noise-band-edge.rst). The node levels of the design solve met it later (doc/noise-node-levels.rst): 245.66 / 242.31 uV in the clean-clone run of db5e686.
     - the noise row at slow, 85 C; the model's noise_uv figure, which integrates to fb, at every corner
   * - M1
     - The model built the drawn equaliser from the schematic cell and the extraction's wiring per net. Its band-edge gain read 0.23 dB below the transistors' at fast, 13.5 MS/s, because the drawn cells' excess phase differs from the schematic's.
     - serious
     - The model bench measures the drawn equaliser at the channel's trim code as a linear four-port and stamps it into the network, while the ladder stays built from cells (doc/failures/model-drawn-equaliser.rst).
     - the model_agreement row at every corner in both ranges; tests/test_model.py checks that the four-port of a cell-built equaliser gives back the same channel
   * - D1
     - At ss, wcs, 3.0 V, 85 C and code 13 the pmos cascodes were 32 mV below saturation at rest and 264 mV below it at the +0.25 V output peak, because pcas was made from vdd and fell to 0.55 V there. The channel's THD with its output levelled to 1.00 Vpp was -39.11 dB at 13.5 MS/s.
     - serious
     - pcas comes from a replica of the cascode whose source sits on a tap at 0.785 of the supply, above vcm by the output peak and the cascode's saturation voltage. The cascodes (96u/0.8u), top sources (16u/1u under 17 kohm) and their switches were resized for 0.2 V more room, and ncas is a diode over 40 kohm (doc/failures/cascode-headroom.rst).
     - the own row cell_headroom: the transconductor bench finds the code that the channel trims to and prints each current source's and cascode's margin at it and the next code with the outputs at vcm +-0.25 V, at every corner and, by ``make crossings``, every crossing; the own rows thd_hot_slow and thd_hot_fast_low_supply
   * - D2
     - The noise row missed by 11 uV. The design solve had left the inductor node nl at 0.76 of the output peak, so its cells gave far more noise per unit of k than the others, and the earlier note on the row tried only changes to the cell.
     - serious
     - The design solve scales every node to the output's peak (nl included) and chooses each node's impedance level from its noise share per unit of k, keeping the quietest levels that hold the flatness (doc/noise-node-levels.rst). One unit of k is 163 uS, which buys back the noise that the headroom of D1 costs, within the power row.
     - the noise row at slow, 85 C with the extracted equaliser; tests/test_design.py (the noise split against a closed form, the square-root rule in both orders, a level change that keeps the response); spice/design.param prints the split
   * - D3
     - The thd bench fixed its input at 0.25 V per side and never checked the output. Where the cells compress (slow, 85 C) the output fell to about 0.94 Vpp and the bench read low.
     - serious
     - The bench levels its drive from the gain at 1 MHz, runs a second transient when the output misses 1.00 Vpp by more than 0.5%, prints output_vpp and stops with an error below 0.99 Vpp.
     - the own rows thd_level, thd_level_cold_fast, thd_level_hot_slow and thd_level_hot_fast_low_supply; tests/test_thd_level.py runs the levelling in ngspice on a stage of known gain and compression
   * - D4
     - PSRR is held at the typical corner alone with 1.2 dB of margin, set by the drawn equaliser's uneven coupling of its differential nets to vdd and the bias lines.
     - costs margin
     - Each cell of the equaliser is placed and routed as the mirror image of itself, the capacitor array's p and n units are mirror images, and the top channel's pairs run side by side with neighbours of their own span (doc/failures/equaliser-shielded-routing.rst). Inside the cells, the input quads, the source nodes' levels, the side-2 branch resistors and the split trim switches were made mirror images too, so all 173 pairs are within the bound (doc/failures/equaliser-inner-pairs.rst). The worst sample rose from 42.73 to 48.24 dB at tt, and now reads 49.00 / 50.59 dB at tt, 52.10 / 48.80 dB at slow and 49.81 / 51.76 dB at fast (commit 574548b), where it read 40.96 dB at 13.5 MS/s before the cells were balanced.
     - ``make coupling`` (per-side coupling of every pair from the extraction, tests/test_coupling.py); the psrr row at tt; ``make psrr-corners`` runs the 16 samples at slow and fast too (doc/results/psrr-corners.rst)
   * - D5
     - Fast process at -20 C trimmed to code 0, with no code in hand.
     - costs margin
     - The fixed degeneration fraction is 0.76 of nominal in the cell and the core, so the nominal lies between codes 7 and 8.
     - trim_code from the response bench at every corner, and at every crossing by ``make crossings`` (codes 1 to 14)
   * - D6
     - CI took 40 min 25 s against its 30 min aim, mostly in the job bench at 13.5 MS/s and the gmin stepping of every operating point of the extracted channel.
     - costs time
     - The channel's operating points skip the direct Newton attempt and take shorter gmin steps, and the trim search sets the code by ``alter`` without parsing the channel again. The search starts at code 7 and steps to the code that the measured gains point to, two AC runs at tt and three or four at slow and fast against six. The model's four-port runs save only their port currents, the job transient ends after three periods of its low tone and analyses the last, the thd transient settles for two cycles, and CI runs the two configurations, the tests and the coupling check side by side. Starting an operating point from the last was tried and does not work in ngspice. The clean-clone CI run of commit db5e686 took 28 min 20 s, against 40 min 7 s for a670df9 and 89 min 54 s before the first cuts.
     - doc/timing.rst records the bench times and each clean-clone CI run
   * - E1
     - The trim changes the cells' high-frequency response by bit pattern, not by code. An off branch leaves its two rppd halves hanging on the source nodes, so at k = 0.32 G(20 MHz)/G(0) jumps 5.6% from code 7 to code 8, the channel's trim criterion hardly moves there, and the equaliser's boost spreads about 0.4 dB over the corners.
     - serious
     - A string of segments shorted by the trim switches, with the same capacitance at every code (doc/trim-string.rst). Built and measured on one cell on branch even-trim, and the equaliser drawn with it on branch layout-string (DRC clean, LVS match, every pair within the coupling bound); not yet merged: the first design solve on it reached 0.51 dB of flatness against 0.31 dB on main, and the boost read 3.08 dB at tt against its row's 2.82 dB.
     - Not yet run: the cell's G(fb)/G(0) over all 16 codes at the smallest k and k = 1, the channel's trim criterion over all 16 codes, and the boost row at every corner. A scratch deck measured the cell (doc/trim-string.rst).
   * - E2
     - The response and thd benches were not run at the crossings on the balanced equaliser, and the trim codes will move with the fix of E1.
     - costs margin
     - ``make crossings`` again once the trim network changes, with the response and thd benches.
     - Not yet run.
   * - E3
     - layout/equaliser.py is 872 lines, and part of it assembles rows with channels and risers for any block.
     - style
     - One short script for each drawn block, with the cells drawn once and placed by fixed rows and track lists.
     - Due when the next block is drawn. The script is 860 lines with the trim string on branch even-trim.
   * - E4
     - The job bench's node v2 peaks at 0.49 to 0.60 of the output at every corner, where the solve aims at 0.95, and v2 holds about a sixth of the cells' output noise.
     - costs margin
     - Find where the solve places v2's peak and judge the swings over the band that the signal occupies.
     - Not yet done.
   * - E5
     - The models report of signoff labels every row as schematic, though the channel benches simulate the equaliser's extraction.
     - tool
     - The results pages and the README say which blocks are extracted.
     - doc/results/dontdroop.rst
   * - T1
     - The master integrator's own offset, about 2.8 to 4.0 mV, is about two trim steps at a practical master capacitor.
     - serious
     - Chop the master, swapping its input and output connections halfway through the integration.
     - Not built: the tuning loop does not exist yet.
   * - T2
     - The reference reaches the master through its reset switch, so the integration starts from an offset of a few per cent that moves with the switch's resistance.
     - serious
     - A hold state in which the reference is shorted, released on the edge that ends reset.
     - Not built.
   * - T3
     - A search that starts before the bias is up, or soon after pd, decides on a half-biased master and can end at code 15.
     - serious
     - A ready flag from the bias core and its lines, and pd, reach the tuning logic, which waits for ready and restarts on pd release.
     - Not built.
   * - T4
     - The plan counted 17.2 G-units where the solved network has 18.5, so its power figure was low.
     - serious
     - Budgets taken from the measured cell and the solved network; the design solve prints the G-unit sum and the projected power.
     - spice/design.param's printout and the power row
   * - T5
     - The tuned rows as planned would take about 380 CPU-minutes, far beyond CI.
     - serious
     - The tuned job starts from a static supply with a PWL staircase, and the code rows run on a deck of the tuning blocks with the channel's line loads lumped.
     - Not built.
