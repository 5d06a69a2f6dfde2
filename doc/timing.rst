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

