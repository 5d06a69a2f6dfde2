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

A hand estimate at tt, 27 C and code 7 (gm·Rs/2 = 2.7, G = 101 µS, a thermal-noise factor of 0.7 for every device) gives 0.2 from the pair, 0.9 from the degeneration, 0.6 from the tail sinks, 0.75 from the folded-branch sinks and 1.1 from the top sources. These terms include the body effect of the pair and of the sinks, which raises each resistor's share by about 1.4. Flicker noise above 100 kHz adds about 5%, for a total of about 3.7. ``signoff sim signoff/dontdroop.toml transconductor --corner tt`` prints noise_factor_range0 = 3.96 and noise_factor_range1 = 3.88. The degenerated current sources give about two thirds of the total.

Misses
------

The run recorded in the results section meets the current margins, the trim span and the channel's rows at every crossing, and misses two of the cell's own budgets.

- HD3 at 0.5 V peak is -40.69 dB (range 0) and -40.77 dB (range 1) at fast_cold_low_supply, and -41.77 and -41.81 dB at slow_mos_cold, against the cell budget of at most -42 dB. The channel's thd bench at the same two crossings reads -43.0 and -48.2 dB at fast_cold_low_supply (trim codes 1 and 2) and -44.8 and -49.4 dB at slow_mos_cold (code 7), against the specification's -40 dB, so the row that the budget serves is met there. The cell's HD3 is set by its pair and degeneration, and the larger folded-branch current did not move it.
- The noise factor at slow_hot is 3.95 (range 0) and 3.86 (range 1), against the budget of at most 3.4. It lies between 3.86 and 4.35 at every crossing. The budget was set to hold the noise row at 160 µS per unit k. The noise row itself is judged by signoff run at the slow corner and 85 C, where the README records its figure.

The folded-branch margin is now at least 1.16 and the pair margin at least 1.34 at every crossing (1.16 and 1.34 at fast_cold_low_supply, code 3), and the channel trims at slow_hot to codes 15 and 14 with flatness 0.21 and 0.31 dB and stopband 32.8 and 36.6 dB. The slow_hot trim sits at the end of the span in the 13.5 MS/s range, so no code is left there for a further slowdown. The bias and startup benches settle at every crossing. From the forced zero-current state the core settles within 0.11 to 0.15 µs with its current within 0.1% of the expected value, and after the supply ramp it has settled before the ramp ends (settle_ramp_us reads 0). The cmfb bench has no target at the crossings, and its figures are recorded in the table.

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
   signoff sim crossings/crossings.toml thd --corner fast_cold_low_supply --out build/crossings/fast_cold_low_supply/thd -j 1
   signoff sim crossings/crossings.toml thd --corner slow_mos_cold --out build/crossings/slow_mos_cold/thd -j 1

Every run exited with status 0 and left a complete log.

======================  ==========================  =========================  ===========
crossing                bench                       figure                     value
======================  ==========================  =========================  ===========
slow_mos_cold           transconductor              gmrs_code0                 2.76575
slow_mos_cold           transconductor              tail_ua_code0              24.5242
slow_mos_cold           transconductor              supply_ua_code0            91.8672
slow_mos_cold           transconductor              hd3_db_code0               -38.9729
slow_mos_cold           transconductor              gmrs_code7                 2.62513
slow_mos_cold           transconductor              tail_ua_code7              34.6489
slow_mos_cold           transconductor              supply_ua_code7            130.733
slow_mos_cold           transconductor              hd3_db_code7               -41.7704
slow_mos_cold           transconductor              gmrs_code15                2.53052
slow_mos_cold           transconductor              tail_ua_code15             48.0373
slow_mos_cold           transconductor              supply_ua_code15           181.854
slow_mos_cold           transconductor              hd3_db_code15              -44.5822
slow_mos_cold           transconductor              trim_code_range0           7
slow_mos_cold           transconductor              g_us_range0                100.146
slow_mos_cold           transconductor              cin_ff_range0              93.7935
slow_mos_cold           transconductor              pole_mhz_range0            503.951
slow_mos_cold           transconductor              supply_ua_range0           130.733
slow_mos_cold           transconductor              supply_ua_per_us_range0    1.30542
slow_mos_cold           transconductor              margin_pair_range0         1.38393
slow_mos_cold           transconductor              margin_fold_range0         1.22062
slow_mos_cold           transconductor              cmc_v_range0               1.46287
slow_mos_cold           transconductor              noise_factor_range0        4.14999
slow_mos_cold           transconductor              noise_temp_c_range0        -20
slow_mos_cold           transconductor              gout_us_range0             0.103246
slow_mos_cold           transconductor              cout_ff_range0             17.8743
slow_mos_cold           transconductor              hd3_db_range0              -41.7704
slow_mos_cold           transconductor              trim_code_range1           7
slow_mos_cold           transconductor              g_us_range1                200.315
slow_mos_cold           transconductor              cin_ff_range1              106.741
slow_mos_cold           transconductor              pole_mhz_range1            505.224
slow_mos_cold           transconductor              supply_ua_range1           261.154
slow_mos_cold           transconductor              supply_ua_per_us_range1    1.30372
slow_mos_cold           transconductor              margin_pair_range1         1.38378
slow_mos_cold           transconductor              margin_fold_range1         1.22048
slow_mos_cold           transconductor              cmc_v_range1               1.46354
slow_mos_cold           transconductor              noise_factor_range1        4.06541
slow_mos_cold           transconductor              noise_temp_c_range1        -20
slow_mos_cold           transconductor              gout_us_range1             0.20627
slow_mos_cold           transconductor              cout_ff_range1             18.5948
slow_mos_cold           transconductor              hd3_db_range1              -41.8078
slow_mos_cold           cmfb                        offset_range0_mv           -14.0501
slow_mos_cold           cmfb                        supply_range0_ua           28.0205
slow_mos_cold           cmfb                        cell_supply_range0_ua      130.416
slow_mos_cold           cmfb                        vcm_range0_v               1.73976
slow_mos_cold           cmfb                        offset_vcm_1p55_range0_mv  -15.768
slow_mos_cold           cmfb                        offset_vcm_1p95_range0_mv  -12.7969
slow_mos_cold           cmfb                        cm_gain_range0             0.924751
slow_mos_cold           cmfb                        sense_error_range0_mv      1.25058
slow_mos_cold           cmfb                        cin_ff_per_k_range0        100.919
slow_mos_cold           cmfb                        cin_ff_fixed_range0        11.9465
slow_mos_cold           cmfb                        offset_range1_mv           -14.0501
slow_mos_cold           cmfb                        supply_range1_ua           28.0205
slow_mos_cold           cmfb                        cell_supply_range1_ua      260.831
slow_mos_cold           cmfb                        vcm_range1_v               1.73976
slow_mos_cold           cmfb                        offset_vcm_1p55_range1_mv  -15.768
slow_mos_cold           cmfb                        offset_vcm_1p95_range1_mv  -12.7969
slow_mos_cold           cmfb                        cm_gain_range1             0.924751
slow_mos_cold           cmfb                        sense_error_range1_mv      1.25058
slow_mos_cold           cmfb                        cin_ff_per_k_range1        100.919
slow_mos_cold           cmfb                        cin_ff_fixed_range1        11.9465
slow_mos_cold           bias                        core_ua_code0              9.54187
slow_mos_cold           bias                        core_ua_code15             19.8124
slow_mos_cold           bias                        core_ua_code7              13.9993
slow_mos_cold           bias                        supply_ua                  95.6351
slow_mos_cold           bias                        tail_v                     1.24482
slow_mos_cold           bias                        ncas_v                     1.45278
slow_mos_cold           bias                        pcas_v                     1.02461
slow_mos_cold           bias                        vcm_v                      1.73976
slow_mos_cold           bias                        bias_v_range0              1.22914
slow_mos_cold           bias                        startup_fraction           3.19501E-12
slow_mos_cold           bias                        bias_v_range1              1.22914
slow_mos_cold           startup (fs_mhz=13.5)       core_expected_ua           13.9993
slow_mos_cold           startup (fs_mhz=13.5)       settle_ramp_us             0
slow_mos_cold           startup (fs_mhz=13.5)       core_ratio_ramp            0.999998
slow_mos_cold           startup (fs_mhz=13.5)       startup_fraction_ramp      3.19501E-12
slow_mos_cold           startup (fs_mhz=13.5)       settle_us                  0
slow_mos_cold           startup (fs_mhz=13.5)       settle_static_us           0.131025
slow_mos_cold           startup (fs_mhz=13.5)       core_ratio_static          0.999998
slow_mos_cold           startup (fs_mhz=13.5)       startup_fraction_static    3.19501E-12
slow_mos_cold           startup (fs_mhz=13.5)       startup_standing_fraction  0.0701641
slow_mos_cold           startup (fs_mhz=13.5)       settle_us                  0.131025
slow_mos_cold           startup (fs_mhz=27)         core_expected_ua           13.9993
slow_mos_cold           startup (fs_mhz=27)         settle_ramp_us             0
slow_mos_cold           startup (fs_mhz=27)         core_ratio_ramp            0.999998
slow_mos_cold           startup (fs_mhz=27)         startup_fraction_ramp      3.19501E-12
slow_mos_cold           startup (fs_mhz=27)         settle_us                  0
slow_mos_cold           startup (fs_mhz=27)         settle_static_us           0.131025
slow_mos_cold           startup (fs_mhz=27)         core_ratio_static          0.999998
slow_mos_cold           startup (fs_mhz=27)         startup_fraction_static    3.19501E-12
slow_mos_cold           startup (fs_mhz=27)         startup_standing_fraction  0.0701641
slow_mos_cold           startup (fs_mhz=27)         settle_us                  0.131025
fast_hot_low_supply     transconductor              gmrs_code0                 2.76925
fast_hot_low_supply     transconductor              tail_ua_code0              35.4821
fast_hot_low_supply     transconductor              supply_ua_code0            132.785
fast_hot_low_supply     transconductor              hd3_db_code0               -44.6257
fast_hot_low_supply     transconductor              gmrs_code7                 2.63901
fast_hot_low_supply     transconductor              tail_ua_code7              50.3345
fast_hot_low_supply     transconductor              supply_ua_code7            189.63
fast_hot_low_supply     transconductor              hd3_db_code7               -47.3642
fast_hot_low_supply     transconductor              gmrs_code15                2.54275
fast_hot_low_supply     transconductor              tail_ua_code15             69.7186
fast_hot_low_supply     transconductor              supply_ua_code15           264.112
fast_hot_low_supply     transconductor              hd3_db_code15              -49.5875
fast_hot_low_supply     transconductor              trim_code_range0           4
fast_hot_low_supply     transconductor              g_us_range0                98.7206
fast_hot_low_supply     transconductor              cin_ff_range0              97.2569
fast_hot_low_supply     transconductor              pole_mhz_range0            695.603
fast_hot_low_supply     transconductor              supply_ua_range0           164.173
fast_hot_low_supply     transconductor              supply_ua_per_us_range0    1.66301
fast_hot_low_supply     transconductor              margin_pair_range0         1.76983
fast_hot_low_supply     transconductor              margin_fold_range0         1.54649
fast_hot_low_supply     transconductor              cmc_v_range0               1.49565
fast_hot_low_supply     transconductor              noise_factor_range0        4.21625
fast_hot_low_supply     transconductor              noise_temp_c_range0        85
fast_hot_low_supply     transconductor              gout_us_range0             0.189187
fast_hot_low_supply     transconductor              cout_ff_range0             19.5324
fast_hot_low_supply     transconductor              hd3_db_range0              -46.2065
fast_hot_low_supply     transconductor              trim_code_range1           4
fast_hot_low_supply     transconductor              g_us_range1                197.486
fast_hot_low_supply     transconductor              cin_ff_range1              110.953
fast_hot_low_supply     transconductor              pole_mhz_range1            698.385
fast_hot_low_supply     transconductor              supply_ua_range1           327.872
fast_hot_low_supply     transconductor              supply_ua_per_us_range1    1.66023
fast_hot_low_supply     transconductor              margin_pair_range1         1.76943
fast_hot_low_supply     transconductor              margin_fold_range1         1.54614
fast_hot_low_supply     transconductor              cmc_v_range1               1.49665
fast_hot_low_supply     transconductor              noise_factor_range1        4.1311
fast_hot_low_supply     transconductor              noise_temp_c_range1        85
fast_hot_low_supply     transconductor              gout_us_range1             0.376632
fast_hot_low_supply     transconductor              cout_ff_range1             22.125
fast_hot_low_supply     transconductor              hd3_db_range1              -46.265
fast_hot_low_supply     cmfb                        offset_range0_mv           -25.8522
fast_hot_low_supply     cmfb                        supply_range0_ua           40.3707
fast_hot_low_supply     cmfb                        cell_supply_range0_ua      189.652
fast_hot_low_supply     cmfb                        vcm_range0_v               1.73976
fast_hot_low_supply     cmfb                        offset_vcm_1p55_range0_mv  -28.1926
fast_hot_low_supply     cmfb                        offset_vcm_1p95_range0_mv  -25.5239
fast_hot_low_supply     cmfb                        cm_gain_range0             0.929342
fast_hot_low_supply     cmfb                        sense_error_range0_mv      1.03592
fast_hot_low_supply     cmfb                        cin_ff_per_k_range0        90.8634
fast_hot_low_supply     cmfb                        cin_ff_fixed_range0        12.5681
fast_hot_low_supply     cmfb                        offset_range1_mv           -25.8524
fast_hot_low_supply     cmfb                        supply_range1_ua           40.3707
fast_hot_low_supply     cmfb                        cell_supply_range1_ua      379.303
fast_hot_low_supply     cmfb                        vcm_range1_v               1.73976
fast_hot_low_supply     cmfb                        offset_vcm_1p55_range1_mv  -28.1929
fast_hot_low_supply     cmfb                        offset_vcm_1p95_range1_mv  -25.5242
fast_hot_low_supply     cmfb                        cm_gain_range1             0.929342
fast_hot_low_supply     cmfb                        sense_error_range1_mv      1.03592
fast_hot_low_supply     cmfb                        cin_ff_per_k_range1        90.8634
fast_hot_low_supply     cmfb                        cin_ff_fixed_range1        12.5681
fast_hot_low_supply     bias                        core_ua_code0              13.9047
fast_hot_low_supply     bias                        core_ua_code15             28.9031
fast_hot_low_supply     bias                        core_ua_code7              20.3857
fast_hot_low_supply     bias                        supply_ua                  134.655
fast_hot_low_supply     bias                        tail_v                     1.2674
fast_hot_low_supply     bias                        ncas_v                     1.56998
fast_hot_low_supply     bias                        pcas_v                     0.816237
fast_hot_low_supply     bias                        vcm_v                      1.73976
fast_hot_low_supply     bias                        bias_v_range0              1.24993
fast_hot_low_supply     bias                        startup_fraction           1.29679E-07
fast_hot_low_supply     bias                        bias_v_range1              1.24993
fast_hot_low_supply     startup (fs_mhz=13.5)       core_expected_ua           20.3858
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_ramp_us             0
fast_hot_low_supply     startup (fs_mhz=13.5)       core_ratio_ramp            0.999997
fast_hot_low_supply     startup (fs_mhz=13.5)       startup_fraction_ramp      1.29679E-07
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_us                  0
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_static_us           0.134367
fast_hot_low_supply     startup (fs_mhz=13.5)       core_ratio_static          0.999997
fast_hot_low_supply     startup (fs_mhz=13.5)       startup_fraction_static    1.29679E-07
fast_hot_low_supply     startup (fs_mhz=13.5)       startup_standing_fraction  0.0416294
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_us                  0.134367
fast_hot_low_supply     startup (fs_mhz=27)         core_expected_ua           20.3858
fast_hot_low_supply     startup (fs_mhz=27)         settle_ramp_us             0
fast_hot_low_supply     startup (fs_mhz=27)         core_ratio_ramp            0.999997
fast_hot_low_supply     startup (fs_mhz=27)         startup_fraction_ramp      1.29679E-07
fast_hot_low_supply     startup (fs_mhz=27)         settle_us                  0
fast_hot_low_supply     startup (fs_mhz=27)         settle_static_us           0.134367
fast_hot_low_supply     startup (fs_mhz=27)         core_ratio_static          0.999997
fast_hot_low_supply     startup (fs_mhz=27)         startup_fraction_static    1.29679E-07
fast_hot_low_supply     startup (fs_mhz=27)         startup_standing_fraction  0.0416294
fast_hot_low_supply     startup (fs_mhz=27)         settle_us                  0.134367
fast_cold_low_supply    transconductor              gmrs_code0                 2.83958
fast_cold_low_supply    transconductor              tail_ua_code0              28.1511
fast_cold_low_supply    transconductor              supply_ua_code0            105.901
fast_cold_low_supply    transconductor              hd3_db_code0               -39.4726
fast_cold_low_supply    transconductor              gmrs_code7                 2.69503
fast_cold_low_supply    transconductor              tail_ua_code7              39.756
fast_cold_low_supply    transconductor              supply_ua_code7            150.487
fast_cold_low_supply    transconductor              hd3_db_code7               -42.2192
fast_cold_low_supply    transconductor              gmrs_code15                2.59739
fast_cold_low_supply    transconductor              tail_ua_code15             55.0577
fast_cold_low_supply    transconductor              supply_ua_code15           208.926
fast_cold_low_supply    transconductor              hd3_db_code15              -44.8348
fast_cold_low_supply    transconductor              trim_code_range0           3
fast_cold_low_supply    transconductor              g_us_range0                98.4233
fast_cold_low_supply    transconductor              cin_ff_range0              96.0038
fast_cold_low_supply    transconductor              pole_mhz_range0            544.656
fast_cold_low_supply    transconductor              supply_ua_range0           124.204
fast_cold_low_supply    transconductor              supply_ua_per_us_range0    1.26194
fast_cold_low_supply    transconductor              margin_pair_range0         1.33724
fast_cold_low_supply    transconductor              margin_fold_range0         1.16073
fast_cold_low_supply    transconductor              cmc_v_range0               1.65495
fast_cold_low_supply    transconductor              noise_factor_range0        4.31544
fast_cold_low_supply    transconductor              noise_temp_c_range0        -20
fast_cold_low_supply    transconductor              gout_us_range0             0.134049
fast_cold_low_supply    transconductor              cout_ff_range0             17.3597
fast_cold_low_supply    transconductor              hd3_db_range0              -40.6925
fast_cold_low_supply    transconductor              trim_code_range1           3
fast_cold_low_supply    transconductor              g_us_range1                196.969
fast_cold_low_supply    transconductor              cin_ff_range1              109.343
fast_cold_low_supply    transconductor              pole_mhz_range1            545.562
fast_cold_low_supply    transconductor              supply_ua_range1           247.147
fast_cold_low_supply    transconductor              supply_ua_per_us_range1    1.25475
fast_cold_low_supply    transconductor              margin_pair_range1         1.33641
fast_cold_low_supply    transconductor              margin_fold_range1         1.16001
fast_cold_low_supply    transconductor              cmc_v_range1               1.65747
fast_cold_low_supply    transconductor              noise_factor_range1        4.2368
fast_cold_low_supply    transconductor              noise_temp_c_range1        -20
fast_cold_low_supply    transconductor              gout_us_range1             0.267191
fast_cold_low_supply    transconductor              cout_ff_range1             17.9618
fast_cold_low_supply    transconductor              hd3_db_range1              -40.7675
fast_cold_low_supply    cmfb                        offset_range0_mv           -13.4369
fast_cold_low_supply    cmfb                        supply_range0_ua           32.2715
fast_cold_low_supply    cmfb                        cell_supply_range0_ua      149.702
fast_cold_low_supply    cmfb                        vcm_range0_v               1.73973
fast_cold_low_supply    cmfb                        offset_vcm_1p55_range0_mv  -14.8744
fast_cold_low_supply    cmfb                        offset_vcm_1p95_range0_mv  -12.3111
fast_cold_low_supply    cmfb                        cm_gain_range0             0.910952
fast_cold_low_supply    cmfb                        sense_error_range0_mv      1.07728
fast_cold_low_supply    cmfb                        cin_ff_per_k_range0        90.8197
fast_cold_low_supply    cmfb                        cin_ff_fixed_range0        12.3718
fast_cold_low_supply    cmfb                        offset_range1_mv           -13.4369
fast_cold_low_supply    cmfb                        supply_range1_ua           32.2715
fast_cold_low_supply    cmfb                        cell_supply_range1_ua      299.404
fast_cold_low_supply    cmfb                        vcm_range1_v               1.73973
fast_cold_low_supply    cmfb                        offset_vcm_1p55_range1_mv  -14.8744
fast_cold_low_supply    cmfb                        offset_vcm_1p95_range1_mv  -12.3111
fast_cold_low_supply    cmfb                        cm_gain_range1             0.910952
fast_cold_low_supply    cmfb                        sense_error_range1_mv      1.07728
fast_cold_low_supply    cmfb                        cin_ff_per_k_range1        90.8197
fast_cold_low_supply    cmfb                        cin_ff_fixed_range1        12.3718
fast_cold_low_supply    bias                        core_ua_code0              10.9783
fast_cold_low_supply    bias                        core_ua_code15             22.6819
fast_cold_low_supply    bias                        core_ua_code7              16.0689
fast_cold_low_supply    bias                        supply_ua                  109.398
fast_cold_low_supply    bias                        tail_v                     1.16248
fast_cold_low_supply    bias                        ncas_v                     1.37615
fast_cold_low_supply    bias                        pcas_v                     1.11053
fast_cold_low_supply    bias                        vcm_v                      1.73973
fast_cold_low_supply    bias                        bias_v_range0              1.14817
fast_cold_low_supply    bias                        startup_fraction           5.29203E-11
fast_cold_low_supply    bias                        bias_v_range1              1.14817
fast_cold_low_supply    startup (fs_mhz=13.5)       core_expected_ua           16.0689
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_ramp_us             0
fast_cold_low_supply    startup (fs_mhz=13.5)       core_ratio_ramp            1
fast_cold_low_supply    startup (fs_mhz=13.5)       startup_fraction_ramp      5.29203E-11
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_us                  0
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_static_us           0.109047
fast_cold_low_supply    startup (fs_mhz=13.5)       core_ratio_static          1
fast_cold_low_supply    startup (fs_mhz=13.5)       startup_fraction_static    5.29203E-11
fast_cold_low_supply    startup (fs_mhz=13.5)       startup_standing_fraction  0.0715536
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_us                  0.109047
fast_cold_low_supply    startup (fs_mhz=27)         core_expected_ua           16.0689
fast_cold_low_supply    startup (fs_mhz=27)         settle_ramp_us             0
fast_cold_low_supply    startup (fs_mhz=27)         core_ratio_ramp            1
fast_cold_low_supply    startup (fs_mhz=27)         startup_fraction_ramp      5.29203E-11
fast_cold_low_supply    startup (fs_mhz=27)         settle_us                  0
fast_cold_low_supply    startup (fs_mhz=27)         settle_static_us           0.109047
fast_cold_low_supply    startup (fs_mhz=27)         core_ratio_static          1
fast_cold_low_supply    startup (fs_mhz=27)         startup_fraction_static    5.29203E-11
fast_cold_low_supply    startup (fs_mhz=27)         startup_standing_fraction  0.0715536
fast_cold_low_supply    startup (fs_mhz=27)         settle_us                  0.109047
fast_cold               transconductor              gmrs_code0                 2.9668
fast_cold               transconductor              tail_ua_code0              29.9389
fast_cold               transconductor              supply_ua_code0            112.559
fast_cold               transconductor              hd3_db_code0               -41.0334
fast_cold               transconductor              gmrs_code7                 2.80918
fast_cold               transconductor              tail_ua_code7              42.2501
fast_cold               transconductor              supply_ua_code7            159.679
fast_cold               transconductor              hd3_db_code7               -43.6715
fast_cold               transconductor              gmrs_code15                2.70137
fast_cold               transconductor              tail_ua_code15             58.4475
fast_cold               transconductor              supply_ua_code15           221.321
fast_cold               transconductor              hd3_db_code15              -46.1174
fast_cold               transconductor              trim_code_range0           3
fast_cold               transconductor              g_us_range0                100.401
fast_cold               transconductor              cin_ff_range0              92.575
fast_cold               transconductor              pole_mhz_range0            599.145
fast_cold               transconductor              supply_ua_range0           131.92
fast_cold               transconductor              supply_ua_per_us_range0    1.31394
fast_cold               transconductor              margin_pair_range0         1.39386
fast_cold               transconductor              margin_fold_range0         1.21119
fast_cold               transconductor              cmc_v_range0               2.22872
fast_cold               transconductor              noise_factor_range0        4.3527
fast_cold               transconductor              noise_temp_c_range0        -20
fast_cold               transconductor              gout_us_range0             0.111529
fast_cold               transconductor              cout_ff_range0             16.8179
fast_cold               transconductor              hd3_db_range0              -42.2136
fast_cold               transconductor              trim_code_range1           3
fast_cold               transconductor              g_us_range1                200.887
fast_cold               transconductor              cin_ff_range1              105.815
fast_cold               transconductor              pole_mhz_range1            599.953
fast_cold               transconductor              supply_ua_range1           262.707
fast_cold               transconductor              supply_ua_per_us_range1    1.30774
fast_cold               transconductor              margin_pair_range1         1.39327
fast_cold               transconductor              margin_fold_range1         1.21068
fast_cold               transconductor              cmc_v_range1               2.23092
fast_cold               transconductor              noise_factor_range1        4.27029
fast_cold               transconductor              noise_temp_c_range1        -20
fast_cold               transconductor              gout_us_range1             0.222574
fast_cold               transconductor              cout_ff_range1             17.2814
fast_cold               transconductor              hd3_db_range1              -42.2767
fast_cold               cmfb                        offset_range0_mv           -10.983
fast_cold               cmfb                        supply_range0_ua           34.2218
fast_cold               cmfb                        cell_supply_range0_ua      159.044
fast_cold               cmfb                        vcm_range0_v               2.08768
fast_cold               cmfb                        offset_vcm_1p55_range0_mv  -14.5572
fast_cold               cmfb                        offset_vcm_1p95_range0_mv  -11.6602
fast_cold               cmfb                        cm_gain_range0             0.909102
fast_cold               cmfb                        sense_error_range0_mv      1.32494
fast_cold               cmfb                        cin_ff_per_k_range0        90.8076
fast_cold               cmfb                        cin_ff_fixed_range0        12.1467
fast_cold               cmfb                        offset_range1_mv           -10.983
fast_cold               cmfb                        supply_range1_ua           34.2218
fast_cold               cmfb                        cell_supply_range1_ua      318.088
fast_cold               cmfb                        vcm_range1_v               2.08768
fast_cold               cmfb                        offset_vcm_1p55_range1_mv  -14.5572
fast_cold               cmfb                        offset_vcm_1p95_range1_mv  -11.6601
fast_cold               cmfb                        cm_gain_range1             0.909102
fast_cold               cmfb                        sense_error_range1_mv      1.32494
fast_cold               cmfb                        cin_ff_per_k_range1        90.8076
fast_cold               cmfb                        cin_ff_fixed_range1        12.1467
fast_cold               bias                        core_ua_code0              11.6875
fast_cold               bias                        core_ua_code15             23.9919
fast_cold               bias                        core_ua_code7              17.0462
fast_cold               bias                        supply_ua                  118.175
fast_cold               bias                        tail_v                     1.18333
fast_cold               bias                        ncas_v                     1.41278
fast_cold               bias                        pcas_v                     1.65079
fast_cold               bias                        vcm_v                      2.08768
fast_cold               bias                        bias_v_range0              1.1699
fast_cold               bias                        startup_fraction           8.02058E-11
fast_cold               bias                        bias_v_range1              1.1699
fast_cold               startup (fs_mhz=13.5)       core_expected_ua           17.0462
fast_cold               startup (fs_mhz=13.5)       settle_ramp_us             0
fast_cold               startup (fs_mhz=13.5)       core_ratio_ramp            1
fast_cold               startup (fs_mhz=13.5)       startup_fraction_ramp      8.02058E-11
fast_cold               startup (fs_mhz=13.5)       settle_us                  0
fast_cold               startup (fs_mhz=13.5)       settle_static_us           0.107177
fast_cold               startup (fs_mhz=13.5)       core_ratio_static          1
fast_cold               startup (fs_mhz=13.5)       startup_fraction_static    8.02058E-11
fast_cold               startup (fs_mhz=13.5)       startup_standing_fraction  0.100042
fast_cold               startup (fs_mhz=13.5)       settle_us                  0.107177
fast_cold               startup (fs_mhz=27)         core_expected_ua           17.0462
fast_cold               startup (fs_mhz=27)         settle_ramp_us             0
fast_cold               startup (fs_mhz=27)         core_ratio_ramp            1
fast_cold               startup (fs_mhz=27)         startup_fraction_ramp      8.02058E-11
fast_cold               startup (fs_mhz=27)         settle_us                  0
fast_cold               startup (fs_mhz=27)         settle_static_us           0.107177
fast_cold               startup (fs_mhz=27)         core_ratio_static          1
fast_cold               startup (fs_mhz=27)         startup_fraction_static    8.02058E-11
fast_cold               startup (fs_mhz=27)         startup_standing_fraction  0.100042
fast_cold               startup (fs_mhz=27)         settle_us                  0.107177
slow_mos_fast_passives  transconductor              gmrs_code0                 2.76671
slow_mos_fast_passives  transconductor              tail_ua_code0              32.6004
slow_mos_fast_passives  transconductor              supply_ua_code0            121.396
slow_mos_fast_passives  transconductor              hd3_db_code0               -43.0714
slow_mos_fast_passives  transconductor              gmrs_code7                 2.6309
slow_mos_fast_passives  transconductor              tail_ua_code7              46.2952
slow_mos_fast_passives  transconductor              supply_ua_code7            173.817
slow_mos_fast_passives  transconductor              hd3_db_code7               -45.7953
slow_mos_fast_passives  transconductor              gmrs_code15                2.53656
slow_mos_fast_passives  transconductor              tail_ua_code15             64.412
slow_mos_fast_passives  transconductor              supply_ua_code15           242.966
slow_mos_fast_passives  transconductor              hd3_db_code15              -48.5819
slow_mos_fast_passives  transconductor              trim_code_range0           4
slow_mos_fast_passives  transconductor              g_us_range0                99.6337
slow_mos_fast_passives  transconductor              cin_ff_range0              92.3121
slow_mos_fast_passives  transconductor              pole_mhz_range0            855.954
slow_mos_fast_passives  transconductor              supply_ua_range0           150.318
slow_mos_fast_passives  transconductor              supply_ua_per_us_range0    1.50871
slow_mos_fast_passives  transconductor              margin_pair_range0         1.6118
slow_mos_fast_passives  transconductor              margin_fold_range0         1.40471
slow_mos_fast_passives  transconductor              cmc_v_range0               1.70897
slow_mos_fast_passives  transconductor              noise_factor_range0        4.25737
slow_mos_fast_passives  transconductor              noise_temp_c_range0        27
slow_mos_fast_passives  transconductor              gout_us_range0             0.132962
slow_mos_fast_passives  transconductor              cout_ff_range0             17.7882
slow_mos_fast_passives  transconductor              hd3_db_range0              -44.6571
slow_mos_fast_passives  transconductor              trim_code_range1           4
slow_mos_fast_passives  transconductor              g_us_range1                199.271
slow_mos_fast_passives  transconductor              cin_ff_range1              105.059
slow_mos_fast_passives  transconductor              pole_mhz_range1            860.352
slow_mos_fast_passives  transconductor              supply_ua_range1           300.592
slow_mos_fast_passives  transconductor              supply_ua_per_us_range1    1.50845
slow_mos_fast_passives  transconductor              margin_pair_range1         1.61176
slow_mos_fast_passives  transconductor              margin_fold_range1         1.40468
slow_mos_fast_passives  transconductor              cmc_v_range1               1.70906
slow_mos_fast_passives  transconductor              noise_factor_range1        4.1636
slow_mos_fast_passives  transconductor              noise_temp_c_range1        27
slow_mos_fast_passives  transconductor              gout_us_range1             0.26588
slow_mos_fast_passives  transconductor              cout_ff_range1             18.5699
slow_mos_fast_passives  transconductor              hd3_db_range1              -44.6997
slow_mos_fast_passives  cmfb                        offset_range0_mv           -19.165
slow_mos_fast_passives  cmfb                        supply_range0_ua           37.1102
slow_mos_fast_passives  cmfb                        cell_supply_range0_ua      174.239
slow_mos_fast_passives  cmfb                        vcm_range0_v               1.91372
slow_mos_fast_passives  cmfb                        offset_vcm_1p55_range0_mv  -23.4826
slow_mos_fast_passives  cmfb                        offset_vcm_1p95_range0_mv  -18.932
slow_mos_fast_passives  cmfb                        cm_gain_range0             0.951728
slow_mos_fast_passives  cmfb                        sense_error_range0_mv      1.86704
slow_mos_fast_passives  cmfb                        cin_ff_per_k_range0        90.8165
slow_mos_fast_passives  cmfb                        cin_ff_fixed_range0        12.065
slow_mos_fast_passives  cmfb                        offset_range1_mv           -19.165
slow_mos_fast_passives  cmfb                        supply_range1_ua           37.1102
slow_mos_fast_passives  cmfb                        cell_supply_range1_ua      348.478
slow_mos_fast_passives  cmfb                        vcm_range1_v               1.91372
slow_mos_fast_passives  cmfb                        offset_vcm_1p55_range1_mv  -23.4826
slow_mos_fast_passives  cmfb                        offset_vcm_1p95_range1_mv  -18.932
slow_mos_fast_passives  cmfb                        cm_gain_range1             0.951728
slow_mos_fast_passives  cmfb                        sense_error_range1_mv      1.86704
slow_mos_fast_passives  cmfb                        cin_ff_per_k_range1        90.8165
slow_mos_fast_passives  cmfb                        cin_ff_fixed_range1        12.065
slow_mos_fast_passives  bias                        core_ua_code0              12.7221
slow_mos_fast_passives  bias                        core_ua_code15             26.5445
slow_mos_fast_passives  bias                        core_ua_code7              18.7011
slow_mos_fast_passives  bias                        supply_ua                  126.163
slow_mos_fast_passives  bias                        tail_v                     1.34027
slow_mos_fast_passives  bias                        ncas_v                     1.60464
slow_mos_fast_passives  bias                        pcas_v                     1.07928
slow_mos_fast_passives  bias                        vcm_v                      1.91372
slow_mos_fast_passives  bias                        bias_v_range0              1.32294
slow_mos_fast_passives  bias                        startup_fraction           2.83114E-10
slow_mos_fast_passives  bias                        bias_v_range1              1.32294
slow_mos_fast_passives  startup (fs_mhz=13.5)       core_expected_ua           18.7011
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_ramp_us             0
slow_mos_fast_passives  startup (fs_mhz=13.5)       core_ratio_ramp            1
slow_mos_fast_passives  startup (fs_mhz=13.5)       startup_fraction_ramp      2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_us                  0
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_static_us           0.12755
slow_mos_fast_passives  startup (fs_mhz=13.5)       core_ratio_static          1
slow_mos_fast_passives  startup (fs_mhz=13.5)       startup_fraction_static    2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)       startup_standing_fraction  0.0567989
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_us                  0.12755
slow_mos_fast_passives  startup (fs_mhz=27)         core_expected_ua           18.7011
slow_mos_fast_passives  startup (fs_mhz=27)         settle_ramp_us             0
slow_mos_fast_passives  startup (fs_mhz=27)         core_ratio_ramp            1
slow_mos_fast_passives  startup (fs_mhz=27)         startup_fraction_ramp      2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=27)         settle_us                  0
slow_mos_fast_passives  startup (fs_mhz=27)         settle_static_us           0.12755
slow_mos_fast_passives  startup (fs_mhz=27)         core_ratio_static          1
slow_mos_fast_passives  startup (fs_mhz=27)         startup_fraction_static    2.83114E-10
slow_mos_fast_passives  startup (fs_mhz=27)         startup_standing_fraction  0.0567989
slow_mos_fast_passives  startup (fs_mhz=27)         settle_us                  0.12755
fast_mos_slow_passives  transconductor              gmrs_code0                 2.9323
fast_mos_slow_passives  transconductor              tail_ua_code0              24.1104
fast_mos_slow_passives  transconductor              supply_ua_code0            91.3265
fast_mos_slow_passives  transconductor              hd3_db_code0               -40.4158
fast_mos_slow_passives  transconductor              gmrs_code7                 2.78676
fast_mos_slow_passives  transconductor              tail_ua_code7              33.9218
fast_mos_slow_passives  transconductor              supply_ua_code7            128.684
fast_mos_slow_passives  transconductor              hd3_db_code7               -43.1068
fast_mos_slow_passives  transconductor              gmrs_code15                2.68509
fast_mos_slow_passives  transconductor              tail_ua_code15             46.83
fast_mos_slow_passives  transconductor              supply_ua_code15           177.632
fast_mos_slow_passives  transconductor              hd3_db_code15              -45.6254
fast_mos_slow_passives  transconductor              trim_code_range0           9
fast_mos_slow_passives  transconductor              g_us_range0                98.8505
fast_mos_slow_passives  transconductor              cin_ff_range0              94.8768
fast_mos_slow_passives  transconductor              pole_mhz_range0            570.072
fast_mos_slow_passives  transconductor              supply_ua_range0           140.195
fast_mos_slow_passives  transconductor              supply_ua_per_us_range0    1.41825
fast_mos_slow_passives  transconductor              margin_pair_range0         1.49535
fast_mos_slow_passives  transconductor              margin_fold_range0         1.32732
fast_mos_slow_passives  transconductor              cmc_v_range0               1.83676
fast_mos_slow_passives  transconductor              noise_factor_range0        4.06777
fast_mos_slow_passives  transconductor              noise_temp_c_range0        27
fast_mos_slow_passives  transconductor              gout_us_range0             0.0683943
fast_mos_slow_passives  transconductor              cout_ff_range0             17.4261
fast_mos_slow_passives  transconductor              hd3_db_range0              -43.7874
fast_mos_slow_passives  transconductor              trim_code_range1           9
fast_mos_slow_passives  transconductor              g_us_range1                197.732
fast_mos_slow_passives  transconductor              cin_ff_range1              108.432
fast_mos_slow_passives  transconductor              pole_mhz_range1            571.02
fast_mos_slow_passives  transconductor              supply_ua_range1           279.714
fast_mos_slow_passives  transconductor              supply_ua_per_us_range1    1.41462
fast_mos_slow_passives  transconductor              margin_pair_range1         1.49512
fast_mos_slow_passives  transconductor              margin_fold_range1         1.32711
fast_mos_slow_passives  transconductor              cmc_v_range1               1.83826
fast_mos_slow_passives  transconductor              noise_factor_range1        3.99203
fast_mos_slow_passives  transconductor              noise_temp_c_range1        27
fast_mos_slow_passives  transconductor              gout_us_range1             0.136433
fast_mos_slow_passives  transconductor              cout_ff_range1             18.1824
fast_mos_slow_passives  transconductor              hd3_db_range1              -43.8198
fast_mos_slow_passives  cmfb                        offset_range0_mv           -14.4472
fast_mos_slow_passives  cmfb                        supply_range0_ua           27.391
fast_mos_slow_passives  cmfb                        cell_supply_range0_ua      127.747
fast_mos_slow_passives  cmfb                        vcm_range0_v               1.91377
fast_mos_slow_passives  cmfb                        offset_vcm_1p55_range0_mv  -16.8969
fast_mos_slow_passives  cmfb                        offset_vcm_1p95_range0_mv  -14.2655
fast_mos_slow_passives  cmfb                        cm_gain_range0             0.900137
fast_mos_slow_passives  cmfb                        sense_error_range0_mv      1.3366
fast_mos_slow_passives  cmfb                        cin_ff_per_k_range0        111.088
fast_mos_slow_passives  cmfb                        cin_ff_fixed_range0        11.9898
fast_mos_slow_passives  cmfb                        offset_range1_mv           -14.4472
fast_mos_slow_passives  cmfb                        supply_range1_ua           27.391
fast_mos_slow_passives  cmfb                        cell_supply_range1_ua      255.494
fast_mos_slow_passives  cmfb                        vcm_range1_v               1.91377
fast_mos_slow_passives  cmfb                        offset_vcm_1p55_range1_mv  -16.8969
fast_mos_slow_passives  cmfb                        offset_vcm_1p95_range1_mv  -14.2655
fast_mos_slow_passives  cmfb                        cm_gain_range1             0.900137
fast_mos_slow_passives  cmfb                        sense_error_range1_mv      1.3366
fast_mos_slow_passives  cmfb                        cin_ff_per_k_range1        111.088
fast_mos_slow_passives  cmfb                        cin_ff_fixed_range1        11.9898
fast_mos_slow_passives  bias                        core_ua_code0              9.43901
fast_mos_slow_passives  bias                        core_ua_code15             19.2331
fast_mos_slow_passives  bias                        core_ua_code7              13.6972
fast_mos_slow_passives  bias                        supply_ua                  93.9855
fast_mos_slow_passives  bias                        tail_v                     1.13356
fast_mos_slow_passives  bias                        ncas_v                     1.37573
fast_mos_slow_passives  bias                        pcas_v                     1.42026
fast_mos_slow_passives  bias                        vcm_v                      1.91377
fast_mos_slow_passives  bias                        bias_v_range0              1.12026
fast_mos_slow_passives  bias                        startup_fraction           5.76396E-09
fast_mos_slow_passives  bias                        bias_v_range1              1.12026
fast_mos_slow_passives  startup (fs_mhz=13.5)       core_expected_ua           13.6972
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_ramp_us             0
fast_mos_slow_passives  startup (fs_mhz=13.5)       core_ratio_ramp            0.999999
fast_mos_slow_passives  startup (fs_mhz=13.5)       startup_fraction_ramp      5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_us                  0
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_static_us           0.133461
fast_mos_slow_passives  startup (fs_mhz=13.5)       core_ratio_static          0.999999
fast_mos_slow_passives  startup (fs_mhz=13.5)       startup_fraction_static    5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)       startup_standing_fraction  0.0897848
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_us                  0.133461
fast_mos_slow_passives  startup (fs_mhz=27)         core_expected_ua           13.6972
fast_mos_slow_passives  startup (fs_mhz=27)         settle_ramp_us             0
fast_mos_slow_passives  startup (fs_mhz=27)         core_ratio_ramp            0.999999
fast_mos_slow_passives  startup (fs_mhz=27)         startup_fraction_ramp      5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=27)         settle_us                  0
fast_mos_slow_passives  startup (fs_mhz=27)         settle_static_us           0.133461
fast_mos_slow_passives  startup (fs_mhz=27)         core_ratio_static          0.999999
fast_mos_slow_passives  startup (fs_mhz=27)         startup_fraction_static    5.76396E-09
fast_mos_slow_passives  startup (fs_mhz=27)         startup_standing_fraction  0.0897848
fast_mos_slow_passives  startup (fs_mhz=27)         settle_us                  0.133461
slow_hot                transconductor              gmrs_code0                 2.72287
slow_hot                transconductor              tail_ua_code0              27.0465
slow_hot                transconductor              supply_ua_code0            101.29
slow_hot                transconductor              hd3_db_code0               -43.4095
slow_hot                transconductor              gmrs_code7                 2.59534
slow_hot                transconductor              tail_ua_code7              38.2397
slow_hot                transconductor              supply_ua_code7            143.97
slow_hot                transconductor              hd3_db_code7               -46.2007
slow_hot                transconductor              gmrs_code15                2.50036
slow_hot                transconductor              tail_ua_code15             52.8444
slow_hot                transconductor              supply_ua_code15           199.919
slow_hot                transconductor              hd3_db_code15              -48.945
slow_hot                transconductor              trim_code_range0           11
slow_hot                transconductor              g_us_range0                100.091
slow_hot                transconductor              cin_ff_range0              95.204
slow_hot                transconductor              pole_mhz_range0            452.364
slow_hot                transconductor              supply_ua_range0           171.007
slow_hot                transconductor              supply_ua_per_us_range0    1.70851
slow_hot                transconductor              margin_pair_range0         1.81124
slow_hot                transconductor              margin_fold_range0         1.62147
slow_hot                transconductor              cmc_v_range0               1.24298
slow_hot                transconductor              noise_factor_range0        3.9493
slow_hot                transconductor              noise_temp_c_range0        85
slow_hot                transconductor              gout_us_range0             0.292294
slow_hot                transconductor              cout_ff_range0             27.8083
slow_hot                transconductor              hd3_db_range0              -47.8257
slow_hot                transconductor              trim_code_range1           11
slow_hot                transconductor              g_us_range1                200.133
slow_hot                transconductor              cin_ff_range1              108.653
slow_hot                transconductor              pole_mhz_range1            453.804
slow_hot                transconductor              supply_ua_range1           342.79
slow_hot                transconductor              supply_ua_per_us_range1    1.71281
slow_hot                transconductor              margin_pair_range1         1.81169
slow_hot                transconductor              margin_fold_range1         1.62188
slow_hot                transconductor              cmc_v_range1               1.24111
slow_hot                transconductor              noise_factor_range1        3.86217
slow_hot                transconductor              noise_temp_c_range1        85
slow_hot                transconductor              gout_us_range1             0.592357
slow_hot                transconductor              cout_ff_range1             38.2643
slow_hot                transconductor              hd3_db_range1              -47.8297
slow_hot                cmfb                        offset_range0_mv           -23.8247
slow_hot                cmfb                        supply_range0_ua           30.6405
slow_hot                cmfb                        cell_supply_range0_ua      144.109
slow_hot                cmfb                        vcm_range0_v               1.7398
slow_hot                cmfb                        offset_vcm_1p55_range0_mv  -26.4462
slow_hot                cmfb                        offset_vcm_1p95_range0_mv  -22.6271
slow_hot                cmfb                        cm_gain_range0             0.932046
slow_hot                cmfb                        sense_error_range0_mv      1.5212
slow_hot                cmfb                        cin_ff_per_k_range0        111.104
slow_hot                cmfb                        cin_ff_fixed_range0        11.9601
slow_hot                cmfb                        offset_range1_mv           -23.8248
slow_hot                cmfb                        supply_range1_ua           30.6405
slow_hot                cmfb                        cell_supply_range1_ua      288.218
slow_hot                cmfb                        vcm_range1_v               1.7398
slow_hot                cmfb                        offset_vcm_1p55_range1_mv  -26.4463
slow_hot                cmfb                        offset_vcm_1p95_range1_mv  -22.6271
slow_hot                cmfb                        cm_gain_range1             0.932046
slow_hot                cmfb                        sense_error_range1_mv      1.5212
slow_hot                cmfb                        cin_ff_per_k_range1        111.104
slow_hot                cmfb                        cin_ff_fixed_range1        11.9601
slow_hot                bias                        core_ua_code0              10.6012
slow_hot                bias                        core_ua_code15             21.9242
slow_hot                bias                        core_ua_code7              15.4938
slow_hot                bias                        supply_ua                  103.122
slow_hot                bias                        tail_v                     1.29956
slow_hot                bias                        ncas_v                     1.58655
slow_hot                bias                        pcas_v                     0.828443
slow_hot                bias                        vcm_v                      1.7398
slow_hot                bias                        bias_v_range0              1.28214
slow_hot                bias                        startup_fraction           2.40742E-08
slow_hot                bias                        bias_v_range1              1.28214
slow_hot                startup (fs_mhz=13.5)       core_expected_ua           15.4938
slow_hot                startup (fs_mhz=13.5)       settle_ramp_us             0
slow_hot                startup (fs_mhz=13.5)       core_ratio_ramp            1
slow_hot                startup (fs_mhz=13.5)       startup_fraction_ramp      2.40742E-08
slow_hot                startup (fs_mhz=13.5)       settle_us                  0
slow_hot                startup (fs_mhz=13.5)       settle_static_us           0.153255
slow_hot                startup (fs_mhz=13.5)       core_ratio_static          1
slow_hot                startup (fs_mhz=13.5)       startup_fraction_static    2.40742E-08
slow_hot                startup (fs_mhz=13.5)       startup_standing_fraction  0.0468359
slow_hot                startup (fs_mhz=13.5)       settle_us                  0.153255
slow_hot                startup (fs_mhz=27)         core_expected_ua           15.4938
slow_hot                startup (fs_mhz=27)         settle_ramp_us             0
slow_hot                startup (fs_mhz=27)         core_ratio_ramp            1
slow_hot                startup (fs_mhz=27)         startup_fraction_ramp      2.40742E-08
slow_hot                startup (fs_mhz=27)         settle_us                  0
slow_hot                startup (fs_mhz=27)         settle_static_us           0.153255
slow_hot                startup (fs_mhz=27)         core_ratio_static          1
slow_hot                startup (fs_mhz=27)         startup_fraction_static    2.40742E-08
slow_hot                startup (fs_mhz=27)         startup_standing_fraction  0.0468359
slow_hot                startup (fs_mhz=27)         settle_us                  0.153255
slow_hot                response (fs_mhz=13.5)      trim_code                  15
slow_hot                response (fs_mhz=13.5)      flatness_db                0.2110
slow_hot                response (fs_mhz=13.5)      stopband_db                32.8296
slow_hot                response (fs_mhz=27)        trim_code                  14
slow_hot                response (fs_mhz=27)        flatness_db                0.3116
slow_hot                response (fs_mhz=27)        stopband_db                36.5707
fast_cold_low_supply    thd (fs_mhz=13.5)           trim_code                  1
fast_cold_low_supply    thd (fs_mhz=13.5)           thd_db                     -43.0119
fast_cold_low_supply    thd (fs_mhz_13.5_temp=-20)  trim_code                  1
fast_cold_low_supply    thd (fs_mhz_13.5_temp=-20)  thd_db                     -43.0119
fast_cold_low_supply    thd (fs_mhz=27)             trim_code                  2
fast_cold_low_supply    thd (fs_mhz=27)             thd_db                     -48.2278
fast_cold_low_supply    thd (fs_mhz_27_temp=-20)    trim_code                  2
fast_cold_low_supply    thd (fs_mhz_27_temp=-20)    thd_db                     -48.2278
slow_mos_cold           thd (fs_mhz=13.5)           trim_code                  7
slow_mos_cold           thd (fs_mhz=13.5)           thd_db                     -44.8282
slow_mos_cold           thd (fs_mhz_13.5_temp=-20)  trim_code                  7
slow_mos_cold           thd (fs_mhz_13.5_temp=-20)  thd_db                     -44.8282
slow_mos_cold           thd (fs_mhz=27)             trim_code                  7
slow_mos_cold           thd (fs_mhz=27)             thd_db                     -49.4133
slow_mos_cold           thd (fs_mhz_27_temp=-20)    trim_code                  7
slow_mos_cold           thd (fs_mhz_27_temp=-20)    thd_db                     -49.4133
======================  ==========================  =========================  ===========
