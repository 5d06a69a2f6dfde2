Corner crossings
================

The locked corners move transistors, passives, supply and temperature together. Before the corners count as closed, each block's own bench (transconductor, cmfb, bias and startup) is run once at the crossings that the specification's ranges allow but no locked corner reaches, and the channel's response bench is run at slow process and 85 C for the trim span. These runs are not part of CI. ``make crossings`` runs them through crossings/crossings.toml, which includes signoff/dontdroop.toml and adds the crossing corners, and then writes the results section of this page. Every run has its own folder under build/crossings.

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
   * - noise factor
     - transconductor noise_factor_range0/1
     - at most 3.4
     - slow_hot
   * - channel trim code
     - response trim_code
     - below 15
     - slow_hot
   * - bias start-up
     - startup settle_static_us, core_ratio_static, core_ratio_ramp; bias core_ua_code0/7/15
     - settled, core current within 10% of its expected value
     - every crossing

Noise factor
------------

The transconductor bench runs ``.noise`` on the cell at its trimmed code with both inputs held by their sources. The per-side output noise density is taken as half the density of the differential output current, because the two sides' noise is uncorrelated, and is averaged over 100 kHz to the band edge (5.5 MHz in range 0, 11 MHz in range 1). The noise factor is that average divided by 4kT·G, with G the per-side transconductance that the bench measures at 100 kHz and T the simulator's temperature, which the bench prints as noise_temp_c_range0/1. The bench keeps ngspice's default sparse solver, because KLU breaks ``.noise``.

A hand estimate at tt, 27 C and code 7 (gm·Rs/2 = 2.7, G = 101 µS, a thermal-noise factor of 0.7 for every device) gives 0.2 from the pair, 0.9 from the degeneration, 0.6 from the tail sinks, 0.75 from the folded-branch sinks and 1.1 from the top sources. These terms include the body effect of the pair and of the sinks, which raises each resistor's share by about 1.4. Flicker noise above 100 kHz adds about 5%, for a total of about 3.7. ``signoff sim signoff/dontdroop.toml transconductor --corner tt`` prints noise_factor_range0 = 3.96 and noise_factor_range1 = 3.88. The degenerated current sources give about two thirds of the total.

Misses
------

The run recorded in the results section misses these targets.

- The folded-branch margin is 1.010 (range 0) and 1.010 (range 1) at fast_cold_low_supply, and 1.060 and 1.060 at fast_cold, against at least 1.1. It is also 1.061 at slow_mos_cold. The pair margins at the two fast, cold crossings are 1.33 and 1.39, which meet 1.25.
- HD3 at 0.5 V peak is -40.66 dB (range 0) and -40.71 dB (range 1) at fast_cold_low_supply, and -41.73 and -41.77 dB at slow_mos_cold, against at most -42 dB. At fast_cold it is -42.30 dB, within 0.3 dB of the target. At code 0 the same bench prints -39.4 dB at fast_cold_low_supply and -38.8 dB at slow_mos_cold.
- The noise factor at slow_hot is 3.77 (range 0) and 3.68 (range 1), against at most 3.4. It lies between 3.68 and 4.18 at every crossing.
- At slow_hot the response bench's trim search ends at code 15, the end of the span, in both ranges, so the channel is not trimmed there. Its flatness is 2.23 dB at 13.5 MS/s and 2.80 dB at 27 MS/s, against the specification's 0.6 dB, and signoff sim exited with status 1 for that run because the flatness row missed. The stopband (36.6 and 39.9 dB) meets 30 dB.

The margins and HD3 above are taken at the cell bench's own code, which is 3 at both fast, cold crossings. The design budget assumed that the channel trims to about code 1 there. The bias and startup benches settle at every crossing. From the forced zero-current state the core settles within 0.13 to 0.18 µs with its current within 0.1% of the expected value, and after the supply ramp it has settled before the ramp ends (settle_ramp_us reads 0). The cmfb bench has no target at the crossings, and its figures are recorded in the table.

.. generated by python -m dontdroop.crossings; edit only above this line

Results
-------

This section was generated by ``python -m dontdroop.crossings``, the last step of ``make crossings``, from the logs of the runs below. Each run was made from the project's root by the command listed with it, and keeps its folder under build/crossings.

.. code-block:: console

   signoff sim crossings/crossings.toml transconductor --corner slow_mos_cold --out build/crossings/slow_mos_cold/transconductor -j 1
   signoff sim crossings/crossings.toml cmfb --corner slow_mos_cold --out build/crossings/slow_mos_cold/cmfb -j 1
   signoff sim crossings/crossings.toml bias --corner slow_mos_cold --out build/crossings/slow_mos_cold/bias -j 1
   signoff sim crossings/crossings.toml startup --corner slow_mos_cold --out build/crossings/slow_mos_cold/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/transconductor -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/cmfb -j 1
   signoff sim crossings/crossings.toml bias --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/bias -j 1
   signoff sim crossings/crossings.toml startup --corner fast_hot_low_supply --out build/crossings/fast_hot_low_supply/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/transconductor -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/cmfb -j 1
   signoff sim crossings/crossings.toml bias --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/bias -j 1
   signoff sim crossings/crossings.toml startup --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_cold --out build/crossings/fast_cold/transconductor -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_cold --out build/crossings/fast_cold/cmfb -j 1
   signoff sim crossings/crossings.toml bias --corner fast_cold --out build/crossings/fast_cold/bias -j 1
   signoff sim crossings/crossings.toml startup --corner fast_cold --out build/crossings/fast_cold/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/transconductor -j 1
   signoff sim crossings/crossings.toml cmfb --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/cmfb -j 1
   signoff sim crossings/crossings.toml bias --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/bias -j 1
   signoff sim crossings/crossings.toml startup --corner slow_mos_fast_passives --out build/crossings/slow_mos_fast_passives/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/transconductor -j 1
   signoff sim crossings/crossings.toml cmfb --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/cmfb -j 1
   signoff sim crossings/crossings.toml bias --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/bias -j 1
   signoff sim crossings/crossings.toml startup --corner fast_mos_slow_passives --out build/crossings/fast_mos_slow_passives/startup -j 1
   signoff sim crossings/crossings.toml transconductor --corner slow_hot --out build/crossings/slow_hot/transconductor -j 1
   signoff sim crossings/crossings.toml cmfb --corner slow_hot --out build/crossings/slow_hot/cmfb -j 1
   signoff sim crossings/crossings.toml bias --corner slow_hot --out build/crossings/slow_hot/bias -j 1
   signoff sim crossings/crossings.toml startup --corner slow_hot --out build/crossings/slow_hot/startup -j 1
   signoff sim crossings/crossings.toml response --corner slow_hot --out build/crossings/slow_hot/response -j 1

signoff sim exited with a non-zero status for these runs, which it does when a simulation fails or when a row of the configuration misses at that crossing. Its own output is kept beside each run folder, as build/crossings/CROSSING/BENCH.log.

- slow_hot, response: status 1

======================  ======================  =========================  ===========
crossing                bench                   figure                     value
======================  ======================  =========================  ===========
slow_mos_cold           transconductor          gmrs_code0                 2.76615
slow_mos_cold           transconductor          tail_ua_code0              24.5303
slow_mos_cold           transconductor          supply_ua_code0            86.6797
slow_mos_cold           transconductor          hd3_db_code0               -38.8067
slow_mos_cold           transconductor          gmrs_code7                 2.62541
slow_mos_cold           transconductor          tail_ua_code7              34.6572
slow_mos_cold           transconductor          supply_ua_code7            122.866
slow_mos_cold           transconductor          hd3_db_code7               -41.7343
slow_mos_cold           transconductor          gmrs_code15                2.53076
slow_mos_cold           transconductor          tail_ua_code15             48.0519
slow_mos_cold           transconductor          supply_ua_code15           170.547
slow_mos_cold           transconductor          hd3_db_code15              -44.4958
slow_mos_cold           transconductor          trim_code_range0           7
slow_mos_cold           transconductor          g_us_range0                100.346
slow_mos_cold           transconductor          cin_ff_range0              94.0756
slow_mos_cold           transconductor          pole_mhz_range0            478.196
slow_mos_cold           transconductor          supply_ua_range0           122.866
slow_mos_cold           transconductor          supply_ua_per_us_range0    1.22443
slow_mos_cold           transconductor          margin_pair_range0         1.38151
slow_mos_cold           transconductor          margin_fold_range0         1.06109
slow_mos_cold           transconductor          cmc_v_range0               1.46272
slow_mos_cold           transconductor          noise_factor_range0        3.95509
slow_mos_cold           transconductor          noise_temp_c_range0        -20
slow_mos_cold           transconductor          gout_us_range0             0.0746216
slow_mos_cold           transconductor          cout_ff_range0             17.8162
slow_mos_cold           transconductor          hd3_db_range0              -41.7343
slow_mos_cold           transconductor          trim_code_range1           7
slow_mos_cold           transconductor          g_us_range1                200.708
slow_mos_cold           transconductor          cin_ff_range1              107.345
slow_mos_cold           transconductor          pole_mhz_range1            479.101
slow_mos_cold           transconductor          supply_ua_range1           245.423
slow_mos_cold           transconductor          supply_ua_per_us_range1    1.22278
slow_mos_cold           transconductor          margin_pair_range1         1.3814
slow_mos_cold           transconductor          margin_fold_range1         1.061
slow_mos_cold           transconductor          cmc_v_range1               1.46343
slow_mos_cold           transconductor          noise_factor_range1        3.87277
slow_mos_cold           transconductor          noise_temp_c_range1        -20
slow_mos_cold           transconductor          gout_us_range1             0.149079
slow_mos_cold           transconductor          cout_ff_range1             18.4772
slow_mos_cold           transconductor          hd3_db_range1              -41.7695
slow_mos_cold           cmfb                    offset_range0_mv           -14.2286
slow_mos_cold           cmfb                    supply_range0_ua           28.0205
slow_mos_cold           cmfb                    cell_supply_range0_ua      122.485
slow_mos_cold           cmfb                    vcm_range0_v               1.71385
slow_mos_cold           cmfb                    offset_vcm_1p55_range0_mv  -15.6907
slow_mos_cold           cmfb                    offset_vcm_1p95_range0_mv  -12.8261
slow_mos_cold           cmfb                    cm_gain_range0             0.924751
slow_mos_cold           cmfb                    sense_error_range0_mv      1.25058
slow_mos_cold           cmfb                    cin_ff_per_k_range0        100.919
slow_mos_cold           cmfb                    cin_ff_fixed_range0        11.9465
slow_mos_cold           cmfb                    offset_range1_mv           -14.2286
slow_mos_cold           cmfb                    supply_range1_ua           28.0205
slow_mos_cold           cmfb                    cell_supply_range1_ua      244.969
slow_mos_cold           cmfb                    vcm_range1_v               1.71385
slow_mos_cold           cmfb                    offset_vcm_1p55_range1_mv  -15.6907
slow_mos_cold           cmfb                    offset_vcm_1p95_range1_mv  -12.8261
slow_mos_cold           cmfb                    cm_gain_range1             0.924751
slow_mos_cold           cmfb                    sense_error_range1_mv      1.25058
slow_mos_cold           cmfb                    cin_ff_per_k_range1        100.919
slow_mos_cold           cmfb                    cin_ff_fixed_range1        11.9465
slow_mos_cold           bias                    core_ua_code0              9.54187
slow_mos_cold           bias                    core_ua_code15             19.8124
slow_mos_cold           bias                    core_ua_code7              13.9993
slow_mos_cold           bias                    supply_ua                  99.4247
slow_mos_cold           bias                    tail_v                     1.24482
slow_mos_cold           bias                    ncas_v                     1.45278
slow_mos_cold           bias                    pcas_v                     1.02461
slow_mos_cold           bias                    vcm_v                      1.71385
slow_mos_cold           bias                    bias_v_range0              1.22914
slow_mos_cold           bias                    startup_fraction           3.19501E-12
slow_mos_cold           bias                    bias_v_range1              1.22914
slow_mos_cold           startup (fs_mhz=13.5)   core_expected_ua           13.9993
slow_mos_cold           startup (fs_mhz=13.5)   settle_ramp_us             0
slow_mos_cold           startup (fs_mhz=13.5)   core_ratio_ramp            0.999998
slow_mos_cold           startup (fs_mhz=13.5)   startup_fraction_ramp      3.19501E-12
slow_mos_cold           startup (fs_mhz=13.5)   settle_us                  0
slow_mos_cold           startup (fs_mhz=13.5)   settle_static_us           0.160572
slow_mos_cold           startup (fs_mhz=13.5)   core_ratio_static          0.999998
slow_mos_cold           startup (fs_mhz=13.5)   startup_fraction_static    3.19501E-12
slow_mos_cold           startup (fs_mhz=13.5)   startup_standing_fraction  0.0701641
slow_mos_cold           startup (fs_mhz=13.5)   settle_us                  0.160572
slow_mos_cold           startup (fs_mhz=27)     core_expected_ua           13.9993
slow_mos_cold           startup (fs_mhz=27)     settle_ramp_us             0
slow_mos_cold           startup (fs_mhz=27)     core_ratio_ramp            0.999998
slow_mos_cold           startup (fs_mhz=27)     startup_fraction_ramp      3.19501E-12
slow_mos_cold           startup (fs_mhz=27)     settle_us                  0
slow_mos_cold           startup (fs_mhz=27)     settle_static_us           0.160572
slow_mos_cold           startup (fs_mhz=27)     core_ratio_static          0.999998
slow_mos_cold           startup (fs_mhz=27)     startup_fraction_static    3.19501E-12
slow_mos_cold           startup (fs_mhz=27)     startup_standing_fraction  0.0701641
slow_mos_cold           startup (fs_mhz=27)     settle_us                  0.160572
fast_hot_low_supply     transconductor          gmrs_code0                 2.76953
fast_hot_low_supply     transconductor          tail_ua_code0              35.4893
fast_hot_low_supply     transconductor          supply_ua_code0            125.153
fast_hot_low_supply     transconductor          hd3_db_code0               -44.7507
fast_hot_low_supply     transconductor          gmrs_code7                 2.63919
fast_hot_low_supply     transconductor          tail_ua_code7              50.3478
fast_hot_low_supply     transconductor          supply_ua_code7            178.136
fast_hot_low_supply     transconductor          hd3_db_code7               -47.4478
fast_hot_low_supply     transconductor          gmrs_code15                2.54343
fast_hot_low_supply     transconductor          tail_ua_code15             69.7637
fast_hot_low_supply     transconductor          supply_ua_code15           247.665
fast_hot_low_supply     transconductor          hd3_db_code15              -49.7165
fast_hot_low_supply     transconductor          trim_code_range0           4
fast_hot_low_supply     transconductor          g_us_range0                99.0544
fast_hot_low_supply     transconductor          cin_ff_range0              97.583
fast_hot_low_supply     transconductor          pole_mhz_range0            652.355
fast_hot_low_supply     transconductor          supply_ua_range0           154.4
fast_hot_low_supply     transconductor          supply_ua_per_us_range0    1.55874
fast_hot_low_supply     transconductor          margin_pair_range0         1.76426
fast_hot_low_supply     transconductor          margin_fold_range0         1.34365
fast_hot_low_supply     transconductor          cmc_v_range0               1.49482
fast_hot_low_supply     transconductor          noise_factor_range0        4.02177
fast_hot_low_supply     transconductor          noise_temp_c_range0        85
fast_hot_low_supply     transconductor          gout_us_range0             0.141436
fast_hot_low_supply     transconductor          cout_ff_range0             19.488
fast_hot_low_supply     transconductor          hd3_db_range0              -46.3213
fast_hot_low_supply     transconductor          trim_code_range1           4
fast_hot_low_supply     transconductor          g_us_range1                198.143
fast_hot_low_supply     transconductor          cin_ff_range1              111.649
fast_hot_low_supply     transconductor          pole_mhz_range1            654.131
fast_hot_low_supply     transconductor          supply_ua_range1           308.332
fast_hot_low_supply     transconductor          supply_ua_per_us_range1    1.55611
fast_hot_low_supply     transconductor          margin_pair_range1         1.76395
fast_hot_low_supply     transconductor          margin_fold_range1         1.34342
fast_hot_low_supply     transconductor          cmc_v_range1               1.49586
fast_hot_low_supply     transconductor          noise_factor_range1        3.93896
fast_hot_low_supply     transconductor          noise_temp_c_range1        85
fast_hot_low_supply     transconductor          gout_us_range1             0.281532
fast_hot_low_supply     transconductor          cout_ff_range1             22.0358
fast_hot_low_supply     transconductor          hd3_db_range1              -46.3777
fast_hot_low_supply     cmfb                    offset_range0_mv           -25.1548
fast_hot_low_supply     cmfb                    supply_range0_ua           40.3707
fast_hot_low_supply     cmfb                    cell_supply_range0_ua      178.487
fast_hot_low_supply     cmfb                    vcm_range0_v               1.89048
fast_hot_low_supply     cmfb                    offset_vcm_1p55_range0_mv  -28.0068
fast_hot_low_supply     cmfb                    offset_vcm_1p95_range0_mv  -25.3612
fast_hot_low_supply     cmfb                    cm_gain_range0             0.929342
fast_hot_low_supply     cmfb                    sense_error_range0_mv      1.03592
fast_hot_low_supply     cmfb                    cin_ff_per_k_range0        90.8634
fast_hot_low_supply     cmfb                    cin_ff_fixed_range0        12.5681
fast_hot_low_supply     cmfb                    offset_range1_mv           -25.155
fast_hot_low_supply     cmfb                    supply_range1_ua           40.3707
fast_hot_low_supply     cmfb                    cell_supply_range1_ua      356.973
fast_hot_low_supply     cmfb                    vcm_range1_v               1.89048
fast_hot_low_supply     cmfb                    offset_vcm_1p55_range1_mv  -28.0071
fast_hot_low_supply     cmfb                    offset_vcm_1p95_range1_mv  -25.3615
fast_hot_low_supply     cmfb                    cm_gain_range1             0.929342
fast_hot_low_supply     cmfb                    sense_error_range1_mv      1.03592
fast_hot_low_supply     cmfb                    cin_ff_per_k_range1        90.8634
fast_hot_low_supply     cmfb                    cin_ff_fixed_range1        12.5681
fast_hot_low_supply     bias                    core_ua_code0              13.9047
fast_hot_low_supply     bias                    core_ua_code15             28.9031
fast_hot_low_supply     bias                    core_ua_code7              20.3857
fast_hot_low_supply     bias                    supply_ua                  143.865
fast_hot_low_supply     bias                    tail_v                     1.2674
fast_hot_low_supply     bias                    ncas_v                     1.56998
fast_hot_low_supply     bias                    pcas_v                     0.816237
fast_hot_low_supply     bias                    vcm_v                      1.89048
fast_hot_low_supply     bias                    bias_v_range0              1.24993
fast_hot_low_supply     bias                    startup_fraction           1.29679E-07
fast_hot_low_supply     bias                    bias_v_range1              1.24993
fast_hot_low_supply     startup (fs_mhz=13.5)   core_expected_ua           20.3858
fast_hot_low_supply     startup (fs_mhz=13.5)   settle_ramp_us             0
fast_hot_low_supply     startup (fs_mhz=13.5)   core_ratio_ramp            0.999997
fast_hot_low_supply     startup (fs_mhz=13.5)   startup_fraction_ramp      1.29679E-07
fast_hot_low_supply     startup (fs_mhz=13.5)   settle_us                  0
fast_hot_low_supply     startup (fs_mhz=13.5)   settle_static_us           0.158761
fast_hot_low_supply     startup (fs_mhz=13.5)   core_ratio_static          0.999997
fast_hot_low_supply     startup (fs_mhz=13.5)   startup_fraction_static    1.29679E-07
fast_hot_low_supply     startup (fs_mhz=13.5)   startup_standing_fraction  0.0416294
fast_hot_low_supply     startup (fs_mhz=13.5)   settle_us                  0.158761
fast_hot_low_supply     startup (fs_mhz=27)     core_expected_ua           20.3858
fast_hot_low_supply     startup (fs_mhz=27)     settle_ramp_us             0
fast_hot_low_supply     startup (fs_mhz=27)     core_ratio_ramp            0.999997
fast_hot_low_supply     startup (fs_mhz=27)     startup_fraction_ramp      1.29679E-07
fast_hot_low_supply     startup (fs_mhz=27)     settle_us                  0
fast_hot_low_supply     startup (fs_mhz=27)     settle_static_us           0.158761
fast_hot_low_supply     startup (fs_mhz=27)     core_ratio_static          0.999997
fast_hot_low_supply     startup (fs_mhz=27)     startup_fraction_static    1.29679E-07
fast_hot_low_supply     startup (fs_mhz=27)     startup_standing_fraction  0.0416294
fast_hot_low_supply     startup (fs_mhz=27)     settle_us                  0.158761
fast_cold_low_supply    transconductor          gmrs_code0                 2.83992
fast_cold_low_supply    transconductor          tail_ua_code0              28.1574
fast_cold_low_supply    transconductor          supply_ua_code0            99.8915
fast_cold_low_supply    transconductor          hd3_db_code0               -39.4002
fast_cold_low_supply    transconductor          gmrs_code7                 2.69523
fast_cold_low_supply    transconductor          tail_ua_code7              39.7643
fast_cold_low_supply    transconductor          supply_ua_code7            141.414
fast_cold_low_supply    transconductor          hd3_db_code7               -42.192
fast_cold_low_supply    transconductor          gmrs_code15                2.59747
fast_cold_low_supply    transconductor          tail_ua_code15             55.0701
fast_cold_low_supply    transconductor          supply_ua_code15           195.935
fast_cold_low_supply    transconductor          hd3_db_code15              -44.7578
fast_cold_low_supply    transconductor          trim_code_range0           3
fast_cold_low_supply    transconductor          g_us_range0                98.6842
fast_cold_low_supply    transconductor          cin_ff_range0              96.2981
fast_cold_low_supply    transconductor          pole_mhz_range0            517.064
fast_cold_low_supply    transconductor          supply_ua_range0           116.93
fast_cold_low_supply    transconductor          supply_ua_per_us_range0    1.18489
fast_cold_low_supply    transconductor          margin_pair_range0         1.33399
fast_cold_low_supply    transconductor          margin_fold_range0         1.01009
fast_cold_low_supply    transconductor          cmc_v_range0               1.65354
fast_cold_low_supply    transconductor          noise_factor_range0        4.11196
fast_cold_low_supply    transconductor          noise_temp_c_range0        -20
fast_cold_low_supply    transconductor          gout_us_range0             0.0975046
fast_cold_low_supply    transconductor          cout_ff_range0             17.3046
fast_cold_low_supply    transconductor          hd3_db_range0              -40.6626
fast_cold_low_supply    transconductor          trim_code_range1           3
fast_cold_low_supply    transconductor          g_us_range1                197.464
fast_cold_low_supply    transconductor          cin_ff_range1              109.974
fast_cold_low_supply    transconductor          pole_mhz_range1            516.635
fast_cold_low_supply    transconductor          supply_ua_range1           232.605
fast_cold_low_supply    transconductor          supply_ua_per_us_range1    1.17796
fast_cold_low_supply    transconductor          margin_pair_range1         1.33335
fast_cold_low_supply    transconductor          margin_fold_range1         1.0096
fast_cold_low_supply    transconductor          cmc_v_range1               1.65619
fast_cold_low_supply    transconductor          noise_factor_range1        4.03514
fast_cold_low_supply    transconductor          noise_temp_c_range1        -20
fast_cold_low_supply    transconductor          gout_us_range1             0.194333
fast_cold_low_supply    transconductor          cout_ff_range1             17.8526
fast_cold_low_supply    transconductor          hd3_db_range1              -40.7127
fast_cold_low_supply    cmfb                    offset_range0_mv           -14.5088
fast_cold_low_supply    cmfb                    supply_range0_ua           32.2715
fast_cold_low_supply    cmfb                    cell_supply_range0_ua      140.431
fast_cold_low_supply    cmfb                    vcm_range0_v               1.64372
fast_cold_low_supply    cmfb                    offset_vcm_1p55_range0_mv  -15.2577
fast_cold_low_supply    cmfb                    offset_vcm_1p95_range0_mv  -12.7749
fast_cold_low_supply    cmfb                    cm_gain_range0             0.910952
fast_cold_low_supply    cmfb                    sense_error_range0_mv      1.07728
fast_cold_low_supply    cmfb                    cin_ff_per_k_range0        90.8197
fast_cold_low_supply    cmfb                    cin_ff_fixed_range0        12.3718
fast_cold_low_supply    cmfb                    offset_range1_mv           -14.5088
fast_cold_low_supply    cmfb                    supply_range1_ua           32.2715
fast_cold_low_supply    cmfb                    cell_supply_range1_ua      280.862
fast_cold_low_supply    cmfb                    vcm_range1_v               1.64372
fast_cold_low_supply    cmfb                    offset_vcm_1p55_range1_mv  -15.2577
fast_cold_low_supply    cmfb                    offset_vcm_1p95_range1_mv  -12.7749
fast_cold_low_supply    cmfb                    cm_gain_range1             0.910952
fast_cold_low_supply    cmfb                    sense_error_range1_mv      1.07728
fast_cold_low_supply    cmfb                    cin_ff_per_k_range1        90.8197
fast_cold_low_supply    cmfb                    cin_ff_fixed_range1        12.3718
fast_cold_low_supply    bias                    core_ua_code0              10.9783
fast_cold_low_supply    bias                    core_ua_code15             22.6819
fast_cold_low_supply    bias                    core_ua_code7              16.0689
fast_cold_low_supply    bias                    supply_ua                  114.124
fast_cold_low_supply    bias                    tail_v                     1.16248
fast_cold_low_supply    bias                    ncas_v                     1.37615
fast_cold_low_supply    bias                    pcas_v                     1.11053
fast_cold_low_supply    bias                    vcm_v                      1.64372
fast_cold_low_supply    bias                    bias_v_range0              1.14817
fast_cold_low_supply    bias                    startup_fraction           5.29202E-11
fast_cold_low_supply    bias                    bias_v_range1              1.14817
fast_cold_low_supply    startup (fs_mhz=13.5)   core_expected_ua           16.0689
fast_cold_low_supply    startup (fs_mhz=13.5)   settle_ramp_us             0
fast_cold_low_supply    startup (fs_mhz=13.5)   core_ratio_ramp            1
fast_cold_low_supply    startup (fs_mhz=13.5)   startup_fraction_ramp      5.29203E-11
fast_cold_low_supply    startup (fs_mhz=13.5)   settle_us                  0
fast_cold_low_supply    startup (fs_mhz=13.5)   settle_static_us           0.142911
fast_cold_low_supply    startup (fs_mhz=13.5)   core_ratio_static          1
fast_cold_low_supply    startup (fs_mhz=13.5)   startup_fraction_static    5.29203E-11
fast_cold_low_supply    startup (fs_mhz=13.5)   startup_standing_fraction  0.0715536
fast_cold_low_supply    startup (fs_mhz=13.5)   settle_us                  0.142911
fast_cold_low_supply    startup (fs_mhz=27)     core_expected_ua           16.0689
fast_cold_low_supply    startup (fs_mhz=27)     settle_ramp_us             0
fast_cold_low_supply    startup (fs_mhz=27)     core_ratio_ramp            1
fast_cold_low_supply    startup (fs_mhz=27)     startup_fraction_ramp      5.29203E-11
fast_cold_low_supply    startup (fs_mhz=27)     settle_us                  0
fast_cold_low_supply    startup (fs_mhz=27)     settle_static_us           0.142911
fast_cold_low_supply    startup (fs_mhz=27)     core_ratio_static          1
fast_cold_low_supply    startup (fs_mhz=27)     startup_fraction_static    5.29203E-11
fast_cold_low_supply    startup (fs_mhz=27)     startup_standing_fraction  0.0715536
fast_cold_low_supply    startup (fs_mhz=27)     settle_us                  0.142911
fast_cold               transconductor          gmrs_code0                 2.94852
fast_cold               transconductor          tail_ua_code0              29.7527
fast_cold               transconductor          supply_ua_code0            105.654
fast_cold               transconductor          hd3_db_code0               -41.1181
fast_cold               transconductor          gmrs_code7                 2.79489
fast_cold               transconductor          tail_ua_code7              42.0114
fast_cold               transconductor          supply_ua_code7            149.466
fast_cold               transconductor          hd3_db_code7               -43.7367
fast_cold               transconductor          gmrs_code15                2.6899
fast_cold               transconductor          tail_ua_code15             58.1164
fast_cold               transconductor          supply_ua_code15           206.821
fast_cold               transconductor          hd3_db_code15              -46.2382
fast_cold               transconductor          trim_code_range0           3
fast_cold               transconductor          g_us_range0                99.8502
fast_cold               transconductor          cin_ff_range0              93.7468
fast_cold               transconductor          pole_mhz_range0            585.537
fast_cold               transconductor          supply_ua_range0           123.65
fast_cold               transconductor          supply_ua_per_us_range0    1.23835
fast_cold               transconductor          margin_pair_range0         1.39325
fast_cold               transconductor          margin_fold_range0         1.06028
fast_cold               transconductor          cmc_v_range0               2.22925
fast_cold               transconductor          noise_factor_range0        4.17505
fast_cold               transconductor          noise_temp_c_range0        -20
fast_cold               transconductor          gout_us_range0             0.0871008
fast_cold               transconductor          cout_ff_range0             16.805
fast_cold               transconductor          hd3_db_range0              -42.3006
fast_cold               transconductor          trim_code_range1           3
fast_cold               transconductor          g_us_range1                199.765
fast_cold               transconductor          cin_ff_range1              107.213
fast_cold               transconductor          pole_mhz_range1            584.987
fast_cold               transconductor          supply_ua_range1           246.166
fast_cold               transconductor          supply_ua_per_us_range1    1.23228
fast_cold               transconductor          margin_pair_range1         1.3928
fast_cold               transconductor          margin_fold_range1         1.05994
fast_cold               transconductor          cmc_v_range1               2.23159
fast_cold               transconductor          noise_factor_range1        4.09507
fast_cold               transconductor          noise_temp_c_range1        -20
fast_cold               transconductor          gout_us_range1             0.17393
fast_cold               transconductor          cout_ff_range1             17.1869
fast_cold               transconductor          hd3_db_range1              -42.3461
fast_cold               cmfb                    offset_range0_mv           -13.6667
fast_cold               cmfb                    supply_range0_ua           34.2218
fast_cold               cmfb                    cell_supply_range0_ua      148.73
fast_cold               cmfb                    vcm_range0_v               1.69895
fast_cold               cmfb                    offset_vcm_1p55_range0_mv  -14.9348
fast_cold               cmfb                    offset_vcm_1p95_range0_mv  -12.1437
fast_cold               cmfb                    cm_gain_range0             0.909102
fast_cold               cmfb                    sense_error_range0_mv      1.32494
fast_cold               cmfb                    cin_ff_per_k_range0        90.8076
fast_cold               cmfb                    cin_ff_fixed_range0        12.1467
fast_cold               cmfb                    offset_range1_mv           -13.6667
fast_cold               cmfb                    supply_range1_ua           34.2218
fast_cold               cmfb                    cell_supply_range1_ua      297.459
fast_cold               cmfb                    vcm_range1_v               1.69895
fast_cold               cmfb                    offset_vcm_1p55_range1_mv  -14.9348
fast_cold               cmfb                    offset_vcm_1p95_range1_mv  -12.1437
fast_cold               cmfb                    cm_gain_range1             0.909102
fast_cold               cmfb                    sense_error_range1_mv      1.32494
fast_cold               cmfb                    cin_ff_per_k_range1        90.8076
fast_cold               cmfb                    cin_ff_fixed_range1        12.1467
fast_cold               bias                    core_ua_code0              11.6875
fast_cold               bias                    core_ua_code15             23.9919
fast_cold               bias                    core_ua_code7              17.0462
fast_cold               bias                    supply_ua                  121.623
fast_cold               bias                    tail_v                     1.18333
fast_cold               bias                    ncas_v                     1.41278
fast_cold               bias                    pcas_v                     1.65079
fast_cold               bias                    vcm_v                      1.69895
fast_cold               bias                    bias_v_range0              1.1699
fast_cold               bias                    startup_fraction           8.02058E-11
fast_cold               bias                    bias_v_range1              1.1699
fast_cold               startup (fs_mhz=13.5)   core_expected_ua           17.0462
fast_cold               startup (fs_mhz=13.5)   settle_ramp_us             0
fast_cold               startup (fs_mhz=13.5)   core_ratio_ramp            1
fast_cold               startup (fs_mhz=13.5)   startup_fraction_ramp      8.02058E-11
fast_cold               startup (fs_mhz=13.5)   settle_us                  0
fast_cold               startup (fs_mhz=13.5)   settle_static_us           0.131381
fast_cold               startup (fs_mhz=13.5)   core_ratio_static          1
fast_cold               startup (fs_mhz=13.5)   startup_fraction_static    8.02058E-11
fast_cold               startup (fs_mhz=13.5)   startup_standing_fraction  0.100042
fast_cold               startup (fs_mhz=13.5)   settle_us                  0.131381
fast_cold               startup (fs_mhz=27)     core_expected_ua           17.0462
fast_cold               startup (fs_mhz=27)     settle_ramp_us             0
fast_cold               startup (fs_mhz=27)     core_ratio_ramp            1
fast_cold               startup (fs_mhz=27)     startup_fraction_ramp      8.02058E-11
fast_cold               startup (fs_mhz=27)     settle_us                  0
fast_cold               startup (fs_mhz=27)     settle_static_us           0.131381
fast_cold               startup (fs_mhz=27)     core_ratio_static          1
fast_cold               startup (fs_mhz=27)     startup_fraction_static    8.02058E-11
fast_cold               startup (fs_mhz=27)     startup_standing_fraction  0.100042
fast_cold               startup (fs_mhz=27)     settle_us                  0.131381
slow_mos_fast_passives  transconductor          gmrs_code0                 2.75735
slow_mos_fast_passives  transconductor          tail_ua_code0              32.4887
slow_mos_fast_passives  transconductor          supply_ua_code0            114.178
slow_mos_fast_passives  transconductor          hd3_db_code0               -43.2433
slow_mos_fast_passives  transconductor          gmrs_code7                 2.62228
slow_mos_fast_passives  transconductor          tail_ua_code7              46.113
slow_mos_fast_passives  transconductor          supply_ua_code7            162.89
slow_mos_fast_passives  transconductor          hd3_db_code7               -46.122
slow_mos_fast_passives  transconductor          gmrs_code15                2.52349
slow_mos_fast_passives  transconductor          tail_ua_code15             63.9101
slow_mos_fast_passives  transconductor          supply_ua_code15           226.783
slow_mos_fast_passives  transconductor          hd3_db_code15              -49.984
slow_mos_fast_passives  transconductor          trim_code_range0           4
slow_mos_fast_passives  transconductor          g_us_range0                99.6057
slow_mos_fast_passives  transconductor          cin_ff_range0              93.2133
slow_mos_fast_passives  transconductor          pole_mhz_range0            819.021
slow_mos_fast_passives  transconductor          supply_ua_range0           141.06
slow_mos_fast_passives  transconductor          supply_ua_per_us_range0    1.41618
slow_mos_fast_passives  transconductor          margin_pair_range0         1.60647
slow_mos_fast_passives  transconductor          margin_fold_range0         1.22487
slow_mos_fast_passives  transconductor          cmc_v_range0               1.7101
slow_mos_fast_passives  transconductor          noise_factor_range0        4.0746
slow_mos_fast_passives  transconductor          noise_temp_c_range0        27
slow_mos_fast_passives  transconductor          gout_us_range0             0.0980948
slow_mos_fast_passives  transconductor          cout_ff_range0             17.5405
slow_mos_fast_passives  transconductor          hd3_db_range0              -44.8765
slow_mos_fast_passives  transconductor          trim_code_range1           4
slow_mos_fast_passives  transconductor          g_us_range1                199.215
slow_mos_fast_passives  transconductor          cin_ff_range1              106.244
slow_mos_fast_passives  transconductor          pole_mhz_range1            822.87
slow_mos_fast_passives  transconductor          supply_ua_range1           282.071
slow_mos_fast_passives  transconductor          supply_ua_per_us_range1    1.41591
slow_mos_fast_passives  transconductor          margin_pair_range1         1.60645
slow_mos_fast_passives  transconductor          margin_fold_range1         1.22484
slow_mos_fast_passives  transconductor          cmc_v_range1               1.71021
slow_mos_fast_passives  transconductor          noise_factor_range1        3.98412
slow_mos_fast_passives  transconductor          noise_temp_c_range1        27
slow_mos_fast_passives  transconductor          gout_us_range1             0.196166
slow_mos_fast_passives  transconductor          cout_ff_range1             18.0883
slow_mos_fast_passives  transconductor          hd3_db_range1              -44.9196
slow_mos_fast_passives  cmfb                    offset_range0_mv           -18.6851
slow_mos_fast_passives  cmfb                    supply_range0_ua           37.1102
slow_mos_fast_passives  cmfb                    cell_supply_range0_ua      163.678
slow_mos_fast_passives  cmfb                    vcm_range0_v               1.90767
slow_mos_fast_passives  cmfb                    offset_vcm_1p55_range0_mv  -22.706
slow_mos_fast_passives  cmfb                    offset_vcm_1p95_range0_mv  -18.4195
slow_mos_fast_passives  cmfb                    cm_gain_range0             0.951728
slow_mos_fast_passives  cmfb                    sense_error_range0_mv      1.86704
slow_mos_fast_passives  cmfb                    cin_ff_per_k_range0        90.8165
slow_mos_fast_passives  cmfb                    cin_ff_fixed_range0        12.065
slow_mos_fast_passives  cmfb                    offset_range1_mv           -18.6851
slow_mos_fast_passives  cmfb                    supply_range1_ua           37.1102
slow_mos_fast_passives  cmfb                    cell_supply_range1_ua      327.356
slow_mos_fast_passives  cmfb                    vcm_range1_v               1.90767
slow_mos_fast_passives  cmfb                    offset_vcm_1p55_range1_mv  -22.706
slow_mos_fast_passives  cmfb                    offset_vcm_1p95_range1_mv  -18.4195
slow_mos_fast_passives  cmfb                    cm_gain_range1             0.951728
slow_mos_fast_passives  cmfb                    sense_error_range1_mv      1.86704
slow_mos_fast_passives  cmfb                    cin_ff_per_k_range1        90.8165
slow_mos_fast_passives  cmfb                    cin_ff_fixed_range1        12.065
slow_mos_fast_passives  bias                    core_ua_code0              12.7221
slow_mos_fast_passives  bias                    core_ua_code15             26.5445
slow_mos_fast_passives  bias                    core_ua_code7              18.7011
slow_mos_fast_passives  bias                    supply_ua                  132.467
slow_mos_fast_passives  bias                    tail_v                     1.34027
slow_mos_fast_passives  bias                    ncas_v                     1.60464
slow_mos_fast_passives  bias                    pcas_v                     1.07928
slow_mos_fast_passives  bias                    vcm_v                      1.90767
slow_mos_fast_passives  bias                    bias_v_range0              1.32294
slow_mos_fast_passives  bias                    startup_fraction           2.83114E-10
slow_mos_fast_passives  bias                    bias_v_range1              1.32294
slow_mos_fast_passives  startup (fs_mhz=13.5)   core_expected_ua           18.7011
slow_mos_fast_passives  startup (fs_mhz=13.5)   settle_ramp_us             0
slow_mos_fast_passives  startup (fs_mhz=13.5)   core_ratio_ramp            1
slow_mos_fast_passives  startup (fs_mhz=13.5)   startup_fraction_ramp      2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)   settle_us                  0
slow_mos_fast_passives  startup (fs_mhz=13.5)   settle_static_us           0.152937
slow_mos_fast_passives  startup (fs_mhz=13.5)   core_ratio_static          1
slow_mos_fast_passives  startup (fs_mhz=13.5)   startup_fraction_static    2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)   startup_standing_fraction  0.0567989
slow_mos_fast_passives  startup (fs_mhz=13.5)   settle_us                  0.152937
slow_mos_fast_passives  startup (fs_mhz=27)     core_expected_ua           18.7011
slow_mos_fast_passives  startup (fs_mhz=27)     settle_ramp_us             0
slow_mos_fast_passives  startup (fs_mhz=27)     core_ratio_ramp            1
slow_mos_fast_passives  startup (fs_mhz=27)     startup_fraction_ramp      2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=27)     settle_us                  0
slow_mos_fast_passives  startup (fs_mhz=27)     settle_static_us           0.152937
slow_mos_fast_passives  startup (fs_mhz=27)     core_ratio_static          1
slow_mos_fast_passives  startup (fs_mhz=27)     startup_fraction_static    2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=27)     startup_standing_fraction  0.0567989
slow_mos_fast_passives  startup (fs_mhz=27)     settle_us                  0.152937
fast_mos_slow_passives  transconductor          gmrs_code0                 2.92155
fast_mos_slow_passives  transconductor          tail_ua_code0              24.0363
fast_mos_slow_passives  transconductor          supply_ua_code0            85.8871
fast_mos_slow_passives  transconductor          hd3_db_code0               -40.4558
fast_mos_slow_passives  transconductor          gmrs_code7                 2.7779
fast_mos_slow_passives  transconductor          tail_ua_code7              33.8246
fast_mos_slow_passives  transconductor          supply_ua_code7            120.644
fast_mos_slow_passives  transconductor          hd3_db_code7               -43.1207
fast_mos_slow_passives  transconductor          gmrs_code15                2.67735
fast_mos_slow_passives  transconductor          tail_ua_code15             46.6884
fast_mos_slow_passives  transconductor          supply_ua_code15           166.225
fast_mos_slow_passives  transconductor          hd3_db_code15              -45.6364
fast_mos_slow_passives  transconductor          trim_code_range0           9
fast_mos_slow_passives  transconductor          g_us_range0                98.6036
fast_mos_slow_passives  transconductor          cin_ff_range0              95.6983
fast_mos_slow_passives  transconductor          pole_mhz_range0            543.516
fast_mos_slow_passives  transconductor          supply_ua_range0           131.361
fast_mos_slow_passives  transconductor          supply_ua_per_us_range0    1.33221
fast_mos_slow_passives  transconductor          margin_pair_range0         1.49481
fast_mos_slow_passives  transconductor          margin_fold_range0         1.15567
fast_mos_slow_passives  transconductor          cmc_v_range0               1.8375
fast_mos_slow_passives  transconductor          noise_factor_range0        3.88413
fast_mos_slow_passives  transconductor          noise_temp_c_range0        27
fast_mos_slow_passives  transconductor          gout_us_range0             0.0500273
fast_mos_slow_passives  transconductor          cout_ff_range0             17.2103
fast_mos_slow_passives  transconductor          hd3_db_range0              -43.7894
fast_mos_slow_passives  transconductor          trim_code_range1           9
fast_mos_slow_passives  transconductor          g_us_range1                197.23
fast_mos_slow_passives  transconductor          cin_ff_range1              109.551
fast_mos_slow_passives  transconductor          pole_mhz_range1            543.754
fast_mos_slow_passives  transconductor          supply_ua_range1           262.043
fast_mos_slow_passives  transconductor          supply_ua_per_us_range1    1.32862
fast_mos_slow_passives  transconductor          margin_pair_range1         1.49464
fast_mos_slow_passives  transconductor          margin_fold_range1         1.15553
fast_mos_slow_passives  transconductor          cmc_v_range1               1.8391
fast_mos_slow_passives  transconductor          noise_factor_range1        3.81106
fast_mos_slow_passives  transconductor          noise_temp_c_range1        27
fast_mos_slow_passives  transconductor          gout_us_range1             0.0998801
fast_mos_slow_passives  transconductor          cout_ff_range1             17.7381
fast_mos_slow_passives  transconductor          hd3_db_range1              -43.8138
fast_mos_slow_passives  cmfb                    offset_range0_mv           -16.3948
fast_mos_slow_passives  cmfb                    supply_range0_ua           27.391
fast_mos_slow_passives  cmfb                    cell_supply_range0_ua      119.559
fast_mos_slow_passives  cmfb                    vcm_range0_v               1.65317
fast_mos_slow_passives  cmfb                    offset_vcm_1p55_range0_mv  -17.2135
fast_mos_slow_passives  cmfb                    offset_vcm_1p95_range0_mv  -14.6795
fast_mos_slow_passives  cmfb                    cm_gain_range0             0.900137
fast_mos_slow_passives  cmfb                    sense_error_range0_mv      1.3366
fast_mos_slow_passives  cmfb                    cin_ff_per_k_range0        111.088
fast_mos_slow_passives  cmfb                    cin_ff_fixed_range0        11.9898
fast_mos_slow_passives  cmfb                    offset_range1_mv           -16.3948
fast_mos_slow_passives  cmfb                    supply_range1_ua           27.391
fast_mos_slow_passives  cmfb                    cell_supply_range1_ua      239.118
fast_mos_slow_passives  cmfb                    vcm_range1_v               1.65317
fast_mos_slow_passives  cmfb                    offset_vcm_1p55_range1_mv  -17.2135
fast_mos_slow_passives  cmfb                    offset_vcm_1p95_range1_mv  -14.6795
fast_mos_slow_passives  cmfb                    cm_gain_range1             0.900137
fast_mos_slow_passives  cmfb                    sense_error_range1_mv      1.3366
fast_mos_slow_passives  cmfb                    cin_ff_per_k_range1        111.088
fast_mos_slow_passives  cmfb                    cin_ff_fixed_range1        11.9898
fast_mos_slow_passives  bias                    core_ua_code0              9.43901
fast_mos_slow_passives  bias                    core_ua_code15             19.2331
fast_mos_slow_passives  bias                    core_ua_code7              13.6972
fast_mos_slow_passives  bias                    supply_ua                  97.5493
fast_mos_slow_passives  bias                    tail_v                     1.13356
fast_mos_slow_passives  bias                    ncas_v                     1.37573
fast_mos_slow_passives  bias                    pcas_v                     1.42026
fast_mos_slow_passives  bias                    vcm_v                      1.65317
fast_mos_slow_passives  bias                    bias_v_range0              1.12026
fast_mos_slow_passives  bias                    startup_fraction           5.76396E-09
fast_mos_slow_passives  bias                    bias_v_range1              1.12026
fast_mos_slow_passives  startup (fs_mhz=13.5)   core_expected_ua           13.6972
fast_mos_slow_passives  startup (fs_mhz=13.5)   settle_ramp_us             0
fast_mos_slow_passives  startup (fs_mhz=13.5)   core_ratio_ramp            0.999999
fast_mos_slow_passives  startup (fs_mhz=13.5)   startup_fraction_ramp      5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)   settle_us                  0
fast_mos_slow_passives  startup (fs_mhz=13.5)   settle_static_us           0.16448
fast_mos_slow_passives  startup (fs_mhz=13.5)   core_ratio_static          0.999999
fast_mos_slow_passives  startup (fs_mhz=13.5)   startup_fraction_static    5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)   startup_standing_fraction  0.0897848
fast_mos_slow_passives  startup (fs_mhz=13.5)   settle_us                  0.16448
fast_mos_slow_passives  startup (fs_mhz=27)     core_expected_ua           13.6972
fast_mos_slow_passives  startup (fs_mhz=27)     settle_ramp_us             0
fast_mos_slow_passives  startup (fs_mhz=27)     core_ratio_ramp            0.999999
fast_mos_slow_passives  startup (fs_mhz=27)     startup_fraction_ramp      5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=27)     settle_us                  0
fast_mos_slow_passives  startup (fs_mhz=27)     settle_static_us           0.16448
fast_mos_slow_passives  startup (fs_mhz=27)     core_ratio_static          0.999999
fast_mos_slow_passives  startup (fs_mhz=27)     startup_fraction_static    5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=27)     startup_standing_fraction  0.0897848
fast_mos_slow_passives  startup (fs_mhz=27)     settle_us                  0.16448
slow_hot                transconductor          gmrs_code0                 2.72326
slow_hot                transconductor          tail_ua_code0              27.0525
slow_hot                transconductor          supply_ua_code0            95.472
slow_hot                transconductor          hd3_db_code0               -43.4986
slow_hot                transconductor          gmrs_code7                 2.59567
slow_hot                transconductor          tail_ua_code7              38.2508
slow_hot                transconductor          supply_ua_code7            135.235
slow_hot                transconductor          hd3_db_code7               -46.2519
slow_hot                transconductor          gmrs_code15                2.50118
slow_hot                transconductor          tail_ua_code15             52.8819
slow_hot                transconductor          supply_ua_code15           187.443
slow_hot                transconductor          hd3_db_code15              -49.0903
slow_hot                transconductor          trim_code_range0           11
slow_hot                transconductor          g_us_range0                100.28
slow_hot                transconductor          cin_ff_range0              95.5063
slow_hot                transconductor          pole_mhz_range0            431.073
slow_hot                transconductor          supply_ua_range0           160.452
slow_hot                transconductor          supply_ua_per_us_range0    1.60004
slow_hot                transconductor          margin_pair_range0         1.80858
slow_hot                transconductor          margin_fold_range0         1.40701
slow_hot                transconductor          cmc_v_range0               1.24441
slow_hot                transconductor          noise_factor_range0        3.76653
slow_hot                transconductor          noise_temp_c_range0        85
slow_hot                transconductor          gout_us_range0             0.253754
slow_hot                transconductor          cout_ff_range0             28.9229
slow_hot                transconductor          hd3_db_range0              -47.8299
slow_hot                transconductor          trim_code_range1           11
slow_hot                transconductor          g_us_range1                200.523
slow_hot                transconductor          cin_ff_range1              109.298
slow_hot                transconductor          pole_mhz_range1            432.809
slow_hot                transconductor          supply_ua_range1           321.673
slow_hot                transconductor          supply_ua_per_us_range1    1.60417
slow_hot                transconductor          margin_pair_range1         1.80892
slow_hot                transconductor          margin_fold_range1         1.40727
slow_hot                transconductor          cmc_v_range1               1.24246
slow_hot                transconductor          noise_factor_range1        3.68231
slow_hot                transconductor          noise_temp_c_range1        85
slow_hot                transconductor          gout_us_range1             0.513735
slow_hot                transconductor          cout_ff_range1             40.4778
slow_hot                transconductor          hd3_db_range1              -47.8402
slow_hot                cmfb                    offset_range0_mv           -22.2883
slow_hot                cmfb                    supply_range0_ua           30.6405
slow_hot                cmfb                    cell_supply_range0_ua      135.643
slow_hot                cmfb                    vcm_range0_v               1.8905
slow_hot                cmfb                    offset_vcm_1p55_range0_mv  -25.7413
slow_hot                cmfb                    offset_vcm_1p95_range0_mv  -22.1016
slow_hot                cmfb                    cm_gain_range0             0.932046
slow_hot                cmfb                    sense_error_range0_mv      1.52119
slow_hot                cmfb                    cin_ff_per_k_range0        111.104
slow_hot                cmfb                    cin_ff_fixed_range0        11.9601
slow_hot                cmfb                    offset_range1_mv           -22.2883
slow_hot                cmfb                    supply_range1_ua           30.6405
slow_hot                cmfb                    cell_supply_range1_ua      271.286
slow_hot                cmfb                    vcm_range1_v               1.8905
slow_hot                cmfb                    offset_vcm_1p55_range1_mv  -25.7414
slow_hot                cmfb                    offset_vcm_1p95_range1_mv  -22.1016
slow_hot                cmfb                    cm_gain_range1             0.932046
slow_hot                cmfb                    sense_error_range1_mv      1.52119
slow_hot                cmfb                    cin_ff_per_k_range1        111.104
slow_hot                cmfb                    cin_ff_fixed_range1        11.9601
slow_hot                bias                    core_ua_code0              10.6012
slow_hot                bias                    core_ua_code15             21.9242
slow_hot                bias                    core_ua_code7              15.4938
slow_hot                bias                    supply_ua                  109.479
slow_hot                bias                    tail_v                     1.29956
slow_hot                bias                    ncas_v                     1.58655
slow_hot                bias                    pcas_v                     0.828443
slow_hot                bias                    vcm_v                      1.8905
slow_hot                bias                    bias_v_range0              1.28214
slow_hot                bias                    startup_fraction           2.40742E-08
slow_hot                bias                    bias_v_range1              1.28214
slow_hot                startup (fs_mhz=13.5)   core_expected_ua           15.4938
slow_hot                startup (fs_mhz=13.5)   settle_ramp_us             0
slow_hot                startup (fs_mhz=13.5)   core_ratio_ramp            1
slow_hot                startup (fs_mhz=13.5)   startup_fraction_ramp      2.40742E-08
slow_hot                startup (fs_mhz=13.5)   settle_us                  0
slow_hot                startup (fs_mhz=13.5)   settle_static_us           0.176191
slow_hot                startup (fs_mhz=13.5)   core_ratio_static          1
slow_hot                startup (fs_mhz=13.5)   startup_fraction_static    2.40742E-08
slow_hot                startup (fs_mhz=13.5)   startup_standing_fraction  0.0468359
slow_hot                startup (fs_mhz=13.5)   settle_us                  0.176191
slow_hot                startup (fs_mhz=27)     core_expected_ua           15.4938
slow_hot                startup (fs_mhz=27)     settle_ramp_us             0
slow_hot                startup (fs_mhz=27)     core_ratio_ramp            1
slow_hot                startup (fs_mhz=27)     startup_fraction_ramp      2.40742E-08
slow_hot                startup (fs_mhz=27)     settle_us                  0
slow_hot                startup (fs_mhz=27)     settle_static_us           0.176191
slow_hot                startup (fs_mhz=27)     core_ratio_static          1
slow_hot                startup (fs_mhz=27)     startup_fraction_static    2.40742E-08
slow_hot                startup (fs_mhz=27)     startup_standing_fraction  0.0468359
slow_hot                startup (fs_mhz=27)     settle_us                  0.176191
slow_hot                response (fs_mhz=13.5)  trim_code                  15
slow_hot                response (fs_mhz=13.5)  flatness_db                2.2346
slow_hot                response (fs_mhz=13.5)  stopband_db                36.5817
slow_hot                response (fs_mhz=27)    trim_code                  15
slow_hot                response (fs_mhz=27)    flatness_db                2.7964
slow_hot                response (fs_mhz=27)    stopband_db                39.8922
======================  ======================  =========================  ===========
