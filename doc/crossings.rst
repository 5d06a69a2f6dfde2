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

A hand estimate at tt, 27 C and code 7 (gm·Rs/2 = 2.7, G = 101 µS, a thermal-noise factor of 0.7 for every device) gives 0.2 from the pair, 0.9 from the degeneration, 0.6 from the tail sinks, 0.75 from the folded-branch sinks and 1.1 from the top sources. These terms include the body effect of the pair and of the sinks, which raises each resistor's share by about 1.4. Flicker noise above 100 kHz adds about 5%, for a total of about 3.7. ``signoff sim signoff/dontdroop.toml transconductor --corner tt`` printed noise_factor_range0 = 3.96 and noise_factor_range1 = 3.88 for the cell of that estimate, whose folded branch carried 1.9 units. With 2.2 units the same command prints 4.17 and 4.08 at code 6. The degenerated current sources give about two thirds of the total.

Misses
------

The run recorded in the results section meets the current margins and the channel's rows at every crossing where they were run, and misses two of the cell's own budgets. The trim span has no code in hand at one crossing.

- HD3 at 0.5 V peak is -40.87 dB (range 0) and -40.93 dB (range 1) at fast_cold_low_supply, and -41.56 and -41.59 dB at slow_mos_cold, against the cell budget of at most -42 dB. The channel's thd bench at the same two crossings reads -42.8 and -48.0 dB at fast_cold_low_supply (trim codes 0 and 1) and -44.7 and -49.4 dB at slow_mos_cold (code 6), against the specification's -40 dB, so the row that the budget serves is met there. The cell's HD3 is set by its pair and degeneration, and the larger folded-branch current did not move it.
- The noise factor at slow_hot is 3.97 (range 0) and 3.89 (range 1), against the budget of at most 3.4, and lies between 3.89 and 4.38 at every crossing. The budget was set to hold the noise row at 160 µS per unit k. The noise row itself is judged by signoff run at the slow corner and 85 C, where the README records its figure.
- At fast_cold_low_supply the channel's thd bench trims to code 0 in the 13.5 MS/s range, the end of the span, while slow_hot trims to 13 in both ranges. The span therefore has no code in hand for a faster chip at fast process, -20 C and 3.0 V. The response bench was not run at that crossing, so its flatness and stopband there are not known. At fast process and -20 C with 3.6 V the rows flatness_cold_fast and stopband_cold_fast of signoff/dontdroop.toml, run in CI, hold the response at code 0.

The folded-branch margin is at least 1.17 and the pair margin at least 1.34 at every crossing (both at fast_cold_low_supply, code 3), and the channel trims at slow_hot to code 13 in both ranges with flatness 0.33 and 0.35 dB and stopband 37.0 and 37.7 dB. The bias and startup benches settle at every crossing. From the forced zero-current state the core settles within 0.10 to 0.15 µs with its current within 0.1% of the expected value, and after the supply ramp it has settled before the ramp ends (settle_ramp_us reads 0). The cmfb bench has no target at the crossings, and its figures are recorded in the table.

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
slow_mos_cold           transconductor              gmrs_code0                 2.75346
slow_mos_cold           transconductor              tail_ua_code0              25.1717
slow_mos_cold           transconductor              supply_ua_code0            94.3619
slow_mos_cold           transconductor              hd3_db_code0               -39.1564
slow_mos_cold           transconductor              gmrs_code6                 2.63339
slow_mos_cold           transconductor              tail_ua_code6              33.8461
slow_mos_cold           transconductor              supply_ua_code6            127.661
slow_mos_cold           transconductor              hd3_db_code6               -41.5649
slow_mos_cold           transconductor              gmrs_code15                2.52618
slow_mos_cold           transconductor              tail_ua_code15             48.9082
slow_mos_cold           transconductor              supply_ua_code15           185.178
slow_mos_cold           transconductor              hd3_db_code15              -44.7503
slow_mos_cold           transconductor              trim_code_range0           6
slow_mos_cold           transconductor              g_us_range0                98.4582
slow_mos_cold           transconductor              cin_ff_range0              93.6806
slow_mos_cold           transconductor              pole_mhz_range0            675.014
slow_mos_cold           transconductor              supply_ua_range0           127.661
slow_mos_cold           transconductor              supply_ua_per_us_range0    1.2966
slow_mos_cold           transconductor              margin_pair_range0         1.37504
slow_mos_cold           transconductor              margin_fold_range0         1.21044
slow_mos_cold           transconductor              cmc_v_range0               1.47585
slow_mos_cold           transconductor              noise_factor_range0        4.17313
slow_mos_cold           transconductor              noise_temp_c_range0        -20
slow_mos_cold           transconductor              gout_us_range0             0.1056
slow_mos_cold           transconductor              cout_ff_range0             17.8359
slow_mos_cold           transconductor              hd3_db_range0              -41.5649
slow_mos_cold           transconductor              trim_code_range1           6
slow_mos_cold           transconductor              g_us_range1                196.944
slow_mos_cold           transconductor              cin_ff_range1              106.518
slow_mos_cold           transconductor              pole_mhz_range1            677.253
slow_mos_cold           transconductor              supply_ua_range1           254.946
slow_mos_cold           transconductor              supply_ua_per_us_range1    1.29451
slow_mos_cold           transconductor              margin_pair_range1         1.37485
slow_mos_cold           transconductor              margin_fold_range1         1.21027
slow_mos_cold           transconductor              cmc_v_range1               1.47667
slow_mos_cold           transconductor              noise_factor_range1        4.08954
slow_mos_cold           transconductor              noise_temp_c_range1        -20
slow_mos_cold           transconductor              gout_us_range1             0.210937
slow_mos_cold           transconductor              cout_ff_range1             18.5239
slow_mos_cold           transconductor              hd3_db_range1              -41.5937
slow_mos_cold           cmfb                        offset_range0_mv           -13.8562
slow_mos_cold           cmfb                        supply_range0_ua           28.677
slow_mos_cold           cmfb                        cell_supply_range0_ua      133.386
slow_mos_cold           cmfb                        vcm_range0_v               1.73976
slow_mos_cold           cmfb                        offset_vcm_1p55_range0_mv  -15.6362
slow_mos_cold           cmfb                        offset_vcm_1p95_range0_mv  -12.5738
slow_mos_cold           cmfb                        cm_gain_range0             0.922979
slow_mos_cold           cmfb                        sense_error_range0_mv      1.254
slow_mos_cold           cmfb                        cin_ff_per_k_range0        100.914
slow_mos_cold           cmfb                        cin_ff_fixed_range0        11.9396
slow_mos_cold           cmfb                        offset_range1_mv           -13.8562
slow_mos_cold           cmfb                        supply_range1_ua           28.677
slow_mos_cold           cmfb                        cell_supply_range1_ua      266.772
slow_mos_cold           cmfb                        vcm_range1_v               1.73976
slow_mos_cold           cmfb                        offset_vcm_1p55_range1_mv  -15.6362
slow_mos_cold           cmfb                        offset_vcm_1p95_range1_mv  -12.5738
slow_mos_cold           cmfb                        cm_gain_range1             0.922979
slow_mos_cold           cmfb                        sense_error_range1_mv      1.254
slow_mos_cold           cmfb                        cin_ff_per_k_range1        100.914
slow_mos_cold           cmfb                        cin_ff_fixed_range1        11.9396
slow_mos_cold           bias                        core_ua_code0              9.82979
slow_mos_cold           bias                        core_ua_code15             20.19
slow_mos_cold           bias                        core_ua_code6              13.6487
slow_mos_cold           bias                        supply_ua                  93.5535
slow_mos_cold           bias                        tail_v                     1.23604
slow_mos_cold           bias                        ncas_v                     1.43793
slow_mos_cold           bias                        pcas_v                     1.04542
slow_mos_cold           bias                        vcm_v                      1.73976
slow_mos_cold           bias                        bias_v_range0              1.21998
slow_mos_cold           bias                        startup_fraction           3.32557E-12
slow_mos_cold           bias                        bias_v_range1              1.21998
slow_mos_cold           startup (fs_mhz=13.5)       core_expected_ua           13.6487
slow_mos_cold           startup (fs_mhz=13.5)       settle_ramp_us             0
slow_mos_cold           startup (fs_mhz=13.5)       core_ratio_ramp            1
slow_mos_cold           startup (fs_mhz=13.5)       startup_fraction_ramp      3.32557E-12
slow_mos_cold           startup (fs_mhz=13.5)       settle_us                  0
slow_mos_cold           startup (fs_mhz=13.5)       settle_static_us           0.118881
slow_mos_cold           startup (fs_mhz=13.5)       core_ratio_static          1
slow_mos_cold           startup (fs_mhz=13.5)       startup_fraction_static    3.32557E-12
slow_mos_cold           startup (fs_mhz=13.5)       startup_standing_fraction  0.0719661
slow_mos_cold           startup (fs_mhz=13.5)       settle_us                  0.118881
slow_mos_cold           startup (fs_mhz=27)         core_expected_ua           13.6487
slow_mos_cold           startup (fs_mhz=27)         settle_ramp_us             0
slow_mos_cold           startup (fs_mhz=27)         core_ratio_ramp            1
slow_mos_cold           startup (fs_mhz=27)         startup_fraction_ramp      3.32557E-12
slow_mos_cold           startup (fs_mhz=27)         settle_us                  0
slow_mos_cold           startup (fs_mhz=27)         settle_static_us           0.118881
slow_mos_cold           startup (fs_mhz=27)         core_ratio_static          1
slow_mos_cold           startup (fs_mhz=27)         startup_fraction_static    3.32557E-12
slow_mos_cold           startup (fs_mhz=27)         startup_standing_fraction  0.0719661
slow_mos_cold           startup (fs_mhz=27)         settle_us                  0.118881
fast_hot_low_supply     transconductor              gmrs_code0                 2.75816
fast_hot_low_supply     transconductor              tail_ua_code0              36.4353
fast_hot_low_supply     transconductor              supply_ua_code0            136.437
fast_hot_low_supply     transconductor              hd3_db_code0               -44.8026
fast_hot_low_supply     transconductor              gmrs_code6                 2.64692
fast_hot_low_supply     transconductor              tail_ua_code6              49.1614
fast_hot_low_supply     transconductor              supply_ua_code6            185.142
fast_hot_low_supply     transconductor              hd3_db_code6               -47.1576
fast_hot_low_supply     transconductor              gmrs_code15                2.53779
fast_hot_low_supply     transconductor              tail_ua_code15             70.9565
fast_hot_low_supply     transconductor              supply_ua_code15           268.916
fast_hot_low_supply     transconductor              hd3_db_code15              -49.7061
fast_hot_low_supply     transconductor              trim_code_range0           4
fast_hot_low_supply     transconductor              g_us_range0                100.451
fast_hot_low_supply     transconductor              cin_ff_range0              97.3997
fast_hot_low_supply     transconductor              pole_mhz_range0            692.409
fast_hot_low_supply     transconductor              supply_ua_range0           168.179
fast_hot_low_supply     transconductor              supply_ua_per_us_range0    1.67424
fast_hot_low_supply     transconductor              margin_pair_range0         1.78104
fast_hot_low_supply     transconductor              margin_fold_range0         1.55952
fast_hot_low_supply     transconductor              cmc_v_range0               1.47951
fast_hot_low_supply     transconductor              noise_factor_range0        4.19311
fast_hot_low_supply     transconductor              noise_temp_c_range0        85
fast_hot_low_supply     transconductor              gout_us_range0             0.197408
fast_hot_low_supply     transconductor              cout_ff_range0             19.9651
fast_hot_low_supply     transconductor              hd3_db_range0              -46.3844
fast_hot_low_supply     transconductor              trim_code_range1           4
fast_hot_low_supply     transconductor              g_us_range1                200.937
fast_hot_low_supply     transconductor              cin_ff_range1              111.236
fast_hot_low_supply     transconductor              pole_mhz_range1            695.105
fast_hot_low_supply     transconductor              supply_ua_range1           335.964
fast_hot_low_supply     transconductor              supply_ua_per_us_range1    1.67198
fast_hot_low_supply     transconductor              margin_pair_range1         1.78072
fast_hot_low_supply     transconductor              margin_fold_range1         1.55925
fast_hot_low_supply     transconductor              cmc_v_range1               1.48033
fast_hot_low_supply     transconductor              noise_factor_range1        4.10719
fast_hot_low_supply     transconductor              noise_temp_c_range1        85
fast_hot_low_supply     transconductor              gout_us_range1             0.393188
fast_hot_low_supply     transconductor              cout_ff_range1             22.9829
fast_hot_low_supply     transconductor              hd3_db_range1              -46.4253
fast_hot_low_supply     cmfb                        offset_range0_mv           -25.9182
fast_hot_low_supply     cmfb                        supply_range0_ua           41.3144
fast_hot_low_supply     cmfb                        cell_supply_range0_ua      193.992
fast_hot_low_supply     cmfb                        vcm_range0_v               1.73976
fast_hot_low_supply     cmfb                        offset_vcm_1p55_range0_mv  -28.4064
fast_hot_low_supply     cmfb                        offset_vcm_1p95_range0_mv  -25.7792
fast_hot_low_supply     cmfb                        cm_gain_range0             0.926468
fast_hot_low_supply     cmfb                        sense_error_range0_mv      0.976894
fast_hot_low_supply     cmfb                        cin_ff_per_k_range0        90.8598
fast_hot_low_supply     cmfb                        cin_ff_fixed_range0        12.5708
fast_hot_low_supply     cmfb                        offset_range1_mv           -25.9185
fast_hot_low_supply     cmfb                        supply_range1_ua           41.3144
fast_hot_low_supply     cmfb                        cell_supply_range1_ua      387.983
fast_hot_low_supply     cmfb                        vcm_range1_v               1.73976
fast_hot_low_supply     cmfb                        offset_vcm_1p55_range1_mv  -28.4066
fast_hot_low_supply     cmfb                        offset_vcm_1p95_range1_mv  -25.7794
fast_hot_low_supply     cmfb                        cm_gain_range1             0.926468
fast_hot_low_supply     cmfb                        sense_error_range1_mv      0.976894
fast_hot_low_supply     cmfb                        cin_ff_per_k_range1        90.8598
fast_hot_low_supply     cmfb                        cin_ff_fixed_range1        12.5708
fast_hot_low_supply     bias                        core_ua_code0              14.3225
fast_hot_low_supply     bias                        core_ua_code15             29.4592
fast_hot_low_supply     bias                        core_ua_code6              19.875
fast_hot_low_supply     bias                        supply_ua                  131.637
fast_hot_low_supply     bias                        tail_v                     1.25541
fast_hot_low_supply     bias                        ncas_v                     1.54992
fast_hot_low_supply     bias                        pcas_v                     0.843416
fast_hot_low_supply     bias                        vcm_v                      1.73976
fast_hot_low_supply     bias                        bias_v_range0              1.23752
fast_hot_low_supply     bias                        startup_fraction           1.34096E-07
fast_hot_low_supply     bias                        bias_v_range1              1.23752
fast_hot_low_supply     startup (fs_mhz=13.5)       core_expected_ua           19.875
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_ramp_us             0
fast_hot_low_supply     startup (fs_mhz=13.5)       core_ratio_ramp            0.999999
fast_hot_low_supply     startup (fs_mhz=13.5)       startup_fraction_ramp      1.34096E-07
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_us                  0
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_static_us           0.135906
fast_hot_low_supply     startup (fs_mhz=13.5)       core_ratio_static          0.999999
fast_hot_low_supply     startup (fs_mhz=13.5)       startup_fraction_static    1.34096E-07
fast_hot_low_supply     startup (fs_mhz=13.5)       startup_standing_fraction  0.0426992
fast_hot_low_supply     startup (fs_mhz=13.5)       settle_us                  0.135906
fast_hot_low_supply     startup (fs_mhz=27)         core_expected_ua           19.875
fast_hot_low_supply     startup (fs_mhz=27)         settle_ramp_us             0
fast_hot_low_supply     startup (fs_mhz=27)         core_ratio_ramp            0.999999
fast_hot_low_supply     startup (fs_mhz=27)         startup_fraction_ramp      1.34096E-07
fast_hot_low_supply     startup (fs_mhz=27)         settle_us                  0
fast_hot_low_supply     startup (fs_mhz=27)         settle_static_us           0.135906
fast_hot_low_supply     startup (fs_mhz=27)         core_ratio_static          0.999999
fast_hot_low_supply     startup (fs_mhz=27)         startup_fraction_static    1.34096E-07
fast_hot_low_supply     startup (fs_mhz=27)         startup_standing_fraction  0.0426992
fast_hot_low_supply     startup (fs_mhz=27)         settle_us                  0.135906
fast_cold_low_supply    transconductor              gmrs_code0                 2.82698
fast_cold_low_supply    transconductor              tail_ua_code0              28.8942
fast_cold_low_supply    transconductor              supply_ua_code0            108.767
fast_cold_low_supply    transconductor              hd3_db_code0               -39.6572
fast_cold_low_supply    transconductor              gmrs_code6                 2.70355
fast_cold_low_supply    transconductor              tail_ua_code6              38.8366
fast_cold_low_supply    transconductor              supply_ua_code6            146.966
fast_cold_low_supply    transconductor              hd3_db_code6               -42.0215
fast_cold_low_supply    transconductor              gmrs_code15                2.59293
fast_cold_low_supply    transconductor              tail_ua_code15             56.0534
fast_cold_low_supply    transconductor              supply_ua_code15           212.724
fast_cold_low_supply    transconductor              hd3_db_code15              -44.9789
fast_cold_low_supply    transconductor              trim_code_range0           3
fast_cold_low_supply    transconductor              g_us_range0                100.193
fast_cold_low_supply    transconductor              cin_ff_range0              96.1368
fast_cold_low_supply    transconductor              pole_mhz_range0            545.972
fast_cold_low_supply    transconductor              supply_ua_range0           127.276
fast_cold_low_supply    transconductor              supply_ua_per_us_range0    1.27031
fast_cold_low_supply    transconductor              margin_pair_range0         1.34554
fast_cold_low_supply    transconductor              margin_fold_range0         1.17081
fast_cold_low_supply    transconductor              cmc_v_range0               1.64319
fast_cold_low_supply    transconductor              noise_factor_range0        4.29108
fast_cold_low_supply    transconductor              noise_temp_c_range0        -20
fast_cold_low_supply    transconductor              gout_us_range0             0.130926
fast_cold_low_supply    transconductor              cout_ff_range0             17.3865
fast_cold_low_supply    transconductor              hd3_db_range0              -40.8747
fast_cold_low_supply    transconductor              trim_code_range1           3
fast_cold_low_supply    transconductor              g_us_range1                200.497
fast_cold_low_supply    transconductor              cin_ff_range1              109.605
fast_cold_low_supply    transconductor              pole_mhz_range1            546.858
fast_cold_low_supply    transconductor              supply_ua_range1           253.348
fast_cold_low_supply    transconductor              supply_ua_per_us_range1    1.2636
fast_cold_low_supply    transconductor              margin_pair_range1         1.34479
fast_cold_low_supply    transconductor              margin_fold_range1         1.17016
fast_cold_low_supply    transconductor              cmc_v_range1               1.64558
fast_cold_low_supply    transconductor              noise_factor_range1        4.2118
fast_cold_low_supply    transconductor              noise_temp_c_range1        -20
fast_cold_low_supply    transconductor              gout_us_range1             0.260988
fast_cold_low_supply    transconductor              cout_ff_range1             18.008
fast_cold_low_supply    transconductor              hd3_db_range1              -40.9329
fast_cold_low_supply    cmfb                        offset_range0_mv           -13.2606
fast_cold_low_supply    cmfb                        supply_range0_ua           33.0214
fast_cold_low_supply    cmfb                        cell_supply_range0_ua      153.094
fast_cold_low_supply    cmfb                        vcm_range0_v               1.73973
fast_cold_low_supply    cmfb                        offset_vcm_1p55_range0_mv  -14.7402
fast_cold_low_supply    cmfb                        offset_vcm_1p95_range0_mv  -12.1126
fast_cold_low_supply    cmfb                        cm_gain_range0             0.909164
fast_cold_low_supply    cmfb                        sense_error_range0_mv      1.07335
fast_cold_low_supply    cmfb                        cin_ff_per_k_range0        90.816
fast_cold_low_supply    cmfb                        cin_ff_fixed_range0        12.3639
fast_cold_low_supply    cmfb                        offset_range1_mv           -13.2606
fast_cold_low_supply    cmfb                        supply_range1_ua           33.0214
fast_cold_low_supply    cmfb                        cell_supply_range1_ua      306.187
fast_cold_low_supply    cmfb                        vcm_range1_v               1.73973
fast_cold_low_supply    cmfb                        offset_vcm_1p55_range1_mv  -14.7402
fast_cold_low_supply    cmfb                        offset_vcm_1p95_range1_mv  -12.1126
fast_cold_low_supply    cmfb                        cm_gain_range1             0.909164
fast_cold_low_supply    cmfb                        sense_error_range1_mv      1.07335
fast_cold_low_supply    cmfb                        cin_ff_per_k_range1        90.816
fast_cold_low_supply    cmfb                        cin_ff_fixed_range1        12.3639
fast_cold_low_supply    bias                        core_ua_code0              11.3076
fast_cold_low_supply    bias                        core_ua_code15             23.1108
fast_cold_low_supply    bias                        core_ua_code6              15.669
fast_cold_low_supply    bias                        supply_ua                  107.022
fast_cold_low_supply    bias                        tail_v                     1.15365
fast_cold_low_supply    bias                        ncas_v                     1.36114
fast_cold_low_supply    bias                        pcas_v                     1.13161
fast_cold_low_supply    bias                        vcm_v                      1.73973
fast_cold_low_supply    bias                        bias_v_range0              1.13897
fast_cold_low_supply    bias                        startup_fraction           5.51124E-11
fast_cold_low_supply    bias                        bias_v_range1              1.13897
fast_cold_low_supply    startup (fs_mhz=13.5)       core_expected_ua           15.669
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_ramp_us             0
fast_cold_low_supply    startup (fs_mhz=13.5)       core_ratio_ramp            1
fast_cold_low_supply    startup (fs_mhz=13.5)       startup_fraction_ramp      5.51125E-11
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_us                  0
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_static_us           0.107197
fast_cold_low_supply    startup (fs_mhz=13.5)       core_ratio_static          1
fast_cold_low_supply    startup (fs_mhz=13.5)       startup_fraction_static    5.51124E-11
fast_cold_low_supply    startup (fs_mhz=13.5)       startup_standing_fraction  0.0733799
fast_cold_low_supply    startup (fs_mhz=13.5)       settle_us                  0.107197
fast_cold_low_supply    startup (fs_mhz=27)         core_expected_ua           15.669
fast_cold_low_supply    startup (fs_mhz=27)         settle_ramp_us             0
fast_cold_low_supply    startup (fs_mhz=27)         core_ratio_ramp            1
fast_cold_low_supply    startup (fs_mhz=27)         startup_fraction_ramp      5.51125E-11
fast_cold_low_supply    startup (fs_mhz=27)         settle_us                  0
fast_cold_low_supply    startup (fs_mhz=27)         settle_static_us           0.107197
fast_cold_low_supply    startup (fs_mhz=27)         core_ratio_static          1
fast_cold_low_supply    startup (fs_mhz=27)         startup_fraction_static    5.51124E-11
fast_cold_low_supply    startup (fs_mhz=27)         startup_standing_fraction  0.0733799
fast_cold_low_supply    startup (fs_mhz=27)         settle_us                  0.107197
fast_cold               transconductor              gmrs_code0                 2.95316
fast_cold               transconductor              tail_ua_code0              30.7284
fast_cold               transconductor              supply_ua_code0            115.592
fast_cold               transconductor              hd3_db_code0               -41.215
fast_cold               transconductor              gmrs_code6                 2.81854
fast_cold               transconductor              tail_ua_code6              41.276
fast_cold               transconductor              supply_ua_code6            155.962
fast_cold               transconductor              hd3_db_code6               -43.4848
fast_cold               transconductor              gmrs_code15                2.69644
fast_cold               transconductor              tail_ua_code15             59.5017
fast_cold               transconductor              supply_ua_code15           225.326
fast_cold               transconductor              hd3_db_code15              -46.2467
fast_cold               transconductor              trim_code_range0           2
fast_cold               transconductor              g_us_range0                98.4589
fast_cold               transconductor              cin_ff_range0              92.4328
fast_cold               transconductor              pole_mhz_range0            886.894
fast_cold               transconductor              supply_ua_range0           128.492
fast_cold               transconductor              supply_ua_per_us_range0    1.30503
fast_cold               transconductor              margin_pair_range0         1.38499
fast_cold               transconductor              margin_fold_range0         1.20049
fast_cold               transconductor              cmc_v_range0               2.24166
fast_cold               transconductor              noise_factor_range0        4.38141
fast_cold               transconductor              noise_temp_c_range0        -20
fast_cold               transconductor              gout_us_range0             0.114999
fast_cold               transconductor              cout_ff_range0             16.8011
fast_cold               transconductor              hd3_db_range0              -42.0041
fast_cold               transconductor              trim_code_range1           2
fast_cold               transconductor              g_us_range1                197.013
fast_cold               transconductor              cin_ff_range1              105.534
fast_cold               transconductor              pole_mhz_range1            888.619
fast_cold               transconductor              supply_ua_range1           255.787
fast_cold               transconductor              supply_ua_per_us_range1    1.29833
fast_cold               transconductor              margin_pair_range1         1.38432
fast_cold               transconductor              margin_fold_range1         1.19991
fast_cold               transconductor              cmc_v_range1               2.244
fast_cold               transconductor              noise_factor_range1        4.29993
fast_cold               transconductor              noise_temp_c_range1        -20
fast_cold               transconductor              gout_us_range1             0.229476
fast_cold               transconductor              cout_ff_range1             17.2563
fast_cold               transconductor              hd3_db_range1              -42.0597
fast_cold               cmfb                        offset_range0_mv           -10.7939
fast_cold               cmfb                        supply_range0_ua           35.0099
fast_cold               cmfb                        cell_supply_range0_ua      162.621
fast_cold               cmfb                        vcm_range0_v               2.08768
fast_cold               cmfb                        offset_vcm_1p55_range0_mv  -14.4532
fast_cold               cmfb                        offset_vcm_1p95_range0_mv  -11.4837
fast_cold               cmfb                        cm_gain_range0             0.90742
fast_cold               cmfb                        sense_error_range0_mv      1.33276
fast_cold               cmfb                        cin_ff_per_k_range0        90.8039
fast_cold               cmfb                        cin_ff_fixed_range0        12.1385
fast_cold               cmfb                        offset_range1_mv           -10.7939
fast_cold               cmfb                        supply_range1_ua           35.0099
fast_cold               cmfb                        cell_supply_range1_ua      325.243
fast_cold               cmfb                        vcm_range1_v               2.08768
fast_cold               cmfb                        offset_vcm_1p55_range1_mv  -14.4532
fast_cold               cmfb                        offset_vcm_1p95_range1_mv  -11.4837
fast_cold               cmfb                        cm_gain_range1             0.90742
fast_cold               cmfb                        sense_error_range1_mv      1.33276
fast_cold               cmfb                        cin_ff_per_k_range1        90.8039
fast_cold               cmfb                        cin_ff_fixed_range1        12.1385
fast_cold               bias                        core_ua_code0              12.0347
fast_cold               bias                        core_ua_code15             24.4419
fast_cold               bias                        core_ua_code6              16.6257
fast_cold               bias                        supply_ua                  115.672
fast_cold               bias                        tail_v                     1.17417
fast_cold               bias                        ncas_v                     1.39715
fast_cold               bias                        pcas_v                     1.67296
fast_cold               bias                        vcm_v                      2.08768
fast_cold               bias                        bias_v_range0              1.1604
fast_cold               bias                        startup_fraction           8.42553E-11
fast_cold               bias                        bias_v_range1              1.1604
fast_cold               startup (fs_mhz=13.5)       core_expected_ua           16.6257
fast_cold               startup (fs_mhz=13.5)       settle_ramp_us             0
fast_cold               startup (fs_mhz=13.5)       core_ratio_ramp            0.999998
fast_cold               startup (fs_mhz=13.5)       startup_fraction_ramp      8.42553E-11
fast_cold               startup (fs_mhz=13.5)       settle_us                  0
fast_cold               startup (fs_mhz=13.5)       settle_static_us           0.104896
fast_cold               startup (fs_mhz=13.5)       core_ratio_static          0.999998
fast_cold               startup (fs_mhz=13.5)       startup_fraction_static    8.42553E-11
fast_cold               startup (fs_mhz=13.5)       startup_standing_fraction  0.102572
fast_cold               startup (fs_mhz=13.5)       settle_us                  0.104896
fast_cold               startup (fs_mhz=27)         core_expected_ua           16.6257
fast_cold               startup (fs_mhz=27)         settle_ramp_us             0
fast_cold               startup (fs_mhz=27)         core_ratio_ramp            0.999998
fast_cold               startup (fs_mhz=27)         startup_fraction_ramp      8.42553E-11
fast_cold               startup (fs_mhz=27)         settle_us                  0
fast_cold               startup (fs_mhz=27)         settle_static_us           0.104896
fast_cold               startup (fs_mhz=27)         core_ratio_static          0.999998
fast_cold               startup (fs_mhz=27)         startup_fraction_static    8.42553E-11
fast_cold               startup (fs_mhz=27)         startup_standing_fraction  0.102572
fast_cold               startup (fs_mhz=27)         settle_us                  0.104896
slow_mos_fast_passives  transconductor              gmrs_code0                 2.75497
slow_mos_fast_passives  transconductor              tail_ua_code0              33.4763
slow_mos_fast_passives  transconductor              supply_ua_code0            124.758
slow_mos_fast_passives  transconductor              hd3_db_code0               -43.2508
slow_mos_fast_passives  transconductor              gmrs_code6                 2.63899
slow_mos_fast_passives  transconductor              tail_ua_code6              45.2092
slow_mos_fast_passives  transconductor              supply_ua_code6            169.669
slow_mos_fast_passives  transconductor              hd3_db_code6               -45.5947
slow_mos_fast_passives  transconductor              gmrs_code15                2.53213
slow_mos_fast_passives  transconductor              tail_ua_code15             65.5905
slow_mos_fast_passives  transconductor              supply_ua_code15           247.471
slow_mos_fast_passives  transconductor              hd3_db_code15              -48.7374
slow_mos_fast_passives  transconductor              trim_code_range0           4
slow_mos_fast_passives  transconductor              g_us_range0                101.366
slow_mos_fast_passives  transconductor              cin_ff_range0              92.4341
slow_mos_fast_passives  transconductor              pole_mhz_range0            850.808
slow_mos_fast_passives  transconductor              supply_ua_range0           154.012
slow_mos_fast_passives  transconductor              supply_ua_per_us_range0    1.51937
slow_mos_fast_passives  transconductor              margin_pair_range0         1.62235
slow_mos_fast_passives  transconductor              margin_fold_range0         1.41696
slow_mos_fast_passives  transconductor              cmc_v_range0               1.69395
slow_mos_fast_passives  transconductor              noise_factor_range0        4.2349
slow_mos_fast_passives  transconductor              noise_temp_c_range0        27
slow_mos_fast_passives  transconductor              gout_us_range0             0.131049
slow_mos_fast_passives  transconductor              cout_ff_range0             17.841
slow_mos_fast_passives  transconductor              hd3_db_range0              -44.8345
slow_mos_fast_passives  transconductor              trim_code_range1           4
slow_mos_fast_passives  transconductor              g_us_range1                202.729
slow_mos_fast_passives  transconductor              cin_ff_range1              105.3
slow_mos_fast_passives  transconductor              pole_mhz_range1            855.132
slow_mos_fast_passives  transconductor              supply_ua_range1           308.053
slow_mos_fast_passives  transconductor              supply_ua_per_us_range1    1.51953
slow_mos_fast_passives  transconductor              margin_pair_range1         1.62237
slow_mos_fast_passives  transconductor              margin_fold_range1         1.41698
slow_mos_fast_passives  transconductor              cmc_v_range1               1.69388
slow_mos_fast_passives  transconductor              noise_factor_range1        4.14024
slow_mos_fast_passives  transconductor              noise_temp_c_range1        27
slow_mos_fast_passives  transconductor              gout_us_range1             0.262129
slow_mos_fast_passives  transconductor              cout_ff_range1             18.6691
slow_mos_fast_passives  transconductor              hd3_db_range1              -44.8604
slow_mos_fast_passives  cmfb                        offset_range0_mv           -19.0353
slow_mos_fast_passives  cmfb                        supply_range0_ua           37.9824
slow_mos_fast_passives  cmfb                        cell_supply_range0_ua      178.248
slow_mos_fast_passives  cmfb                        vcm_range0_v               1.91372
slow_mos_fast_passives  cmfb                        offset_vcm_1p55_range0_mv  -23.6193
slow_mos_fast_passives  cmfb                        offset_vcm_1p95_range0_mv  -18.7953
slow_mos_fast_passives  cmfb                        cm_gain_range0             0.949646
slow_mos_fast_passives  cmfb                        sense_error_range0_mv      1.93127
slow_mos_fast_passives  cmfb                        cin_ff_per_k_range0        90.8131
slow_mos_fast_passives  cmfb                        cin_ff_fixed_range0        12.0596
slow_mos_fast_passives  cmfb                        offset_range1_mv           -19.0353
slow_mos_fast_passives  cmfb                        supply_range1_ua           37.9824
slow_mos_fast_passives  cmfb                        cell_supply_range1_ua      356.495
slow_mos_fast_passives  cmfb                        vcm_range1_v               1.91372
slow_mos_fast_passives  cmfb                        offset_vcm_1p55_range1_mv  -23.6193
slow_mos_fast_passives  cmfb                        offset_vcm_1p95_range1_mv  -18.7953
slow_mos_fast_passives  cmfb                        cm_gain_range1             0.949646
slow_mos_fast_passives  cmfb                        sense_error_range1_mv      1.93127
slow_mos_fast_passives  cmfb                        cin_ff_per_k_range1        90.8131
slow_mos_fast_passives  cmfb                        cin_ff_fixed_range1        12.0596
slow_mos_fast_passives  bias                        core_ua_code0              13.1075
slow_mos_fast_passives  bias                        core_ua_code15             27.0561
slow_mos_fast_passives  bias                        core_ua_code6              18.2298
slow_mos_fast_passives  bias                        supply_ua                  123.365
slow_mos_fast_passives  bias                        tail_v                     1.32935
slow_mos_fast_passives  bias                        ncas_v                     1.58628
slow_mos_fast_passives  bias                        pcas_v                     1.10518
slow_mos_fast_passives  bias                        vcm_v                      1.91372
slow_mos_fast_passives  bias                        bias_v_range0              1.3116
slow_mos_fast_passives  bias                        startup_fraction           2.93901E-10
slow_mos_fast_passives  bias                        bias_v_range1              1.3116
slow_mos_fast_passives  startup (fs_mhz=13.5)       core_expected_ua           18.2298
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_ramp_us             0
slow_mos_fast_passives  startup (fs_mhz=13.5)       core_ratio_ramp            1
slow_mos_fast_passives  startup (fs_mhz=13.5)       startup_fraction_ramp      2.93901E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_us                  0
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_static_us           0.113641
slow_mos_fast_passives  startup (fs_mhz=13.5)       core_ratio_static          1
slow_mos_fast_passives  startup (fs_mhz=13.5)       startup_fraction_static    2.93901E-10
slow_mos_fast_passives  startup (fs_mhz=13.5)       startup_standing_fraction  0.0582672
slow_mos_fast_passives  startup (fs_mhz=13.5)       settle_us                  0.113641
slow_mos_fast_passives  startup (fs_mhz=27)         core_expected_ua           18.2298
slow_mos_fast_passives  startup (fs_mhz=27)         settle_ramp_us             0
slow_mos_fast_passives  startup (fs_mhz=27)         core_ratio_ramp            1
slow_mos_fast_passives  startup (fs_mhz=27)         startup_fraction_ramp      2.93901E-10
slow_mos_fast_passives  startup (fs_mhz=27)         settle_us                  0
slow_mos_fast_passives  startup (fs_mhz=27)         settle_static_us           0.113641
slow_mos_fast_passives  startup (fs_mhz=27)         core_ratio_static          1
slow_mos_fast_passives  startup (fs_mhz=27)         startup_fraction_static    2.93901E-10
slow_mos_fast_passives  startup (fs_mhz=27)         startup_standing_fraction  0.0582672
slow_mos_fast_passives  startup (fs_mhz=27)         settle_us                  0.113641
fast_mos_slow_passives  transconductor              gmrs_code0                 2.91982
fast_mos_slow_passives  transconductor              tail_ua_code0              24.7408
fast_mos_slow_passives  transconductor              supply_ua_code0            93.7336
fast_mos_slow_passives  transconductor              hd3_db_code0               -40.5927
fast_mos_slow_passives  transconductor              gmrs_code6                 2.79549
fast_mos_slow_passives  transconductor              tail_ua_code6              33.1471
fast_mos_slow_passives  transconductor              supply_ua_code6            125.741
fast_mos_slow_passives  transconductor              hd3_db_code6               -42.9106
fast_mos_slow_passives  transconductor              gmrs_code15                2.6804
fast_mos_slow_passives  transconductor              tail_ua_code15             47.6698
fast_mos_slow_passives  transconductor              supply_ua_code15           180.814
fast_mos_slow_passives  transconductor              hd3_db_code15              -45.7569
fast_mos_slow_passives  transconductor              trim_code_range0           9
fast_mos_slow_passives  transconductor              g_us_range0                100.296
fast_mos_slow_passives  transconductor              cin_ff_range0              94.9908
fast_mos_slow_passives  transconductor              pole_mhz_range0            569.923
fast_mos_slow_passives  transconductor              supply_ua_range0           143.084
fast_mos_slow_passives  transconductor              supply_ua_per_us_range0    1.42662
fast_mos_slow_passives  transconductor              margin_pair_range0         1.50417
fast_mos_slow_passives  transconductor              margin_fold_range0         1.33667
fast_mos_slow_passives  transconductor              cmc_v_range0               1.82428
fast_mos_slow_passives  transconductor              noise_factor_range0        4.04733
fast_mos_slow_passives  transconductor              noise_temp_c_range0        27
fast_mos_slow_passives  transconductor              gout_us_range0             0.0672929
fast_mos_slow_passives  transconductor              cout_ff_range0             17.4746
fast_mos_slow_passives  transconductor              hd3_db_range0              -43.9421
fast_mos_slow_passives  transconductor              trim_code_range1           9
fast_mos_slow_passives  transconductor              g_us_range1                200.618
fast_mos_slow_passives  transconductor              cin_ff_range1              108.657
fast_mos_slow_passives  transconductor              pole_mhz_range1            570.935
fast_mos_slow_passives  transconductor              supply_ua_range1           285.553
fast_mos_slow_passives  transconductor              supply_ua_per_us_range1    1.42337
fast_mos_slow_passives  transconductor              margin_pair_range1         1.50397
fast_mos_slow_passives  transconductor              margin_fold_range1         1.3365
fast_mos_slow_passives  transconductor              cmc_v_range1               1.82564
fast_mos_slow_passives  transconductor              noise_factor_range1        3.97109
fast_mos_slow_passives  transconductor              noise_temp_c_range1        27
fast_mos_slow_passives  transconductor              gout_us_range1             0.134256
fast_mos_slow_passives  transconductor              cout_ff_range1             18.2717
fast_mos_slow_passives  transconductor              hd3_db_range1              -43.9636
fast_mos_slow_passives  cmfb                        offset_range0_mv           -14.3294
fast_mos_slow_passives  cmfb                        supply_range0_ua           28.0159
fast_mos_slow_passives  cmfb                        cell_supply_range0_ua      130.596
fast_mos_slow_passives  cmfb                        vcm_range0_v               1.91377
fast_mos_slow_passives  cmfb                        offset_vcm_1p55_range0_mv  -16.8424
fast_mos_slow_passives  cmfb                        offset_vcm_1p95_range0_mv  -14.1441
fast_mos_slow_passives  cmfb                        cm_gain_range0             0.898403
fast_mos_slow_passives  cmfb                        sense_error_range0_mv      1.34183
fast_mos_slow_passives  cmfb                        cin_ff_per_k_range0        111.082
fast_mos_slow_passives  cmfb                        cin_ff_fixed_range0        11.9842
fast_mos_slow_passives  cmfb                        offset_range1_mv           -14.3294
fast_mos_slow_passives  cmfb                        supply_range1_ua           28.0159
fast_mos_slow_passives  cmfb                        cell_supply_range1_ua      261.192
fast_mos_slow_passives  cmfb                        vcm_range1_v               1.91377
fast_mos_slow_passives  cmfb                        offset_vcm_1p55_range1_mv  -16.8424
fast_mos_slow_passives  cmfb                        offset_vcm_1p95_range1_mv  -14.1441
fast_mos_slow_passives  cmfb                        cm_gain_range1             0.898403
fast_mos_slow_passives  cmfb                        sense_error_range1_mv      1.34183
fast_mos_slow_passives  cmfb                        cin_ff_per_k_range1        111.082
fast_mos_slow_passives  cmfb                        cin_ff_fixed_range1        11.9842
fast_mos_slow_passives  bias                        core_ua_code0              9.71489
fast_mos_slow_passives  bias                        core_ua_code15             19.5923
fast_mos_slow_passives  bias                        core_ua_code6              13.3632
fast_mos_slow_passives  bias                        supply_ua                  91.9975
fast_mos_slow_passives  bias                        tail_v                     1.12453
fast_mos_slow_passives  bias                        ncas_v                     1.3603
fast_mos_slow_passives  bias                        pcas_v                     1.44183
fast_mos_slow_passives  bias                        vcm_v                      1.91377
fast_mos_slow_passives  bias                        bias_v_range0              1.11092
fast_mos_slow_passives  bias                        startup_fraction           6.01504E-09
fast_mos_slow_passives  bias                        bias_v_range1              1.11092
fast_mos_slow_passives  startup (fs_mhz=13.5)       core_expected_ua           13.3632
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_ramp_us             0
fast_mos_slow_passives  startup (fs_mhz=13.5)       core_ratio_ramp            1
fast_mos_slow_passives  startup (fs_mhz=13.5)       startup_fraction_ramp      6.01504E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_us                  0
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_static_us           0.129424
fast_mos_slow_passives  startup (fs_mhz=13.5)       core_ratio_static          1
fast_mos_slow_passives  startup (fs_mhz=13.5)       startup_fraction_static    6.01504E-09
fast_mos_slow_passives  startup (fs_mhz=13.5)       startup_standing_fraction  0.0920287
fast_mos_slow_passives  startup (fs_mhz=13.5)       settle_us                  0.129424
fast_mos_slow_passives  startup (fs_mhz=27)         core_expected_ua           13.3632
fast_mos_slow_passives  startup (fs_mhz=27)         settle_ramp_us             0
fast_mos_slow_passives  startup (fs_mhz=27)         core_ratio_ramp            1
fast_mos_slow_passives  startup (fs_mhz=27)         startup_fraction_ramp      6.01504E-09
fast_mos_slow_passives  startup (fs_mhz=27)         settle_us                  0
fast_mos_slow_passives  startup (fs_mhz=27)         settle_static_us           0.129424
fast_mos_slow_passives  startup (fs_mhz=27)         core_ratio_static          1
fast_mos_slow_passives  startup (fs_mhz=27)         startup_fraction_static    6.01504E-09
fast_mos_slow_passives  startup (fs_mhz=27)         startup_standing_fraction  0.0920287
fast_mos_slow_passives  startup (fs_mhz=27)         settle_us                  0.129424
slow_hot                transconductor              gmrs_code0                 2.71201
slow_hot                transconductor              tail_ua_code0              27.7654
slow_hot                transconductor              supply_ua_code0            104.034
slow_hot                transconductor              hd3_db_code0               -43.5804
slow_hot                transconductor              gmrs_code6                 2.60309
slow_hot                transconductor              tail_ua_code6              37.3566
slow_hot                transconductor              supply_ua_code6            140.604
slow_hot                transconductor              hd3_db_code6               -45.9793
slow_hot                transconductor              gmrs_code15                2.49546
slow_hot                transconductor              tail_ua_code15             53.776
slow_hot                transconductor              supply_ua_code15           203.528
slow_hot                transconductor              hd3_db_code15              -48.9899
slow_hot                transconductor              trim_code_range0           10
slow_hot                transconductor              g_us_range0                98.581
slow_hot                transconductor              cin_ff_range0              95.0915
slow_hot                transconductor              pole_mhz_range0            579.608
slow_hot                transconductor              supply_ua_range0           167.395
slow_hot                transconductor              supply_ua_per_us_range0    1.69805
slow_hot                transconductor              margin_pair_range0         1.80066
slow_hot                transconductor              margin_fold_range0         1.60964
slow_hot                transconductor              cmc_v_range0               1.2599
slow_hot                transconductor              noise_factor_range0        3.97276
slow_hot                transconductor              noise_temp_c_range0        85
slow_hot                transconductor              gout_us_range0             0.253044
slow_hot                transconductor              cout_ff_range0             26.0934
slow_hot                transconductor              hd3_db_range0              -47.6093
slow_hot                transconductor              trim_code_range1           10
slow_hot                transconductor              g_us_range1                197.118
slow_hot                transconductor              cin_ff_range1              108.43
slow_hot                transconductor              pole_mhz_range1            582.013
slow_hot                transconductor              supply_ua_range1           335.483
slow_hot                transconductor              supply_ua_per_us_range1    1.70194
slow_hot                transconductor              margin_pair_range1         1.80106
slow_hot                transconductor              margin_fold_range1         1.61
slow_hot                transconductor              cmc_v_range1               1.25823
slow_hot                transconductor              noise_factor_range1        3.88652
slow_hot                transconductor              noise_temp_c_range1        85
slow_hot                transconductor              gout_us_range1             0.511935
slow_hot                transconductor              cout_ff_range1             34.8422
slow_hot                transconductor              hd3_db_range1              -47.6079
slow_hot                cmfb                        offset_range0_mv           -23.8314
slow_hot                cmfb                        supply_range0_ua           31.3524
slow_hot                cmfb                        cell_supply_range0_ua      147.382
slow_hot                cmfb                        vcm_range0_v               1.7398
slow_hot                cmfb                        offset_vcm_1p55_range0_mv  -26.6332
slow_hot                cmfb                        offset_vcm_1p95_range0_mv  -22.6497
slow_hot                cmfb                        cm_gain_range0             0.929581
slow_hot                cmfb                        sense_error_range0_mv      1.528
slow_hot                cmfb                        cin_ff_per_k_range0        111.099
slow_hot                cmfb                        cin_ff_fixed_range0        11.9601
slow_hot                cmfb                        offset_range1_mv           -23.8314
slow_hot                cmfb                        supply_range1_ua           31.3524
slow_hot                cmfb                        cell_supply_range1_ua      294.765
slow_hot                cmfb                        vcm_range1_v               1.7398
slow_hot                cmfb                        offset_vcm_1p55_range1_mv  -26.6333
slow_hot                cmfb                        offset_vcm_1p95_range1_mv  -22.6498
slow_hot                cmfb                        cm_gain_range1             0.929581
slow_hot                cmfb                        sense_error_range1_mv      1.528
slow_hot                cmfb                        cin_ff_per_k_range1        111.099
slow_hot                cmfb                        cin_ff_fixed_range1        11.9601
slow_hot                bias                        core_ua_code0              10.9168
slow_hot                bias                        core_ua_code15             22.3439
slow_hot                bias                        core_ua_code6              15.1087
slow_hot                bias                        supply_ua                  100.841
slow_hot                bias                        tail_v                     1.28839
slow_hot                bias                        ncas_v                     1.56783
slow_hot                bias                        pcas_v                     0.853969
slow_hot                bias                        vcm_v                      1.7398
slow_hot                bias                        bias_v_range0              1.27056
slow_hot                bias                        startup_fraction           2.48934E-08
slow_hot                bias                        bias_v_range1              1.27056
slow_hot                startup (fs_mhz=13.5)       core_expected_ua           15.1087
slow_hot                startup (fs_mhz=13.5)       settle_ramp_us             0
slow_hot                startup (fs_mhz=13.5)       core_ratio_ramp            1
slow_hot                startup (fs_mhz=13.5)       startup_fraction_ramp      2.48934E-08
slow_hot                startup (fs_mhz=13.5)       settle_us                  0
slow_hot                startup (fs_mhz=13.5)       settle_static_us           0.144705
slow_hot                startup (fs_mhz=13.5)       core_ratio_static          1
slow_hot                startup (fs_mhz=13.5)       startup_fraction_static    2.48934E-08
slow_hot                startup (fs_mhz=13.5)       startup_standing_fraction  0.0480298
slow_hot                startup (fs_mhz=13.5)       settle_us                  0.144705
slow_hot                startup (fs_mhz=27)         core_expected_ua           15.1087
slow_hot                startup (fs_mhz=27)         settle_ramp_us             0
slow_hot                startup (fs_mhz=27)         core_ratio_ramp            1
slow_hot                startup (fs_mhz=27)         startup_fraction_ramp      2.48934E-08
slow_hot                startup (fs_mhz=27)         settle_us                  0
slow_hot                startup (fs_mhz=27)         settle_static_us           0.144705
slow_hot                startup (fs_mhz=27)         core_ratio_static          1
slow_hot                startup (fs_mhz=27)         startup_fraction_static    2.48934E-08
slow_hot                startup (fs_mhz=27)         startup_standing_fraction  0.0480298
slow_hot                startup (fs_mhz=27)         settle_us                  0.144705
slow_hot                response (fs_mhz=13.5)      trim_code                  13
slow_hot                response (fs_mhz=13.5)      flatness_db                0.3269
slow_hot                response (fs_mhz=13.5)      stopband_db                37.0250
slow_hot                response (fs_mhz=27)        trim_code                  13
slow_hot                response (fs_mhz=27)        flatness_db                0.3485
slow_hot                response (fs_mhz=27)        stopband_db                37.7139
fast_cold_low_supply    thd (fs_mhz=13.5)           trim_code                  0
fast_cold_low_supply    thd (fs_mhz=13.5)           thd_db                     -42.7798
fast_cold_low_supply    thd (fs_mhz_13.5_temp=-20)  trim_code                  0
fast_cold_low_supply    thd (fs_mhz_13.5_temp=-20)  thd_db                     -42.7798
fast_cold_low_supply    thd (fs_mhz=27)             trim_code                  1
fast_cold_low_supply    thd (fs_mhz=27)             thd_db                     -47.9890
fast_cold_low_supply    thd (fs_mhz_27_temp=-20)    trim_code                  1
fast_cold_low_supply    thd (fs_mhz_27_temp=-20)    thd_db                     -47.9890
slow_mos_cold           thd (fs_mhz=13.5)           trim_code                  6
slow_mos_cold           thd (fs_mhz=13.5)           thd_db                     -44.6907
slow_mos_cold           thd (fs_mhz_13.5_temp=-20)  trim_code                  6
slow_mos_cold           thd (fs_mhz_13.5_temp=-20)  thd_db                     -44.6907
slow_mos_cold           thd (fs_mhz=27)             trim_code                  6
slow_mos_cold           thd (fs_mhz=27)             thd_db                     -49.3748
slow_mos_cold           thd (fs_mhz_27_temp=-20)    trim_code                  6
slow_mos_cold           thd (fs_mhz_27_temp=-20)    thd_db                     -49.3748
======================  ==========================  =========================  ===========
