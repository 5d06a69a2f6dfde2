Corner crossings
================

The locked corners move transistors, passives, supply and temperature together. Before the corners count as closed, each block's own bench (transconductor, cmfb, bias and startup) is run once at the crossings that the specification's ranges allow but no locked corner reaches, and the channel's response and thd benches at the crossings where the trim span or the headroom is tightest. These runs are not part of CI. ``make crossings`` runs them through crossings/crossings.toml, which includes signoff/dontdroop.toml and adds the crossing corners, and then writes the results section of this page. Every run has its own folder under build/crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 8 7 9 16 38

   * - crossing
     - process
     - supply
     - temperature
     - passives (res, cap, hbt)
     - purpose
   * - slow_mos_cold
     - ss
     - 3.0 V
     - -20 C
     - typical
     - Slow, cold transistors at the low supply while the trim stays near its typical code, so the cell runs at nominal current with the least headroom.
   * - fast_hot_low_supply
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - Fast and hot at the low supply, where the bias core runs at its highest current with the least supply.
   * - fast_cold_low_supply
     - ff
     - 3.0 V
     - -20 C
     - bcs
     - Fast and cold, where a constant-gm core gives the lowest I/gm and so the smallest current margins, at the low supply.
   * - fast_cold
     - ff
     - 3.6 V
     - -20 C
     - bcs
     - The same at the fast corner's own supply.
   * - slow_mos_fast_passives
     - ss
     - 3.3 V
     - 27 C
     - bcs, bcs, typical
     - Fast passives trim the code down while slow transistors need the most overdrive.
   * - fast_mos_slow_passives
     - ff
     - 3.3 V
     - 27 C
     - wcs, wcs, typical
     - Slow passives trim the code up on fast transistors.
   * - slow_hot
     - ss
     - 3.0 V
     - 85 C
     - wcs
     - The largest RC product, at the top of the trim span. The noise factor is held here.

Targets
-------

The crossings hold the cell to its design budgets after trim, at the transconductor bench's own code (the code that brings G nearest nominal). The margins are held at fast process and -20 C, as finding C1 of the design review sets them. Each figure is printed once for each range (suffix range0 for 13.5 MS/s and range1 for 27 MS/s).

.. list-table::
   :header-rows: 1
   :widths: 30 30 15 25

   * - quantity
     - figure
     - target
     - crossings
   * - pair current against peak signal current
     - transconductor margin_pair_range0/1
     - at least 1.25
     - fast_cold_low_supply, fast_cold
   * - folded-branch current against peak signal current
     - transconductor margin_fold_range0/1
     - at least 1.1
     - fast_cold_low_supply, fast_cold
   * - HD3 at 0.5 V peak differential input
     - transconductor hd3_db_range0/1
     - at most -42 dB
     - every crossing
   * - margin above saturation of every current source and cascode, outputs at vcm +-0.25 V
     - transconductor saturation_margin_mv (row cell_headroom)
     - at least 50 mV
     - every crossing
   * - noise factor
     - transconductor noise_factor_range0/1
     - at most 3.4
     - slow_hot
   * - channel trim code and rows
     - response trim_code, flatness_db, stopband_db
     - trimmed, rows met
     - slow_hot
   * - channel THD
     - thd thd_db
     - at most -40 dB
     - fast_cold_low_supply, slow_mos_cold
   * - bias start-up
     - startup settle_static_us, core_ratio_static, core_ratio_ramp; bias core_ua_code0/7/15
     - settled, core current within 10% of its expected value
     - every crossing

Noise factor
------------

The transconductor bench runs ``.noise`` on the cell at its trimmed code with both inputs held by their sources. The per-side output noise density is taken as half the density of the differential output current, because the two sides' noise is uncorrelated, and is averaged over 100 kHz to the band edge (5.5 MHz in range 0, 11 MHz in range 1). The noise factor is that average divided by 4kT·G, with G the per-side transconductance that the bench measures at 100 kHz and T the simulator's temperature, which the bench prints as noise_temp_c_range0/1. The bench keeps ngspice's default sparse solver, because KLU breaks ``.noise``.

A hand estimate at tt, 27 C and code 7 (gm·Rs/2 = 2.7, G = 101 µS, a thermal-noise factor of 0.7 for every device) gives 0.2 from the pair, 0.9 from the degeneration, 0.6 from the tail sinks, 0.75 from the folded-branch sinks and 1.1 from the top sources. These terms include the body effect of the pair and of the sinks, which raises each resistor's share by about 1.4. Flicker noise above 100 kHz adds about 5%, for a total of about 3.7. ``signoff sim signoff/dontdroop.toml transconductor --corner tt`` printed noise_factor_range0 = 3.96 and noise_factor_range1 = 3.88 for the cell of that estimate, whose folded branch carried 1.9 units. With 2.2 units the same command prints 4.17 and 4.08 at code 6. The degenerated current sources give about two thirds of the total.

Cell headroom
-------------

The transconductor bench also finds the code that the channel trims to at the crossing (G at nominal times the measured corner factor of a 20 µm cap_cmim) and prints, at that code and the next, each current source's and cascode's margin above its saturation voltage with the outputs held at vcm ± 0.25 V (margin_top, margin_pcas, margin_ncas, margin_fold_sink, margin_tail_sink, and their minimum saturation_margin_mv, which the row cell_headroom holds at 50 mV or more). In the run below the smallest margin is 60.1 mV, for the top sources at slow_hot (trim_code_channel 14 to 15), with the pcas cascodes at 65.4 mV and the tail sinks at 73.1 mV there. Everywhere else it is 81.8 mV or more, the folded sinks at fast_cold_low_supply being the lowest.

Runs and misses
---------------

The transconductor, cmfb, bias and startup benches ran at all seven crossings, the response bench at slow_mos_fast_passives and fast_mos_slow_passives, and the thd bench at slow_mos_cold and fast_cold_low_supply, on commit 8e59b2c and the docs-only commits after it (``make build/crossings/CROSSING/BENCH/status``, schematic ladder and bias, extracted equaliser). These 32 runs make up the generated section below. Each response and thd run also runs the points at which the own rows place the bench (temp = -20 C, temp = 85 C, vdd = 3.0 V), and the section lists them with their settings. At the crossing's own point:

- response, flatness / stopband at 13.5 / 27 MS/s: slow_mos_fast_passives 0.2535 / 0.3336 dB and 35.55 / 34.13 dB (code 2); fast_mos_slow_passives 0.2870 / 0.3350 dB and 34.86 / 33.50 dB (code 13).
- thd at 1 Vpp levelled output: slow_mos_cold -45.12 / -49.36 dB (0.997 / 0.998 Vpp, codes 8 / 7); fast_cold_low_supply -42.11 / -47.82 dB (0.995 / 0.998 Vpp, codes 1 / 2). The 13.5 MS/s figure at fast_cold_low_supply is the thinnest THD margin seen anywhere, 2.1 dB.

The response and thd benches at the other crossings ran on commit eabb958, whose circuits and benches are those of 8e59b2c. Their folders were not kept, so they are not in the generated section, and their figures were read from each run's post.log and run.log:

- response, flatness / stopband at 13.5 / 27 MS/s: slow_hot 0.3738 / 0.4099 dB and 37.03 / 35.19 dB (code 14); fast_hot_low_supply 0.2962 / 0.3464 dB and 36.66 / 35.00 dB (code 2); fast_cold_low_supply 0.3434 / 0.2872 dB and 37.94 / 31.85 dB (codes 1 / 2); fast_cold 0.2905 / 0.3092 dB and 35.41 / 34.35 dB (code 1); slow_mos_cold 0.3375 / 0.3627 dB and 33.45 / 35.96 dB (codes 8 / 7).
- thd at 1 Vpp levelled output: slow_hot -52.53 / -57.09 dB (0.998 / 0.999 Vpp, code 14); fast_hot_low_supply -48.63 / -53.67 dB (0.998 / 0.999 Vpp, code 2).

Every trim code lies within 1 to 14. All these runs used the equaliser as drawn before commit a670df9, which redrew it with mirrored cells at about the same wiring per node (doc/failures/equaliser-shielded-routing.rst). The ladder, bias and cells are unchanged, so the block benches hold, but the channel's response and thd benches were not run again at the crossings on the redrawn equaliser. Its cells were later balanced inside (doc/failures/equaliser-inner-pairs.rst) and the design solved again on that extraction, which moved every k by 0.2% or less, and no crossing run was repeated on that design. Not run at the crossings: the thd bench at fast_cold, slow_mos_fast_passives and fast_mos_slow_passives, where neither the headroom nor the trim span is at an end, because each thd crossing takes about an hour of one core with its own rows' points.

The cell misses two of its own budgets, while the rows that they serve are met in CI.

- HD3 at 0.5 V peak is -40.6 dB at fast_cold_low_supply and -41.7 dB at slow_mos_cold (range 1) against the cell budget of at most -42 dB.
- The noise factor is 4.26 / 4.17 (range 0 / 1) at slow_hot and 4.17 to 4.76 at every crossing against the budget of at most 3.4. The headroom that the saturated cascodes and top sources take costs about 6% over the earlier cell (doc/failures/cascode-headroom.rst), and the design solve makes the noise row up with the node levels and one unit of k at 163 µS (doc/noise-node-levels.rst).

The folded-branch margin is at least 1.15 and the pair margin at least 1.27 (both at fast_cold_low_supply). The bias and startup benches settle where they ran.

.. generated by python -m dontdroop.crossings; edit only above this line

Results
-------

This section was generated by ``python -m dontdroop.crossings``, the last step of ``make crossings``, from the logs of the runs below. Each run was made from the project's root by the command listed with it, and keeps its folder under build/crossings.

.. code-block:: console

   signoff sim crossings/crossings.toml bias --corner fast_cold --out build/crossings/fast_cold/bias -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_cold --out build/crossings/fast_cold/cmfb -j 1
   signoff sim crossings/crossings.toml startup --corner fast_cold --out build/crossings/fast_cold/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_cold --out build/crossings/fast_cold/transconductor -j 1
   signoff sim crossings/crossings.toml bias --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/bias -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/cmfb -j 1
   signoff sim crossings/crossings.toml startup --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/startup -j 1
   signoff sim crossings/crossings.toml thd --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/thd -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/transconductor -j 1
   signoff sim crossings/crossings.toml bias --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/bias -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/cmfb -j 1
   signoff sim crossings/crossings.toml startup --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/transconductor -j 1
   signoff sim crossings/crossings.toml bias --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/bias -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/cmfb -j 1
   signoff sim crossings/crossings.toml response --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/response -j 1
   signoff sim crossings/crossings.toml startup --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/transconductor -j 1
   signoff sim crossings/crossings.toml bias --corner slow_hot --out build/crossings/slow_hot/bias -j 1
   signoff sim crossings/crossings.toml cmfb --corner slow_hot --out build/crossings/slow_hot/cmfb -j 1
   signoff sim crossings/crossings.toml startup --corner slow_hot --out build/crossings/slow_hot/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner slow_hot --out build/crossings/slow_hot/transconductor -j 1
   signoff sim crossings/crossings.toml bias --corner slow_mos_cold --out build/crossings/slow_mos_cold/bias -j 1
   signoff sim crossings/crossings.toml cmfb --corner slow_mos_cold --out build/crossings/slow_mos_cold/cmfb -j 1
   signoff sim crossings/crossings.toml startup --corner slow_mos_cold --out build/crossings/slow_mos_cold/startup -j 1
   signoff sim crossings/crossings.toml thd --corner slow_mos_cold --out build/crossings/slow_mos_cold/thd -j 1
   signoff sim crossings/crossings.toml transconductor --corner slow_mos_cold --out build/crossings/slow_mos_cold/transconductor -j 1
   signoff sim crossings/crossings.toml bias --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/bias -j 1
   signoff sim crossings/crossings.toml cmfb --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/cmfb -j 1
   signoff sim crossings/crossings.toml response --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/response -j 1
   signoff sim crossings/crossings.toml startup --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/transconductor -j 1

Every run exited with status 0 and left a complete log.

======================  ===============================  ==========================  ===========
crossing                bench                            figure                      value
======================  ===============================  ==========================  ===========
fast_cold               bias                             core_ua_code0               11.4938
fast_cold               bias                             core_ua_code15              23.74
fast_cold               bias                             core_ua_code6               16.0171
fast_cold               bias                             supply_ua                   135.484
fast_cold               bias                             tail_v                      1.15136
fast_cold               bias                             ncas_v                      1.63371
fast_cold               bias                             pcas_v                      1.68274
fast_cold               bias                             vcm_v                       2.08768
fast_cold               bias                             bias_v_range0               1.14653
fast_cold               bias                             startup_fraction            9.08089E-11
fast_cold               bias                             bias_v_range1               1.14653
fast_cold               cmfb                             offset_range0_mv            0.428537
fast_cold               cmfb                             supply_range0_ua            33.7828
fast_cold               cmfb                             cell_supply_range0_ua       155.168
fast_cold               cmfb                             vcm_range0_v                2.08768
fast_cold               cmfb                             offset_vcm_1p55_range0_mv   -3.33509
fast_cold               cmfb                             offset_vcm_1p95_range0_mv   -0.312496
fast_cold               cmfb                             cm_gain_range0              0.817162
fast_cold               cmfb                             sense_error_range0_mv       1.34464
fast_cold               cmfb                             cin_ff_per_k_range0         90.809
fast_cold               cmfb                             cin_ff_fixed_range0         12.0839
fast_cold               cmfb                             offset_range1_mv            0.428538
fast_cold               cmfb                             supply_range1_ua            33.7828
fast_cold               cmfb                             cell_supply_range1_ua       310.336
fast_cold               cmfb                             vcm_range1_v                2.08768
fast_cold               cmfb                             offset_vcm_1p55_range1_mv   -3.33511
fast_cold               cmfb                             offset_vcm_1p95_range1_mv   -0.312495
fast_cold               cmfb                             cm_gain_range1              0.817162
fast_cold               cmfb                             sense_error_range1_mv       1.34464
fast_cold               cmfb                             cin_ff_per_k_range1         90.809
fast_cold               cmfb                             cin_ff_fixed_range1         12.0839
fast_cold               cmfb                             sense_error_mv              1.34464
fast_cold               startup (fs_mhz=13.5)            core_expected_ua            16.0171
fast_cold               startup (fs_mhz=13.5)            settle_ramp_us              0
fast_cold               startup (fs_mhz=13.5)            core_ratio_ramp             0.999997
fast_cold               startup (fs_mhz=13.5)            startup_fraction_ramp       9.08089E-11
fast_cold               startup (fs_mhz=13.5)            settle_us                   0
fast_cold               startup (fs_mhz=13.5)            settle_static_us            0.122779
fast_cold               startup (fs_mhz=13.5)            core_ratio_static           0.999997
fast_cold               startup (fs_mhz=13.5)            startup_fraction_static     9.08089E-11
fast_cold               startup (fs_mhz=13.5)            startup_standing_fraction   0.10647
fast_cold               startup (fs_mhz=13.5)            settle_us                   0.122779
fast_cold               startup (fs_mhz=27)              core_expected_ua            16.0171
fast_cold               startup (fs_mhz=27)              settle_ramp_us              0
fast_cold               startup (fs_mhz=27)              core_ratio_ramp             0.999997
fast_cold               startup (fs_mhz=27)              startup_fraction_ramp       9.08089E-11
fast_cold               startup (fs_mhz=27)              settle_us                   0
fast_cold               startup (fs_mhz=27)              settle_static_us            0.122779
fast_cold               startup (fs_mhz=27)              core_ratio_static           0.999997
fast_cold               startup (fs_mhz=27)              startup_fraction_static     9.08089E-11
fast_cold               startup (fs_mhz=27)              startup_standing_fraction   0.10647
fast_cold               startup (fs_mhz=27)              settle_us                   0.122779
fast_cold               transconductor                   gmrs_code0                  2.88743
fast_cold               transconductor                   tail_ua_code0               28.1989
fast_cold               transconductor                   supply_ua_code0             109.238
fast_cold               transconductor                   hd3_db_code0                -40.8227
fast_cold               transconductor                   gmrs_code6                  2.78565
fast_cold               transconductor                   tail_ua_code6               38.8772
fast_cold               transconductor                   supply_ua_code6             149.674
fast_cold               transconductor                   hd3_db_code6                -43.3078
fast_cold               transconductor                   gmrs_code15                 2.68266
fast_cold               transconductor                   tail_ua_code15              57.0946
fast_cold               transconductor                   supply_ua_code15            218.728
fast_cold               transconductor                   hd3_db_code15               -46.1118
fast_cold               transconductor                   trim_code_range0            3
fast_cold               transconductor                   g_us_range0                 100.232
fast_cold               transconductor                   cin_ff_range0               91.0698
fast_cold               transconductor                   pole_mhz_range0             418.691
fast_cold               transconductor                   supply_ua_range0            128.878
fast_cold               transconductor                   supply_ua_per_us_range0     1.2858
fast_cold               transconductor                   margin_pair_range0          1.33237
fast_cold               transconductor                   margin_fold_range0          1.19563
fast_cold               transconductor                   cmc_v_range0                2.43696
fast_cold               transconductor                   noise_factor_range0         4.76362
fast_cold               transconductor                   noise_temp_c_range0         -20
fast_cold               transconductor                   gout_us_range0              0.016361
fast_cold               transconductor                   cout_ff_range0              64.2395
fast_cold               transconductor                   hd3_db_range0               -42.1496
fast_cold               transconductor                   cap_factor_range0           0.900383
fast_cold               transconductor                   trim_code_channel_range0    0
fast_cold               transconductor                   margin_top_mv_range0        464.289
fast_cold               transconductor                   margin_pcas_mv_range0       302.354
fast_cold               transconductor                   margin_ncas_mv_range0       1144.64
fast_cold               transconductor                   margin_fold_sink_mv_range0  85.4752
fast_cold               transconductor                   margin_tail_sink_mv_range0  743.507
fast_cold               transconductor                   saturation_margin_mv        85.4752
fast_cold               transconductor                   trim_code_range1            3
fast_cold               transconductor                   g_us_range1                 200.459
fast_cold               transconductor                   cin_ff_range1               102.8
fast_cold               transconductor                   pole_mhz_range1             415.093
fast_cold               transconductor                   supply_ua_range1            255.59
fast_cold               transconductor                   supply_ua_per_us_range1     1.27502
fast_cold               transconductor                   margin_pair_range1          1.3324
fast_cold               transconductor                   margin_fold_range1          1.19566
fast_cold               transconductor                   cmc_v_range1                2.4406
fast_cold               transconductor                   noise_factor_range1         4.67017
fast_cold               transconductor                   noise_temp_c_range1         -20
fast_cold               transconductor                   gout_us_range1              0.0326967
fast_cold               transconductor                   cout_ff_range1              64.9901
fast_cold               transconductor                   hd3_db_range1               -42.141
fast_cold               transconductor                   cap_factor_range1           0.900383
fast_cold               transconductor                   trim_code_channel_range1    0
fast_cold               transconductor                   margin_top_mv_range1        468.076
fast_cold               transconductor                   margin_pcas_mv_range1       301.875
fast_cold               transconductor                   margin_ncas_mv_range1       1144.64
fast_cold               transconductor                   margin_fold_sink_mv_range1  85.4752
fast_cold               transconductor                   margin_tail_sink_mv_range1  743.498
fast_cold               transconductor                   saturation_margin_mv        85.4752
fast_cold_low_supply    bias                             core_ua_code0               10.7946
fast_cold_low_supply    bias                             core_ua_code15              22.442
fast_cold_low_supply    bias                             core_ua_code6               15.0902
fast_cold_low_supply    bias                             supply_ua                   121.696
fast_cold_low_supply    bias                             tail_v                      1.13062
fast_cold_low_supply    bias                             ncas_v                      1.5838
fast_cold_low_supply    bias                             pcas_v                      1.26826
fast_cold_low_supply    bias                             vcm_v                       1.73973
fast_cold_low_supply    bias                             bias_v_range0               1.12553
fast_cold_low_supply    bias                             startup_fraction            5.85948E-11
fast_cold_low_supply    bias                             bias_v_range1               1.12553
fast_cold_low_supply    cmfb                             offset_range0_mv            -2.0528
fast_cold_low_supply    cmfb                             supply_range0_ua            31.854
fast_cold_low_supply    cmfb                             cell_supply_range0_ua       145.896
fast_cold_low_supply    cmfb                             vcm_range0_v                1.73973
fast_cold_low_supply    cmfb                             offset_vcm_1p55_range0_mv   -3.62136
fast_cold_low_supply    cmfb                             offset_vcm_1p95_range0_mv   -0.745776
fast_cold_low_supply    cmfb                             cm_gain_range0              0.815402
fast_cold_low_supply    cmfb                             sense_error_range0_mv       1.20544
fast_cold_low_supply    cmfb                             cin_ff_per_k_range0         90.8207
fast_cold_low_supply    cmfb                             cin_ff_fixed_range0         12.3067
fast_cold_low_supply    cmfb                             offset_range1_mv            -2.0528
fast_cold_low_supply    cmfb                             supply_range1_ua            31.854
fast_cold_low_supply    cmfb                             cell_supply_range1_ua       291.792
fast_cold_low_supply    cmfb                             vcm_range1_v                1.73973
fast_cold_low_supply    cmfb                             offset_vcm_1p55_range1_mv   -3.62136
fast_cold_low_supply    cmfb                             offset_vcm_1p95_range1_mv   -0.745776
fast_cold_low_supply    cmfb                             cm_gain_range1              0.815402
fast_cold_low_supply    cmfb                             sense_error_range1_mv       1.20544
fast_cold_low_supply    cmfb                             cin_ff_per_k_range1         90.8207
fast_cold_low_supply    cmfb                             cin_ff_fixed_range1         12.3067
fast_cold_low_supply    cmfb                             sense_error_mv              1.20544
fast_cold_low_supply    startup (fs_mhz=13.5)            core_expected_ua            15.0902
fast_cold_low_supply    startup (fs_mhz=13.5)            settle_ramp_us              0
fast_cold_low_supply    startup (fs_mhz=13.5)            core_ratio_ramp             0.999997
fast_cold_low_supply    startup (fs_mhz=13.5)            startup_fraction_ramp       5.85948E-11
fast_cold_low_supply    startup (fs_mhz=13.5)            settle_us                   0
fast_cold_low_supply    startup (fs_mhz=13.5)            settle_static_us            0.126084
fast_cold_low_supply    startup (fs_mhz=13.5)            core_ratio_static           0.999997
fast_cold_low_supply    startup (fs_mhz=13.5)            startup_fraction_static     5.85948E-11
fast_cold_low_supply    startup (fs_mhz=13.5)            startup_standing_fraction   0.0761947
fast_cold_low_supply    startup (fs_mhz=13.5)            settle_us                   0.126084
fast_cold_low_supply    startup (fs_mhz=27)              core_expected_ua            15.0902
fast_cold_low_supply    startup (fs_mhz=27)              settle_ramp_us              0
fast_cold_low_supply    startup (fs_mhz=27)              core_ratio_ramp             0.999997
fast_cold_low_supply    startup (fs_mhz=27)              startup_fraction_ramp       5.85948E-11
fast_cold_low_supply    startup (fs_mhz=27)              settle_us                   0
fast_cold_low_supply    startup (fs_mhz=27)              settle_static_us            0.126084
fast_cold_low_supply    startup (fs_mhz=27)              core_ratio_static           0.999997
fast_cold_low_supply    startup (fs_mhz=27)              startup_fraction_static     5.85948E-11
fast_cold_low_supply    startup (fs_mhz=27)              startup_standing_fraction   0.0761947
fast_cold_low_supply    startup (fs_mhz=27)              settle_us                   0.126084
fast_cold_low_supply    thd (fs_mhz=13.5)                trim_code                   1
fast_cold_low_supply    thd (fs_mhz=13.5)                output_vpp                  0.995116
fast_cold_low_supply    thd (fs_mhz=13.5)                thd_db                      -42.1071
fast_cold_low_supply    thd (fs_mhz_13.5_temp=-20)       trim_code                   1
fast_cold_low_supply    thd (fs_mhz_13.5_temp=-20)       output_vpp                  0.995116
fast_cold_low_supply    thd (fs_mhz_13.5_temp=-20)       thd_db                      -42.1071
fast_cold_low_supply    thd (fs_mhz_13.5_temp=85)        trim_code                   2
fast_cold_low_supply    thd (fs_mhz_13.5_temp=85)        output_vpp                  0.997855
fast_cold_low_supply    thd (fs_mhz_13.5_temp=85)        thd_db                      -48.6323
fast_cold_low_supply    thd (fs_mhz_13.5_vdd=3.0)        trim_code                   1
fast_cold_low_supply    thd (fs_mhz_13.5_vdd=3.0)        output_vpp                  0.995116
fast_cold_low_supply    thd (fs_mhz_13.5_vdd=3.0)        thd_db                      -42.1071
fast_cold_low_supply    thd (fs_mhz=27)                  trim_code                   2
fast_cold_low_supply    thd (fs_mhz=27)                  output_vpp                  0.99783
fast_cold_low_supply    thd (fs_mhz=27)                  thd_db                      -47.8218
fast_cold_low_supply    thd (fs_mhz_27_temp=-20)         trim_code                   2
fast_cold_low_supply    thd (fs_mhz_27_temp=-20)         output_vpp                  0.99783
fast_cold_low_supply    thd (fs_mhz_27_temp=-20)         thd_db                      -47.8218
fast_cold_low_supply    thd (fs_mhz_27_temp=85)          trim_code                   2
fast_cold_low_supply    thd (fs_mhz_27_temp=85)          output_vpp                  0.99894
fast_cold_low_supply    thd (fs_mhz_27_temp=85)          thd_db                      -53.6679
fast_cold_low_supply    thd (fs_mhz_27_vdd=3.0)          trim_code                   2
fast_cold_low_supply    thd (fs_mhz_27_vdd=3.0)          output_vpp                  0.99783
fast_cold_low_supply    thd (fs_mhz_27_vdd=3.0)          thd_db                      -47.8218
fast_cold_low_supply    transconductor                   gmrs_code0                  2.75453
fast_cold_low_supply    transconductor                   tail_ua_code0               26.3716
fast_cold_low_supply    transconductor                   supply_ua_code0             102.612
fast_cold_low_supply    transconductor                   hd3_db_code0                -39.1696
fast_cold_low_supply    transconductor                   gmrs_code6                  2.6673
fast_cold_low_supply    transconductor                   tail_ua_code6               36.4682
fast_cold_low_supply    transconductor                   supply_ua_code6             140.913
fast_cold_low_supply    transconductor                   hd3_db_code6                -41.8637
fast_cold_low_supply    transconductor                   gmrs_code15                 2.57846
fast_cold_low_supply    transconductor                   tail_ua_code15              53.7188
fast_cold_low_supply    transconductor                   supply_ua_code15            206.436
fast_cold_low_supply    transconductor                   hd3_db_code15               -44.8859
fast_cold_low_supply    transconductor                   trim_code_range0            3
fast_cold_low_supply    transconductor                   g_us_range0                 98.4093
fast_cold_low_supply    transconductor                   cin_ff_range0               94.283
fast_cold_low_supply    transconductor                   pole_mhz_range0             397.461
fast_cold_low_supply    transconductor                   supply_ua_range0            121.204
fast_cold_low_supply    transconductor                   supply_ua_per_us_range0     1.23163
fast_cold_low_supply    transconductor                   margin_pair_range0          1.27114
fast_cold_low_supply    transconductor                   margin_fold_range0          1.14525
fast_cold_low_supply    transconductor                   cmc_v_range0                1.86114
fast_cold_low_supply    transconductor                   noise_factor_range0         4.74757
fast_cold_low_supply    transconductor                   noise_temp_c_range0         -20
fast_cold_low_supply    transconductor                   gout_us_range0              0.0187423
fast_cold_low_supply    transconductor                   cout_ff_range0              65.5114
fast_cold_low_supply    transconductor                   hd3_db_range0               -40.6133
fast_cold_low_supply    transconductor                   cap_factor_range0           0.900383
fast_cold_low_supply    transconductor                   trim_code_channel_range0    1
fast_cold_low_supply    transconductor                   margin_top_mv_range0        334.336
fast_cold_low_supply    transconductor                   margin_pcas_mv_range0       181.673
fast_cold_low_supply    transconductor                   margin_ncas_mv_range0       800.784
fast_cold_low_supply    transconductor                   margin_fold_sink_mv_range0  81.8364
fast_cold_low_supply    transconductor                   margin_tail_sink_mv_range0  452.31
fast_cold_low_supply    transconductor                   saturation_margin_mv        81.8364
fast_cold_low_supply    transconductor                   trim_code_range1            3
fast_cold_low_supply    transconductor                   g_us_range1                 196.814
fast_cold_low_supply    transconductor                   cin_ff_range1               105.892
fast_cold_low_supply    transconductor                   pole_mhz_range1             393.632
fast_cold_low_supply    transconductor                   supply_ua_range1            240.121
fast_cold_low_supply    transconductor                   supply_ua_per_us_range1     1.22004
fast_cold_low_supply    transconductor                   margin_pair_range1          1.27117
fast_cold_low_supply    transconductor                   margin_fold_range1          1.14527
fast_cold_low_supply    transconductor                   cmc_v_range1                1.86503
fast_cold_low_supply    transconductor                   noise_factor_range1         4.65697
fast_cold_low_supply    transconductor                   noise_temp_c_range1         -20
fast_cold_low_supply    transconductor                   gout_us_range1              0.037442
fast_cold_low_supply    transconductor                   cout_ff_range1              66.3522
fast_cold_low_supply    transconductor                   hd3_db_range1               -40.6032
fast_cold_low_supply    transconductor                   cap_factor_range1           0.900383
fast_cold_low_supply    transconductor                   trim_code_channel_range1    1
fast_cold_low_supply    transconductor                   margin_top_mv_range1        338.138
fast_cold_low_supply    transconductor                   margin_pcas_mv_range1       181.192
fast_cold_low_supply    transconductor                   margin_ncas_mv_range1       800.784
fast_cold_low_supply    transconductor                   margin_fold_sink_mv_range1  81.8364
fast_cold_low_supply    transconductor                   margin_tail_sink_mv_range1  452.302
fast_cold_low_supply    transconductor                   saturation_margin_mv        81.8364
fast_hot_low_supply     bias                             core_ua_code0               13.6717
fast_hot_low_supply     bias                             core_ua_code15              28.5921
fast_hot_low_supply     bias                             core_ua_code6               19.1345
fast_hot_low_supply     bias                             supply_ua                   141.464
fast_hot_low_supply     bias                             tail_v                      1.22391
fast_hot_low_supply     bias                             ncas_v                      1.83613
fast_hot_low_supply     bias                             pcas_v                      1.31193
fast_hot_low_supply     bias                             vcm_v                       1.73976
fast_hot_low_supply     bias                             bias_v_range0               1.21935
fast_hot_low_supply     bias                             startup_fraction            1.41021E-07
fast_hot_low_supply     bias                             bias_v_range1               1.21935
fast_hot_low_supply     cmfb                             offset_range0_mv            -12.8578
fast_hot_low_supply     cmfb                             supply_range0_ua            39.847
fast_hot_low_supply     cmfb                             cell_supply_range0_ua       184.789
fast_hot_low_supply     cmfb                             vcm_range0_v                1.73976
fast_hot_low_supply     cmfb                             offset_vcm_1p55_range0_mv   -15.5569
fast_hot_low_supply     cmfb                             offset_vcm_1p95_range0_mv   -11.1394
fast_hot_low_supply     cmfb                             cm_gain_range0              0.821406
fast_hot_low_supply     cmfb                             sense_error_range0_mv       1.64154
fast_hot_low_supply     cmfb                             cin_ff_per_k_range0         90.8634
fast_hot_low_supply     cmfb                             cin_ff_fixed_range0         12.4397
fast_hot_low_supply     cmfb                             offset_range1_mv            -12.8602
fast_hot_low_supply     cmfb                             supply_range1_ua            39.847
fast_hot_low_supply     cmfb                             cell_supply_range1_ua       369.578
fast_hot_low_supply     cmfb                             vcm_range1_v                1.73976
fast_hot_low_supply     cmfb                             offset_vcm_1p55_range1_mv   -15.5595
fast_hot_low_supply     cmfb                             offset_vcm_1p95_range1_mv   -11.1418
fast_hot_low_supply     cmfb                             cm_gain_range1              0.821406
fast_hot_low_supply     cmfb                             sense_error_range1_mv       1.64154
fast_hot_low_supply     cmfb                             cin_ff_per_k_range1         90.8634
fast_hot_low_supply     cmfb                             cin_ff_fixed_range1         12.4397
fast_hot_low_supply     cmfb                             sense_error_mv              1.64154
fast_hot_low_supply     startup (fs_mhz=13.5)            core_expected_ua            19.1346
fast_hot_low_supply     startup (fs_mhz=13.5)            settle_ramp_us              0
fast_hot_low_supply     startup (fs_mhz=13.5)            core_ratio_ramp             0.999994
fast_hot_low_supply     startup (fs_mhz=13.5)            startup_fraction_ramp       1.41021E-07
fast_hot_low_supply     startup (fs_mhz=13.5)            settle_us                   0
fast_hot_low_supply     startup (fs_mhz=13.5)            settle_static_us            0.131148
fast_hot_low_supply     startup (fs_mhz=13.5)            core_ratio_static           0.999994
fast_hot_low_supply     startup (fs_mhz=13.5)            startup_fraction_static     1.41021E-07
fast_hot_low_supply     startup (fs_mhz=13.5)            startup_standing_fraction   0.0443516
fast_hot_low_supply     startup (fs_mhz=13.5)            settle_us                   0.131148
fast_hot_low_supply     startup (fs_mhz=27)              core_expected_ua            19.1346
fast_hot_low_supply     startup (fs_mhz=27)              settle_ramp_us              0
fast_hot_low_supply     startup (fs_mhz=27)              core_ratio_ramp             0.999994
fast_hot_low_supply     startup (fs_mhz=27)              startup_fraction_ramp       1.41021E-07
fast_hot_low_supply     startup (fs_mhz=27)              settle_us                   0
fast_hot_low_supply     startup (fs_mhz=27)              settle_static_us            0.131148
fast_hot_low_supply     startup (fs_mhz=27)              core_ratio_static           0.999994
fast_hot_low_supply     startup (fs_mhz=27)              startup_fraction_static     1.41021E-07
fast_hot_low_supply     startup (fs_mhz=27)              startup_standing_fraction   0.0443516
fast_hot_low_supply     startup (fs_mhz=27)              settle_us                   0.131148
fast_hot_low_supply     transconductor                   gmrs_code0                  2.6902
fast_hot_low_supply     transconductor                   tail_ua_code0               33.2846
fast_hot_low_supply     transconductor                   supply_ua_code0             128.89
fast_hot_low_supply     transconductor                   hd3_db_code0                -45.1205
fast_hot_low_supply     transconductor                   gmrs_code6                  2.61259
fast_hot_low_supply     transconductor                   tail_ua_code6               46.1145
fast_hot_low_supply     transconductor                   supply_ua_code6             177.531
fast_hot_low_supply     transconductor                   hd3_db_code6                -47.5195
fast_hot_low_supply     transconductor                   gmrs_code15                 2.52642
fast_hot_low_supply     transconductor                   tail_ua_code15              68.0247
fast_hot_low_supply     transconductor                   supply_ua_code15            261.151
fast_hot_low_supply     transconductor                   hd3_db_code15               -51.7278
fast_hot_low_supply     transconductor                   trim_code_range0            4
fast_hot_low_supply     transconductor                   g_us_range0                 99.011
fast_hot_low_supply     transconductor                   cin_ff_range0               95.0047
fast_hot_low_supply     transconductor                   pole_mhz_range0             511.133
fast_hot_low_supply     transconductor                   supply_ua_range0            160.607
fast_hot_low_supply     transconductor                   supply_ua_per_us_range0     1.62211
fast_hot_low_supply     transconductor                   margin_pair_range0          1.68281
fast_hot_low_supply     transconductor                   margin_fold_range0          1.52285
fast_hot_low_supply     transconductor                   cmc_v_range0                1.78187
fast_hot_low_supply     transconductor                   noise_factor_range0         4.66383
fast_hot_low_supply     transconductor                   noise_temp_c_range0         85
fast_hot_low_supply     transconductor                   gout_us_range0              0.0231001
fast_hot_low_supply     transconductor                   cout_ff_range0              66.5911
fast_hot_low_supply     transconductor                   hd3_db_range0               -46.7516
fast_hot_low_supply     transconductor                   cap_factor_range0           0.900725
fast_hot_low_supply     transconductor                   trim_code_channel_range0    1
fast_hot_low_supply     transconductor                   margin_top_mv_range0        226.707
fast_hot_low_supply     transconductor                   margin_pcas_mv_range0       127.42
fast_hot_low_supply     transconductor                   margin_ncas_mv_range0       578.095
fast_hot_low_supply     transconductor                   margin_fold_sink_mv_range0  115.876
fast_hot_low_supply     transconductor                   margin_tail_sink_mv_range0  359.006
fast_hot_low_supply     transconductor                   saturation_margin_mv        115.876
fast_hot_low_supply     transconductor                   trim_code_range1            4
fast_hot_low_supply     transconductor                   g_us_range1                 198.026
fast_hot_low_supply     transconductor                   cin_ff_range1               106.461
fast_hot_low_supply     transconductor                   pole_mhz_range1             507.916
fast_hot_low_supply     transconductor                   supply_ua_range1            319.321
fast_hot_low_supply     transconductor                   supply_ua_per_us_range1     1.61252
fast_hot_low_supply     transconductor                   margin_pair_range1          1.68277
fast_hot_low_supply     transconductor                   margin_fold_range1          1.52282
fast_hot_low_supply     transconductor                   cmc_v_range1                1.78523
fast_hot_low_supply     transconductor                   noise_factor_range1         4.56936
fast_hot_low_supply     transconductor                   noise_temp_c_range1         85
fast_hot_low_supply     transconductor                   gout_us_range1              0.0459805
fast_hot_low_supply     transconductor                   cout_ff_range1              67.8048
fast_hot_low_supply     transconductor                   hd3_db_range1               -46.7478
fast_hot_low_supply     transconductor                   cap_factor_range1           0.900725
fast_hot_low_supply     transconductor                   trim_code_channel_range1    1
fast_hot_low_supply     transconductor                   margin_top_mv_range1        230.309
fast_hot_low_supply     transconductor                   margin_pcas_mv_range1       126.926
fast_hot_low_supply     transconductor                   margin_ncas_mv_range1       578.095
fast_hot_low_supply     transconductor                   margin_fold_sink_mv_range1  115.876
fast_hot_low_supply     transconductor                   margin_tail_sink_mv_range1  358.998
fast_hot_low_supply     transconductor                   saturation_margin_mv        115.876
fast_mos_slow_passives  bias                             core_ua_code0               9.2851
fast_mos_slow_passives  bias                             core_ua_code15              19.0322
fast_mos_slow_passives  bias                             core_ua_code6               12.8791
fast_mos_slow_passives  bias                             supply_ua                   105.755
fast_mos_slow_passives  bias                             tail_v                      1.10179
fast_mos_slow_passives  bias                             ncas_v                      1.59568
fast_mos_slow_passives  bias                             pcas_v                      1.52615
fast_mos_slow_passives  bias                             vcm_v                       1.91377
fast_mos_slow_passives  bias                             bias_v_range0               1.09725
fast_mos_slow_passives  bias                             startup_fraction            6.41696E-09
fast_mos_slow_passives  bias                             bias_v_range1               1.09725
fast_mos_slow_passives  cmfb                             offset_range0_mv            -3.68734
fast_mos_slow_passives  cmfb                             supply_range0_ua            27.0429
fast_mos_slow_passives  cmfb                             cell_supply_range0_ua       124.634
fast_mos_slow_passives  cmfb                             vcm_range0_v                1.91377
fast_mos_slow_passives  cmfb                             offset_vcm_1p55_range0_mv   -6.30589
fast_mos_slow_passives  cmfb                             offset_vcm_1p95_range0_mv   -3.4864
fast_mos_slow_passives  cmfb                             cm_gain_range0              0.816325
fast_mos_slow_passives  cmfb                             sense_error_range0_mv       1.37699
fast_mos_slow_passives  cmfb                             cin_ff_per_k_range0         111.09
fast_mos_slow_passives  cmfb                             cin_ff_fixed_range0         11.9291
fast_mos_slow_passives  cmfb                             offset_range1_mv            -3.68739
fast_mos_slow_passives  cmfb                             supply_range1_ua            27.0429
fast_mos_slow_passives  cmfb                             cell_supply_range1_ua       249.268
fast_mos_slow_passives  cmfb                             vcm_range1_v                1.91377
fast_mos_slow_passives  cmfb                             offset_vcm_1p55_range1_mv   -6.30595
fast_mos_slow_passives  cmfb                             offset_vcm_1p95_range1_mv   -3.48644
fast_mos_slow_passives  cmfb                             cm_gain_range1              0.816325
fast_mos_slow_passives  cmfb                             sense_error_range1_mv       1.37699
fast_mos_slow_passives  cmfb                             cin_ff_per_k_range1         111.09
fast_mos_slow_passives  cmfb                             cin_ff_fixed_range1         11.9291
fast_mos_slow_passives  cmfb                             sense_error_mv              1.37699
fast_mos_slow_passives  response (fs_mhz=13.5)           trim_code                   13
fast_mos_slow_passives  response (fs_mhz=13.5)           flatness_db                 0.2870
fast_mos_slow_passives  response (fs_mhz=13.5)           stopband_db                 34.8649
fast_mos_slow_passives  response (fs_mhz_13.5_temp=-20)  trim_code                   13
fast_mos_slow_passives  response (fs_mhz_13.5_temp=-20)  flatness_db                 0.2736
fast_mos_slow_passives  response (fs_mhz_13.5_temp=-20)  stopband_db                 33.3238
fast_mos_slow_passives  response (fs_mhz=27)             trim_code                   13
fast_mos_slow_passives  response (fs_mhz=27)             flatness_db                 0.3350
fast_mos_slow_passives  response (fs_mhz=27)             stopband_db                 33.5005
fast_mos_slow_passives  response (fs_mhz_27_temp=-20)    trim_code                   13
fast_mos_slow_passives  response (fs_mhz_27_temp=-20)    flatness_db                 0.2839
fast_mos_slow_passives  response (fs_mhz_27_temp=-20)    stopband_db                 32.1418
fast_mos_slow_passives  startup (fs_mhz=13.5)            core_expected_ua            12.8791
fast_mos_slow_passives  startup (fs_mhz=13.5)            settle_ramp_us              0
fast_mos_slow_passives  startup (fs_mhz=13.5)            core_ratio_ramp             0.999998
fast_mos_slow_passives  startup (fs_mhz=13.5)            startup_fraction_ramp       6.41696E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)            settle_us                   0
fast_mos_slow_passives  startup (fs_mhz=13.5)            settle_static_us            0.147644
fast_mos_slow_passives  startup (fs_mhz=13.5)            core_ratio_static           0.999998
fast_mos_slow_passives  startup (fs_mhz=13.5)            startup_fraction_static     6.41696E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)            startup_standing_fraction   0.095488
fast_mos_slow_passives  startup (fs_mhz=13.5)            settle_us                   0.147644
fast_mos_slow_passives  startup (fs_mhz=27)              core_expected_ua            12.8791
fast_mos_slow_passives  startup (fs_mhz=27)              settle_ramp_us              0
fast_mos_slow_passives  startup (fs_mhz=27)              core_ratio_ramp             0.999998
fast_mos_slow_passives  startup (fs_mhz=27)              startup_fraction_ramp       6.41696E-09
fast_mos_slow_passives  startup (fs_mhz=27)              settle_us                   0
fast_mos_slow_passives  startup (fs_mhz=27)              settle_static_us            0.147644
fast_mos_slow_passives  startup (fs_mhz=27)              core_ratio_static           0.999998
fast_mos_slow_passives  startup (fs_mhz=27)              startup_fraction_static     6.41696E-09
fast_mos_slow_passives  startup (fs_mhz=27)              startup_standing_fraction   0.095488
fast_mos_slow_passives  startup (fs_mhz=27)              settle_us                   0.147644
fast_mos_slow_passives  transconductor                   gmrs_code0                  2.85289
fast_mos_slow_passives  transconductor                   tail_ua_code0               22.7396
fast_mos_slow_passives  transconductor                   supply_ua_code0             88.9323
fast_mos_slow_passives  transconductor                   hd3_db_code0                -40.1877
fast_mos_slow_passives  transconductor                   gmrs_code6                  2.76071
fast_mos_slow_passives  transconductor                   tail_ua_code6               31.2195
fast_mos_slow_passives  transconductor                   supply_ua_code6             120.931
fast_mos_slow_passives  transconductor                   hd3_db_code6                -42.6849
fast_mos_slow_passives  transconductor                   gmrs_code15                 2.66571
fast_mos_slow_passives  transconductor                   tail_ua_code15              45.7162
fast_mos_slow_passives  transconductor                   supply_ua_code15            175.716
fast_mos_slow_passives  transconductor                   hd3_db_code15               -45.5745
fast_mos_slow_passives  transconductor                   trim_code_range0            9
fast_mos_slow_passives  transconductor                   g_us_range0                 98.6913
fast_mos_slow_passives  transconductor                   cin_ff_range0               92.8441
fast_mos_slow_passives  transconductor                   pole_mhz_range0             408.82
fast_mos_slow_passives  transconductor                   supply_ua_range0            138.207
fast_mos_slow_passives  transconductor                   supply_ua_per_us_range0     1.4004
fast_mos_slow_passives  transconductor                   margin_pair_range0          1.45074
fast_mos_slow_passives  transconductor                   margin_fold_range0          1.31402
fast_mos_slow_passives  transconductor                   cmc_v_range0                2.05557
fast_mos_slow_passives  transconductor                   noise_factor_range0         4.35822
fast_mos_slow_passives  transconductor                   noise_temp_c_range0         27
fast_mos_slow_passives  transconductor                   gout_us_range0              0.0129221
fast_mos_slow_passives  transconductor                   cout_ff_range0              65.3089
fast_mos_slow_passives  transconductor                   hd3_db_range0               -43.7365
fast_mos_slow_passives  transconductor                   cap_factor_range0           1.09947
fast_mos_slow_passives  transconductor                   trim_code_channel_range0    13
fast_mos_slow_passives  transconductor                   margin_top_mv_range0        233.04
fast_mos_slow_passives  transconductor                   margin_pcas_mv_range0       172.029
fast_mos_slow_passives  transconductor                   margin_ncas_mv_range0       530.719
fast_mos_slow_passives  transconductor                   margin_fold_sink_mv_range0  297.939
fast_mos_slow_passives  transconductor                   margin_tail_sink_mv_range0  421.988
fast_mos_slow_passives  transconductor                   saturation_margin_mv        172.029
fast_mos_slow_passives  transconductor                   trim_code_range1            9
fast_mos_slow_passives  transconductor                   g_us_range1                 197.381
fast_mos_slow_passives  transconductor                   cin_ff_range1               104.372
fast_mos_slow_passives  transconductor                   pole_mhz_range1             406.442
fast_mos_slow_passives  transconductor                   supply_ua_range1            274.653
fast_mos_slow_passives  transconductor                   supply_ua_per_us_range1     1.39149
fast_mos_slow_passives  transconductor                   margin_pair_range1          1.45075
fast_mos_slow_passives  transconductor                   margin_fold_range1          1.31403
fast_mos_slow_passives  transconductor                   cmc_v_range1                2.05907
fast_mos_slow_passives  transconductor                   noise_factor_range1         4.27693
fast_mos_slow_passives  transconductor                   noise_temp_c_range1         27
fast_mos_slow_passives  transconductor                   gout_us_range1              0.0257958
fast_mos_slow_passives  transconductor                   cout_ff_range1              66.2129
fast_mos_slow_passives  transconductor                   hd3_db_range1               -43.7311
fast_mos_slow_passives  transconductor                   cap_factor_range1           1.09947
fast_mos_slow_passives  transconductor                   trim_code_channel_range1    13
fast_mos_slow_passives  transconductor                   margin_top_mv_range1        235.024
fast_mos_slow_passives  transconductor                   margin_pcas_mv_range1       171.839
fast_mos_slow_passives  transconductor                   margin_ncas_mv_range1       530.719
fast_mos_slow_passives  transconductor                   margin_fold_sink_mv_range1  297.939
fast_mos_slow_passives  transconductor                   margin_tail_sink_mv_range1  421.984
fast_mos_slow_passives  transconductor                   saturation_margin_mv        171.839
slow_hot                bias                             core_ua_code0               10.4252
slow_hot                bias                             core_ua_code15              21.6896
slow_hot                bias                             core_ua_code6               14.5498
slow_hot                bias                             supply_ua                   110.057
slow_hot                bias                             tail_v                      1.25879
slow_hot                bias                             ncas_v                      1.83842
slow_hot                bias                             pcas_v                      1.21665
slow_hot                bias                             vcm_v                       1.7398
slow_hot                bias                             bias_v_range0               1.25361
slow_hot                bias                             startup_fraction            2.61797E-08
slow_hot                bias                             bias_v_range1               1.25361
slow_hot                cmfb                             offset_range0_mv            -12.0896
slow_hot                cmfb                             supply_range0_ua            30.2453
slow_hot                cmfb                             cell_supply_range0_ua       140.413
slow_hot                cmfb                             vcm_range0_v                1.7398
slow_hot                cmfb                             offset_vcm_1p55_range0_mv   -14.9903
slow_hot                cmfb                             offset_vcm_1p95_range0_mv   -10.3123
slow_hot                cmfb                             cm_gain_range0              0.826807
slow_hot                cmfb                             sense_error_range0_mv       1.854
slow_hot                cmfb                             cin_ff_per_k_range0         111.104
slow_hot                cmfb                             cin_ff_fixed_range0         11.875
slow_hot                cmfb                             offset_range1_mv            -12.0902
slow_hot                cmfb                             supply_range1_ua            30.2453
slow_hot                cmfb                             cell_supply_range1_ua       280.827
slow_hot                cmfb                             vcm_range1_v                1.7398
slow_hot                cmfb                             offset_vcm_1p55_range1_mv   -14.9909
slow_hot                cmfb                             offset_vcm_1p95_range1_mv   -10.3128
slow_hot                cmfb                             cm_gain_range1              0.826807
slow_hot                cmfb                             sense_error_range1_mv       1.854
slow_hot                cmfb                             cin_ff_per_k_range1         111.104
slow_hot                cmfb                             cin_ff_fixed_range1         11.875
slow_hot                cmfb                             sense_error_mv              1.854
slow_hot                startup (fs_mhz=13.5)            core_expected_ua            14.5498
slow_hot                startup (fs_mhz=13.5)            settle_ramp_us              0
slow_hot                startup (fs_mhz=13.5)            core_ratio_ramp             0.999997
slow_hot                startup (fs_mhz=13.5)            startup_fraction_ramp       2.61797E-08
slow_hot                startup (fs_mhz=13.5)            settle_us                   0
slow_hot                startup (fs_mhz=13.5)            settle_static_us            0.144634
slow_hot                startup (fs_mhz=13.5)            core_ratio_static           0.999997
slow_hot                startup (fs_mhz=13.5)            startup_fraction_static     2.61797E-08
slow_hot                startup (fs_mhz=13.5)            startup_standing_fraction   0.0498749
slow_hot                startup (fs_mhz=13.5)            settle_us                   0.144634
slow_hot                startup (fs_mhz=27)              core_expected_ua            14.5498
slow_hot                startup (fs_mhz=27)              settle_ramp_us              0
slow_hot                startup (fs_mhz=27)              core_ratio_ramp             0.999997
slow_hot                startup (fs_mhz=27)              startup_fraction_ramp       2.61797E-08
slow_hot                startup (fs_mhz=27)              settle_us                   0
slow_hot                startup (fs_mhz=27)              settle_static_us            0.144634
slow_hot                startup (fs_mhz=27)              core_ratio_static           0.999997
slow_hot                startup (fs_mhz=27)              startup_fraction_static     2.61797E-08
slow_hot                startup (fs_mhz=27)              startup_standing_fraction   0.0498749
slow_hot                startup (fs_mhz=27)              settle_us                   0.144634
slow_hot                transconductor                   gmrs_code0                  2.6429
slow_hot                transconductor                   tail_ua_code0               25.3693
slow_hot                transconductor                   supply_ua_code0             98.5424
slow_hot                transconductor                   hd3_db_code0                -43.6274
slow_hot                transconductor                   gmrs_code6                  2.56746
slow_hot                transconductor                   tail_ua_code6               35.0433
slow_hot                transconductor                   supply_ua_code6             135.087
slow_hot                transconductor                   hd3_db_code6                -46.0735
slow_hot                transconductor                   gmrs_code15                 2.48289
slow_hot                transconductor                   tail_ua_code15              51.5378
slow_hot                transconductor                   supply_ua_code15            197.88
slow_hot                transconductor                   hd3_db_code15               -50.0292
slow_hot                transconductor                   trim_code_range0            11
slow_hot                transconductor                   g_us_range0                 100.051
slow_hot                transconductor                   cin_ff_range0               92.7337
slow_hot                transconductor                   pole_mhz_range0             364.929
slow_hot                transconductor                   supply_ua_range0            168.818
slow_hot                transconductor                   supply_ua_per_us_range0     1.68731
slow_hot                transconductor                   margin_pair_range0          1.75654
slow_hot                transconductor                   margin_fold_range0          1.60527
slow_hot                transconductor                   cmc_v_range0                1.52827
slow_hot                transconductor                   noise_factor_range0         4.26325
slow_hot                transconductor                   noise_temp_c_range0         85
slow_hot                transconductor                   gout_us_range0              0.0212426
slow_hot                transconductor                   cout_ff_range0              68.6259
slow_hot                transconductor                   hd3_db_range0               -48.0931
slow_hot                transconductor                   cap_factor_range0           1.09971
slow_hot                transconductor                   trim_code_channel_range0    14
slow_hot                transconductor                   margin_top_mv_range0        60.1614
slow_hot                transconductor                   margin_pcas_mv_range0       65.3706
slow_hot                transconductor                   margin_ncas_mv_range0       127.115
slow_hot                transconductor                   margin_fold_sink_mv_range0  343.115
slow_hot                transconductor                   margin_tail_sink_mv_range0  73.0913
slow_hot                transconductor                   saturation_margin_mv        60.1614
slow_hot                transconductor                   trim_code_range1            11
slow_hot                transconductor                   g_us_range1                 200.11
slow_hot                transconductor                   cin_ff_range1               103.746
slow_hot                transconductor                   pole_mhz_range1             365.023
slow_hot                transconductor                   supply_ua_range1            337.002
slow_hot                transconductor                   supply_ua_per_us_range1     1.68408
slow_hot                transconductor                   margin_pair_range1          1.75648
slow_hot                transconductor                   margin_fold_range1          1.60521
slow_hot                transconductor                   cmc_v_range1                1.52961
slow_hot                transconductor                   noise_factor_range1         4.17126
slow_hot                transconductor                   noise_temp_c_range1         85
slow_hot                transconductor                   gout_us_range1              0.0423007
slow_hot                transconductor                   cout_ff_range1              70.0702
slow_hot                transconductor                   hd3_db_range1               -48.092
slow_hot                transconductor                   cap_factor_range1           1.09971
slow_hot                transconductor                   trim_code_channel_range1    14
slow_hot                transconductor                   margin_top_mv_range1        60.1383
slow_hot                transconductor                   margin_pcas_mv_range1       65.3728
slow_hot                transconductor                   margin_ncas_mv_range1       127.115
slow_hot                transconductor                   margin_fold_sink_mv_range1  343.115
slow_hot                transconductor                   margin_tail_sink_mv_range1  73.0913
slow_hot                transconductor                   saturation_margin_mv        60.1383
slow_mos_cold           bias                             core_ua_code0               9.3813
slow_mos_cold           bias                             core_ua_code15              19.6012
slow_mos_cold           bias                             core_ua_code6               13.1411
slow_mos_cold           bias                             supply_ua                   107.194
slow_mos_cold           bias                             tail_v                      1.21245
slow_mos_cold           bias                             ncas_v                      1.65581
slow_mos_cold           bias                             pcas_v                      1.15044
slow_mos_cold           bias                             vcm_v                       1.73976
slow_mos_cold           bias                             bias_v_range0               1.20659
slow_mos_cold           bias                             startup_fraction            3.53297E-12
slow_mos_cold           bias                             bias_v_range1               1.20659
slow_mos_cold           cmfb                             offset_range0_mv            -3.09966
slow_mos_cold           cmfb                             supply_range0_ua            27.6553
slow_mos_cold           cmfb                             cell_supply_range0_ua       126.99
slow_mos_cold           cmfb                             vcm_range0_v                1.73976
slow_mos_cold           cmfb                             offset_vcm_1p55_range0_mv   -4.9635
slow_mos_cold           cmfb                             offset_vcm_1p95_range0_mv   -1.65826
slow_mos_cold           cmfb                             cm_gain_range0              0.823428
slow_mos_cold           cmfb                             sense_error_range0_mv       1.37363
slow_mos_cold           cmfb                             cin_ff_per_k_range0         100.92
slow_mos_cold           cmfb                             cin_ff_fixed_range0         11.8943
slow_mos_cold           cmfb                             offset_range1_mv            -3.09966
slow_mos_cold           cmfb                             supply_range1_ua            27.6553
slow_mos_cold           cmfb                             cell_supply_range1_ua       253.981
slow_mos_cold           cmfb                             vcm_range1_v                1.73976
slow_mos_cold           cmfb                             offset_vcm_1p55_range1_mv   -4.9635
slow_mos_cold           cmfb                             offset_vcm_1p95_range1_mv   -1.65826
slow_mos_cold           cmfb                             cm_gain_range1              0.823428
slow_mos_cold           cmfb                             sense_error_range1_mv       1.37363
slow_mos_cold           cmfb                             cin_ff_per_k_range1         100.92
slow_mos_cold           cmfb                             cin_ff_fixed_range1         11.8943
slow_mos_cold           cmfb                             sense_error_mv              1.37363
slow_mos_cold           startup (fs_mhz=13.5)            core_expected_ua            13.1411
slow_mos_cold           startup (fs_mhz=13.5)            settle_ramp_us              0
slow_mos_cold           startup (fs_mhz=13.5)            core_ratio_ramp             0.999998
slow_mos_cold           startup (fs_mhz=13.5)            startup_fraction_ramp       3.53302E-12
slow_mos_cold           startup (fs_mhz=13.5)            settle_us                   0
slow_mos_cold           startup (fs_mhz=13.5)            settle_static_us            0.127354
slow_mos_cold           startup (fs_mhz=13.5)            core_ratio_static           0.999998
slow_mos_cold           startup (fs_mhz=13.5)            startup_fraction_static     3.53302E-12
slow_mos_cold           startup (fs_mhz=13.5)            startup_standing_fraction   0.0747462
slow_mos_cold           startup (fs_mhz=13.5)            settle_us                   0.127354
slow_mos_cold           startup (fs_mhz=27)              core_expected_ua            13.1411
slow_mos_cold           startup (fs_mhz=27)              settle_ramp_us              0
slow_mos_cold           startup (fs_mhz=27)              core_ratio_ramp             0.999998
slow_mos_cold           startup (fs_mhz=27)              startup_fraction_ramp       3.53302E-12
slow_mos_cold           startup (fs_mhz=27)              settle_us                   0
slow_mos_cold           startup (fs_mhz=27)              settle_static_us            0.127354
slow_mos_cold           startup (fs_mhz=27)              core_ratio_static           0.999998
slow_mos_cold           startup (fs_mhz=27)              startup_fraction_static     3.53302E-12
slow_mos_cold           startup (fs_mhz=27)              startup_standing_fraction   0.0747462
slow_mos_cold           startup (fs_mhz=27)              settle_us                   0.127354
slow_mos_cold           thd (fs_mhz=13.5)                trim_code                   8
slow_mos_cold           thd (fs_mhz=13.5)                output_vpp                  0.99745
slow_mos_cold           thd (fs_mhz=13.5)                thd_db                      -45.1176
slow_mos_cold           thd (fs_mhz_13.5_temp=-20)       trim_code                   8
slow_mos_cold           thd (fs_mhz_13.5_temp=-20)       output_vpp                  0.99745
slow_mos_cold           thd (fs_mhz_13.5_temp=-20)       thd_db                      -45.1176
slow_mos_cold           thd (fs_mhz_13.5_temp=85)        trim_code                   8
slow_mos_cold           thd (fs_mhz_13.5_temp=85)        output_vpp                  0.998402
slow_mos_cold           thd (fs_mhz_13.5_temp=85)        thd_db                      -50.9252
slow_mos_cold           thd (fs_mhz_13.5_vdd=3.0)        trim_code                   8
slow_mos_cold           thd (fs_mhz_13.5_vdd=3.0)        output_vpp                  0.99745
slow_mos_cold           thd (fs_mhz_13.5_vdd=3.0)        thd_db                      -45.1176
slow_mos_cold           thd (fs_mhz=27)                  trim_code                   7
slow_mos_cold           thd (fs_mhz=27)                  output_vpp                  0.998419
slow_mos_cold           thd (fs_mhz=27)                  thd_db                      -49.3597
slow_mos_cold           thd (fs_mhz_27_temp=-20)         trim_code                   7
slow_mos_cold           thd (fs_mhz_27_temp=-20)         output_vpp                  0.998419
slow_mos_cold           thd (fs_mhz_27_temp=-20)         thd_db                      -49.3597
slow_mos_cold           thd (fs_mhz_27_temp=85)          trim_code                   9
slow_mos_cold           thd (fs_mhz_27_temp=85)          output_vpp                  0.999089
slow_mos_cold           thd (fs_mhz_27_temp=85)          thd_db                      -56.4253
slow_mos_cold           thd (fs_mhz_27_vdd=3.0)          trim_code                   7
slow_mos_cold           thd (fs_mhz_27_vdd=3.0)          output_vpp                  0.998419
slow_mos_cold           thd (fs_mhz_27_vdd=3.0)          thd_db                      -49.3597
slow_mos_cold           transconductor                   gmrs_code0                  2.67709
slow_mos_cold           transconductor                   tail_ua_code0               22.895
slow_mos_cold           transconductor                   supply_ua_code0             88.9822
slow_mos_cold           transconductor                   hd3_db_code0                -38.5106
slow_mos_cold           transconductor                   gmrs_code6                  2.59466
slow_mos_cold           transconductor                   tail_ua_code6               31.7145
slow_mos_cold           transconductor                   supply_ua_code6             122.391
slow_mos_cold           transconductor                   hd3_db_code6                -41.3296
slow_mos_cold           transconductor                   gmrs_code15                 2.51042
slow_mos_cold           transconductor                   tail_ua_code15              46.8258
slow_mos_cold           transconductor                   supply_ua_code15            179.742
slow_mos_cold           transconductor                   hd3_db_code15               -44.5652
slow_mos_cold           transconductor                   trim_code_range0            7
slow_mos_cold           transconductor                   g_us_range0                 100.06
slow_mos_cold           transconductor                   cin_ff_range0               91.9107
slow_mos_cold           transconductor                   pole_mhz_range0             378.806
slow_mos_cold           transconductor                   supply_ua_range0            128.37
slow_mos_cold           transconductor                   supply_ua_per_us_range0     1.28293
slow_mos_cold           transconductor                   margin_pair_range0          1.33088
slow_mos_cold           transconductor                   margin_fold_range0          1.2074
slow_mos_cold           transconductor                   cmc_v_range0                1.67588
slow_mos_cold           transconductor                   noise_factor_range0         4.51277
slow_mos_cold           transconductor                   noise_temp_c_range0         -20
slow_mos_cold           transconductor                   gout_us_range0              0.0156072
slow_mos_cold           transconductor                   cout_ff_range0              67.2025
slow_mos_cold           transconductor                   hd3_db_range0               -41.734
slow_mos_cold           transconductor                   cap_factor_range0           0.999836
slow_mos_cold           transconductor                   trim_code_channel_range0    7
slow_mos_cold           transconductor                   margin_top_mv_range0        274.84
slow_mos_cold           transconductor                   margin_pcas_mv_range0       157.884
slow_mos_cold           transconductor                   margin_ncas_mv_range0       636.675
slow_mos_cold           transconductor                   margin_fold_sink_mv_range0  158.304
slow_mos_cold           transconductor                   margin_tail_sink_mv_range0  287.861
slow_mos_cold           transconductor                   saturation_margin_mv        157.884
slow_mos_cold           transconductor                   trim_code_range1            7
slow_mos_cold           transconductor                   g_us_range1                 200.119
slow_mos_cold           transconductor                   cin_ff_range1               102.987
slow_mos_cold           transconductor                   pole_mhz_range1             377.278
slow_mos_cold           transconductor                   supply_ua_range1            255.373
slow_mos_cold           transconductor                   supply_ua_per_us_range1     1.27611
slow_mos_cold           transconductor                   margin_pair_range1          1.33089
slow_mos_cold           transconductor                   margin_fold_range1          1.20741
slow_mos_cold           transconductor                   cmc_v_range1                1.67845
slow_mos_cold           transconductor                   noise_factor_range1         4.4182
slow_mos_cold           transconductor                   noise_temp_c_range1         -20
slow_mos_cold           transconductor                   gout_us_range1              0.0311805
slow_mos_cold           transconductor                   cout_ff_range1              68.0765
slow_mos_cold           transconductor                   hd3_db_range1               -41.7289
slow_mos_cold           transconductor                   cap_factor_range1           0.999836
slow_mos_cold           transconductor                   trim_code_channel_range1    7
slow_mos_cold           transconductor                   margin_top_mv_range1        276.929
slow_mos_cold           transconductor                   margin_pcas_mv_range1       157.667
slow_mos_cold           transconductor                   margin_ncas_mv_range1       636.675
slow_mos_cold           transconductor                   margin_fold_sink_mv_range1  158.304
slow_mos_cold           transconductor                   margin_tail_sink_mv_range1  287.857
slow_mos_cold           transconductor                   saturation_margin_mv        157.667
slow_mos_fast_passives  bias                             core_ua_code0               12.5072
slow_mos_fast_passives  bias                             core_ua_code15              26.2584
slow_mos_fast_passives  bias                             core_ua_code6               17.5473
slow_mos_fast_passives  bias                             supply_ua                   138.168
slow_mos_fast_passives  bias                             tail_v                      1.30056
slow_mos_fast_passives  bias                             ncas_v                      1.84899
slow_mos_fast_passives  bias                             pcas_v                      1.3582
slow_mos_fast_passives  bias                             vcm_v                       1.91372
slow_mos_fast_passives  bias                             bias_v_range0               1.29501
slow_mos_fast_passives  bias                             startup_fraction            3.10933E-10
slow_mos_fast_passives  bias                             bias_v_range1               1.29501
slow_mos_fast_passives  cmfb                             offset_range0_mv            -6.72139
slow_mos_fast_passives  cmfb                             supply_range0_ua            36.6257
slow_mos_fast_passives  cmfb                             cell_supply_range0_ua       169.709
slow_mos_fast_passives  cmfb                             vcm_range0_v                1.91372
slow_mos_fast_passives  cmfb                             offset_vcm_1p55_range0_mv   -11.4105
slow_mos_fast_passives  cmfb                             offset_vcm_1p95_range0_mv   -6.45245
slow_mos_fast_passives  cmfb                             cm_gain_range0              0.832366
slow_mos_fast_passives  cmfb                             sense_error_range0_mv       1.90982
slow_mos_fast_passives  cmfb                             cin_ff_per_k_range0         90.8175
slow_mos_fast_passives  cmfb                             cin_ff_fixed_range0         11.9996
slow_mos_fast_passives  cmfb                             offset_range1_mv            -6.7214
slow_mos_fast_passives  cmfb                             supply_range1_ua            36.6257
slow_mos_fast_passives  cmfb                             cell_supply_range1_ua       339.419
slow_mos_fast_passives  cmfb                             vcm_range1_v                1.91372
slow_mos_fast_passives  cmfb                             offset_vcm_1p55_range1_mv   -11.4105
slow_mos_fast_passives  cmfb                             offset_vcm_1p95_range1_mv   -6.45245
slow_mos_fast_passives  cmfb                             cm_gain_range1              0.832366
slow_mos_fast_passives  cmfb                             sense_error_range1_mv       1.90982
slow_mos_fast_passives  cmfb                             cin_ff_per_k_range1         90.8175
slow_mos_fast_passives  cmfb                             cin_ff_fixed_range1         11.9996
slow_mos_fast_passives  cmfb                             sense_error_mv              1.90982
slow_mos_fast_passives  response (fs_mhz=13.5)           trim_code                   2
slow_mos_fast_passives  response (fs_mhz=13.5)           flatness_db                 0.2535
slow_mos_fast_passives  response (fs_mhz=13.5)           stopband_db                 35.5475
slow_mos_fast_passives  response (fs_mhz_13.5_temp=-20)  trim_code                   2
slow_mos_fast_passives  response (fs_mhz_13.5_temp=-20)  flatness_db                 0.2488
slow_mos_fast_passives  response (fs_mhz_13.5_temp=-20)  stopband_db                 34.1182
slow_mos_fast_passives  response (fs_mhz=27)             trim_code                   2
slow_mos_fast_passives  response (fs_mhz=27)             flatness_db                 0.3336
slow_mos_fast_passives  response (fs_mhz=27)             stopband_db                 34.1280
slow_mos_fast_passives  response (fs_mhz_27_temp=-20)    trim_code                   2
slow_mos_fast_passives  response (fs_mhz_27_temp=-20)    flatness_db                 0.3394
slow_mos_fast_passives  response (fs_mhz_27_temp=-20)    stopband_db                 32.8442
slow_mos_fast_passives  startup (fs_mhz=13.5)            core_expected_ua            17.5473
slow_mos_fast_passives  startup (fs_mhz=13.5)            settle_ramp_us              0
slow_mos_fast_passives  startup (fs_mhz=13.5)            core_ratio_ramp             1
slow_mos_fast_passives  startup (fs_mhz=13.5)            startup_fraction_ramp       3.10933E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)            settle_us                   0
slow_mos_fast_passives  startup (fs_mhz=13.5)            settle_static_us            0.116093
slow_mos_fast_passives  startup (fs_mhz=13.5)            core_ratio_static           1
slow_mos_fast_passives  startup (fs_mhz=13.5)            startup_fraction_static     3.10933E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)            startup_standing_fraction   0.0605336
slow_mos_fast_passives  startup (fs_mhz=13.5)            settle_us                   0.116093
slow_mos_fast_passives  startup (fs_mhz=27)              core_expected_ua            17.5473
slow_mos_fast_passives  startup (fs_mhz=27)              settle_ramp_us              0
slow_mos_fast_passives  startup (fs_mhz=27)              core_ratio_ramp             1
slow_mos_fast_passives  startup (fs_mhz=27)              startup_fraction_ramp       3.10933E-10
slow_mos_fast_passives  startup (fs_mhz=27)              settle_us                   0
slow_mos_fast_passives  startup (fs_mhz=27)              settle_static_us            0.116093
slow_mos_fast_passives  startup (fs_mhz=27)              core_ratio_static           1
slow_mos_fast_passives  startup (fs_mhz=27)              startup_fraction_static     3.10933E-10
slow_mos_fast_passives  startup (fs_mhz=27)              startup_standing_fraction   0.0605336
slow_mos_fast_passives  startup (fs_mhz=27)              settle_us                   0.116093
slow_mos_fast_passives  transconductor                   gmrs_code0                  2.68449
slow_mos_fast_passives  transconductor                   tail_ua_code0               30.5202
slow_mos_fast_passives  transconductor                   supply_ua_code0             117.654
slow_mos_fast_passives  transconductor                   hd3_db_code0                -43.3192
slow_mos_fast_passives  transconductor                   gmrs_code6                  2.60286
slow_mos_fast_passives  transconductor                   tail_ua_code6               42.3821
slow_mos_fast_passives  transconductor                   supply_ua_code6             162.581
slow_mos_fast_passives  transconductor                   hd3_db_code6                -45.793
slow_mos_fast_passives  transconductor                   gmrs_code15                 2.518
slow_mos_fast_passives  transconductor                   tail_ua_code15              62.7892
slow_mos_fast_passives  transconductor                   supply_ua_code15            240.077
slow_mos_fast_passives  transconductor                   hd3_db_code15               -48.9416
slow_mos_fast_passives  transconductor                   trim_code_range0            4
slow_mos_fast_passives  transconductor                   g_us_range0                 99.7971
slow_mos_fast_passives  transconductor                   cin_ff_range0               90.4446
slow_mos_fast_passives  transconductor                   pole_mhz_range0             575.651
slow_mos_fast_passives  transconductor                   supply_ua_range0            146.943
slow_mos_fast_passives  transconductor                   supply_ua_per_us_range0     1.47242
slow_mos_fast_passives  transconductor                   margin_pair_range0          1.5333
slow_mos_fast_passives  transconductor                   margin_fold_range0          1.38454
slow_mos_fast_passives  transconductor                   cmc_v_range0                1.96941
slow_mos_fast_passives  transconductor                   noise_factor_range0         4.70886
slow_mos_fast_passives  transconductor                   noise_temp_c_range0         27
slow_mos_fast_passives  transconductor                   gout_us_range0              0.0187048
slow_mos_fast_passives  transconductor                   cout_ff_range0              66.8465
slow_mos_fast_passives  transconductor                   hd3_db_range0               -45.0253
slow_mos_fast_passives  transconductor                   cap_factor_range0           0.900531
slow_mos_fast_passives  transconductor                   trim_code_channel_range0    1
slow_mos_fast_passives  transconductor                   margin_top_mv_range0        338.639
slow_mos_fast_passives  transconductor                   margin_pcas_mv_range0       212.752
slow_mos_fast_passives  transconductor                   margin_ncas_mv_range0       846.415
slow_mos_fast_passives  transconductor                   margin_fold_sink_mv_range0  100.377
slow_mos_fast_passives  transconductor                   margin_tail_sink_mv_range0  444.018
slow_mos_fast_passives  transconductor                   saturation_margin_mv        100.377
slow_mos_fast_passives  transconductor                   trim_code_range1            4
slow_mos_fast_passives  transconductor                   g_us_range1                 199.593
slow_mos_fast_passives  transconductor                   cin_ff_range1               101.343
slow_mos_fast_passives  transconductor                   pole_mhz_range1             572.962
slow_mos_fast_passives  transconductor                   supply_ua_range1            292.551
slow_mos_fast_passives  transconductor                   supply_ua_per_us_range1     1.46574
slow_mos_fast_passives  transconductor                   margin_pair_range1          1.53331
slow_mos_fast_passives  transconductor                   margin_fold_range1          1.38455
slow_mos_fast_passives  transconductor                   cmc_v_range1                1.97178
slow_mos_fast_passives  transconductor                   noise_factor_range1         4.60367
slow_mos_fast_passives  transconductor                   noise_temp_c_range1         27
slow_mos_fast_passives  transconductor                   gout_us_range1              0.0373743
slow_mos_fast_passives  transconductor                   cout_ff_range1              67.7402
slow_mos_fast_passives  transconductor                   hd3_db_range1               -45.0217
slow_mos_fast_passives  transconductor                   cap_factor_range1           0.900531
slow_mos_fast_passives  transconductor                   trim_code_channel_range1    1
slow_mos_fast_passives  transconductor                   margin_top_mv_range1        341.264
slow_mos_fast_passives  transconductor                   margin_pcas_mv_range1       212.418
slow_mos_fast_passives  transconductor                   margin_ncas_mv_range1       846.415
slow_mos_fast_passives  transconductor                   margin_fold_sink_mv_range1  100.377
slow_mos_fast_passives  transconductor                   margin_tail_sink_mv_range1  444.013
slow_mos_fast_passives  transconductor                   saturation_margin_mv        100.377
======================  ===============================  ==========================  ===========
