Simulation time
===============

The plan budgets 3 s for one channel operating point and AC run, 3 min for the THD transient and 30 min for the whole CI run on 8 cores. The figures below were taken on the 8-core development machine with ngspice-45 on one thread.

.. list-table::
   :header-rows: 1

   * - run
     - time
     - budget
     - how it was taken
   * - channel operating point and AC (61 points), slow corner, 27 MS/s, code 7
     - 17.4 s
     - 3 s
     - ``/usr/bin/time ngspice -b`` on a deck of the committed channel with the slow corner's model cards (two operating points, one for ``op`` and one for ``ac``), machine otherwise idle
   * - the same without ``.options rshunt=1e11``
     - 112 s
     - 
     - same deck, before the option was added to benches/channel_fixture.inc
   * - thd bench at tt, 27 MS/s, trim search included
     - 2 min 40 s
     - 3 min for the transient alone
     - file times of the bench's run folder under ``signoff sim signoff/dontdroop.toml thd --corner tt``, with three other benches running
   * - whole CI run
     - 35 min 9 s (253 min of CPU) and 37 min 4 s (266 min of CPU) for the tree with the model bench, the cold-fast rows and the planted faults (commits a23e208 and 0ccf537, nothing else running), and 41 min 30 s (295 min of CPU) for the same circuits at commit 320ff81, the first run after the machine started; before them, 31 min 44 s (228 min of CPU) for the tree with the drawn equaliser extracted in every channel bench, of which the dontdroop sign-off took 28 min and the equaliser's own 3 min; 34 min 56 s with ``make crossings`` beside it; the schematic-only tree took 13 to 14 min
     - 30 min
     - ``/usr/bin/time bash .ci/run`` on clean clones of commits 0ccf537, a23e208, 320ff81, 1ec033c (nothing else running) and of a669d5d (``make crossings`` on two cores beside it for the first 33 minutes), with HOME set to an empty folder; both printed the same figures, and each dontdroop run ended SIGNOFF OPEN and each equaliser run SIGNOFF PASS

With the equaliser drawn, every channel bench simulates its extraction, about 15,000 capacitors and 800 devices. One response run at tt (trim search and final AC) took 218 s with the default solver and 147 s with ``.options klu``, run side by side on copies of the same deck, with the same trim gains to four digits. The channel benches therefore select KLU, except the noise bench, because KLU breaks ``.noise``.

The operating point is the cost: every point needs gmin stepping, and at the slow corner each one takes about 8 s even with the shunt option. One channel operating point and AC is over its budget by a factor of six, and the trim search's six AC runs repeat it in every bench. The whole CI run is over its 30 min aim by 5 to 11.5 min: each of the model bench's six runs took 4 to 5.5 min (file times of the run's model folders, beside other benches), as it runs the channel, the cell benches and 16 mismatch samples before the model. Longer sweeps (``make crossings``) stay outside CI.

The clean-clone run of commit 8a11c2a (the headroom cell, the noise solve and the four new THD points) ran beside ``make crossings`` on two cores for its first 35 minutes. After 55 minutes it had finished the tests, the layout, the response and psrr benches and most thd runs of the dontdroop configuration, so it takes well over the 40 minutes of the earlier tree. Its whole time was not recorded.


Bench times of the clean-clone run of commit 8e59b2c
----------------------------------------------------

This run (``.ci/run`` in a clean clone with an empty HOME, 8 cores) was read while it ran, from the file times of its run folders under build/signoff/dontdroop/spec: a run starts when signoff writes its ``run.log.cmd`` (``command.log.cmd`` for the model bench) and ends with the last file written in its folder. For most of the time two other jobs of two cores each ran beside it, so the times are those of a loaded machine. The whole run took 1 h 29 min 54 s and 26,806 s of user CPU time (``/usr/bin/time`` in the run's log); the dontdroop configuration took 82 min from its first bench to its last, and the equaliser's 7 min. The runs' wall times add up to 677 min against 447 min of CPU time, so a run had about two thirds of a core.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - wall time of one run
     - sum
   * - psrr
     - 32
     - 5.2 to 8.8 min
     - 230 min
   * - thd
     - 12
     - 11.2 to 14.5 min
     - 150 min
   * - job
     - 6
     - 13.9 to 23.2 min
     - 109 min
   * - model
     - 6
     - 7.9 to 9.4 min
     - 51 min
   * - response
     - 8
     - 4.1 to 7.5 min
     - 42 min
   * - boost (signoff/equaliser.toml)
     - 6
     - 5.1 to 5.6 min
     - 33 min
   * - range_change
     - 3
     - 5.8 to 7.5 min
     - 21 min
   * - noise
     - 2
     - 7.2 to 9.1 min
     - 16 min
   * - stability
     - 6
     - 1.7 to 2.3 min
     - 12 min
   * - power
     - 1
     - 7.4 min
     - 7 min
   * - transconductor, cmfb, trim, startup
     - 15
     - under 1.5 min
     - 6 min

The psrr bench (32 mismatch samples, each with its own trim search), the thd bench and the job bench take nearly three quarters of the time. A channel run that has no long transient spends most of its time in operating points: the response and psrr benches do seven (six for the trim search and one for the final analysis), and the thd, job and power benches do as many or more before and at the start of their transients.

Cuts
----

Each cut was measured on single decks, ngspice on one thread, with the CI run above on the same machine. An operating point's iteration count does not depend on the load, so the table gives it beside the CPU time.

.. list-table::
   :header-rows: 1

   * - deck, code
     - default options
     - ``noopiter``
     - ``noopiter itl2=15``
   * - response, tt, 13.5 MS/s, code 7
     - 1821 iterations, 40.1 s
     - 1791, 37.7 s
     - 1175, 26.2 s
   * - response, slow, 13.5 MS/s, code 14
     - 1678, 39.4 s
     - 1577, 37.3 s
     - 870, 22.0 s
   * - response, fast, 13.5 MS/s, code 2
     - 
     - 1807, 40.4 s
     - 1136, 27.8 s

The deck is a copy of the response bench's ``run.sp`` whose control block does ``alterparam code``, ``reset`` and ``op``; the CPU time (``/usr/bin/time``) includes about 10 s of loading and parsing. The node voltages of the default and the cut runs agree to 2 nV. Both options now stand in benches/channel_fixture.inc:

- ``noopiter`` skips the direct Newton attempt, which fails on the channel at every corner, after a singular matrix at tt or after 100 iterations at slow.
- ``itl2=15`` ends a gmin step after 15 iterations rather than 50, so a step that will fail is retried sooner at a smaller ratio. The count is not monotonic: at the slow corner, code 14, itl2 of 5, 8, 10, 15 and 20 took 16798, 1414, 813, 870 and 1219 iterations. 15 was taken, away from the steep rise below 10.

The range_change bench keeps the default options (``.options noopiter=0 itl2=50`` after the fixture). With the fixture's options, its settle_up_us at tt and 27 MS/s moved from 0.993375 to 0.993376 us: the settling time is one of the transient's time points, and a starting point a few nanovolts away moves them. With the defaults back it prints the CI run's figures again.

The trim search sets the code's bits by ``alter`` on vtrim0 to vtrim3 rather than by ``alterparam code`` and ``reset``, and no longer resets at its end; ``alterparam code`` at the end keeps the code for a bench that resets later. A reset parses the extracted channel again, 5.7 s at the slow corner (``shell date`` around ``reset`` in the same deck), and the search did seven. The psrr bench sets its ac magnitudes by ``alter`` for the same reason. The job bench's transient is as sensitive as range_change's: with both cuts its peak_n1_v at tt and 27 MS/s went from 0.5113532 to 0.5114001 V and its gain_db from 0.4517 to 0.4532 dB, and with a reset after the search to 0.5114829 V and 0.4512 dB. It therefore resets after the search and sets ``option noopiter=0 itl2=50`` before its transient, so that only its trim search is cut; so changed, it prints the CI run's figures again. tests/test_trim_search.py runs the new search on a network whose code, like the channel's, comes from vtrim sources, and checks the code after a later reset.

The benches below were run with ``signoff sim CONFIG BENCH --corner CORNER`` on one or two cores: response at tt and slow, psrr, noise and power on commit 886f8d0, which holds the cuts, and the others on commit 640cdda, which adds the range_change defaults, or for the job bench on commit 1fa775f, which adds the job bench's. Every figure that they print, and every gain of the trim search and level of the thd bench's levelling, is the same in every printed digit as before. Before means ``signoff sim`` on commit 997bfc6 for the response bench at tt and slow, and the clean-clone run above for the others. The load beside the runs differed, so the iteration counts above are the firmer figure.

.. list-table::
   :header-rows: 1

   * - bench, runs
     - wall time of one run, before
     - after
     - beside the after runs
   * - response, tt and slow, 13.5 and 27 MS/s (4 runs)
     - 251 to 270 s
     - 158 to 173 s
     - the CI run
   * - response, fast and fast at -20 C, 13.5 and 27 MS/s (4 runs)
     - 246 to 451 s
     - 131 to 178 s
     - other runs, not the CI run
   * - psrr, tt, samples 1 and 2, 13.5 and 27 MS/s (4 runs)
     - 312 to 454 s
     - 151 to 160 s
     - the CI run
   * - noise, slow at 85 C, 13.5 and 27 MS/s (2 runs)
     - 434 and 545 s
     - 168 s each
     - the CI run
   * - power, tt, 27 MS/s
     - 445 s
     - 230 s
     - the CI run
   * - thd, tt, 27 MS/s, and slow, 13.5 MS/s
     - 724 and 720 s
     - 322 and 598 s
     - other runs, not the CI run
   * - model, tt, 13.5 and 27 MS/s (2 runs; figures of every deck it runs)
     - 476 and 502 s
     - 289 and 280 s
     - other runs, not the CI run
   * - job, tt, 27 MS/s, default options for the transient
     - 864 s
     - 466 s
     - other runs, not the CI run
   * - range_change, tt, 27 MS/s, default options
     - 250 s
     - 261 s
     - other runs, not the CI run
   * - boost (signoff/equaliser.toml), tt and slow, 13.5 and 27 MS/s (4 runs)
     - 324 to 337 s
     - 136 to 142 s
     - other runs, not the CI run

Not taken
---------

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - source stepping alone (``gminsteps=0``)
     - failed at tt (no operating point); 37635 iterations, 634 s at slow
   * - ``itl1=500`` (a longer direct attempt)
     - no convergence; 2078 iterations at slow against 1678
   * - ``itl2=200``
     - 3598 iterations at tt, 2918 at slow
   * - ``gminfactor`` 3 or 30
     - 1555 and 1475 iterations at slow, against 870 with ``itl2=15``
   * - ``alter`` of the code without a reset, hoping that ngspice starts from the last solution
     - it does not: from code 0 to code 15 at tt, 1442 iterations, the same as after a reset
   * - ``.nodeset`` of every node from the solution at the neighbouring code
     - 10 iterations, but ngspice took 13 s over the nodesets, against 22 s for the stepped point; the nodesets name the extracted nets, which change with the layout, and a nodeset of the 48 bias nodes or the 414 named ones still needed gmin stepping
   * - job bench with one settling repeat rather than two
     - not run: in the CI run above, at tt and 27 MS/s, all six printed peaks fall in the first of the two analysed repeats, so the channel is still settling at the printed digits, and a shorter settling would change them

Clean-clone run after the cuts
------------------------------

``.ci/run`` of commit a670df9 (the cuts above and the redrawn equaliser) in a clean clone with an empty HOME took 40 min 7 s on 8 cores with 16,933 s of user CPU (``/usr/bin/time``), against 89 min 54 s and 26,806 s for 8e59b2c. It shared the machine with one pytest run of 43 s and nothing else, while the run of 8e59b2c shared it with crossing runs and bench comparisons on four to six cores, so part of the difference is the quieter machine. The dontdroop sign-off's spec check took 2,127 s against 4,944 s, and the equaliser's boost rows 187 s against 351 s. Both configurations ended as before (SIGNOFF PASS and SIGNOFF OPEN). The run is still 10 min over its 30 min aim. By the file times of its run folders, the 32 psrr runs took 4,442 s together (154 s at most), the 12 thd runs 3,718 s (356 s at most), the 6 job runs 3,184 s (634 s at most, tt at 13.5 MS/s) and the 6 model runs 1,584 s, so the thd and job transients and the psrr bench's 32 trim searches are now most of it.

Not run
-------

The bench-by-bench comparisons below were made before that run. The comparisons above cover every bench that includes benches/channel_fixture.inc, and the model bench, at the points listed; the other corners, ranges and psrr samples 3 to 16 were not compared. The stability, startup, transconductor, cmfb and trim benches do not include the fixture and did not change.
