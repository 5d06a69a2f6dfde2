Simulation time
===============

The plan budgets 3 s for one channel operating point and AC run, 3 min for the THD transient and 30 min for the whole CI run on 8 cores. Every figure below was taken on the 8-core development machine (one thread per core) with ngspice-45 on one thread per run.

Whole CI run
------------

``.ci/run`` of commit 574548b in a clean clone with an empty HOME took 26 min 41 s on 8 cores, with 12,135 s of user CPU time (``/usr/bin/time`` in the run's log), and nothing else ran on the machine. ``signoff run signoff/dontdroop.toml`` ended SIGNOFF PASS and ``signoff run signoff/equaliser.toml`` SIGNOFF OPEN with the boost row pending. The two configurations run side by side, with the tests and ``make coupling`` beside them. The Python environment and the layout took 14 s, the equaliser's configuration ended 3 min 9 s after the run started and the channel's after 26 min 40 s (file times of the clone and of each configuration's report). The stability bench now breaks each CMFB loop in the whole channel with the equaliser extracted, and its six runs took 1,843 s in all, against 601 s for the isolated loops of commit db5e686; the run as a whole was not longer, since the time of one run varies by about 10% with the same work (the runs of db5e686, 975cbd5 and 0b41309 below). The runs' times add up to 12,151 s, so a run had nearly all of a core.

.. list-table::
   :header-rows: 1

   * - commit
     - time
     - user CPU
     - what changed
   * - 17b0a81
     - 59 min 36 s
     - 27,417 s
     - docs, against 0671bdf; the same values.csv and table.md, with nothing else running
   * - 0671bdf
     - 59 min 5 s
     - 27,329 s
     - docs, against b311805; the same values.csv and table.md, with nothing else running. The same runs took about twice the CPU time of b311805's, which points at the machine rather than the commit; why was not looked into
   * - b311805
     - 27 min 48 s
     - 12,642 s
     - docs, the CMFB's phase-advance parameter renamed (the same extraction), comments and the tests' shared deck helper, against bae7b08; the same values.csv and table.md, with nothing else running
   * - bae7b08
     - 24 min 7 s
     - 11,082 s
     - docs, the results pages' note and its test, against 574548b; the same values.csv and table.md, with nothing else running
   * - 574548b
     - 26 min 41 s
     - 12,135 s
     - the stability bench breaks each CMFB loop in the whole channel at its trim code, and v2's CMFB has a quarter of the phase-advance capacitance; the whole run ended SIGNOFF PASS
   * - a2053db
     - 27 min 0 s
     - not taken
     - docs only, against a98dfb0; the same values.csv and table.md, with nothing else running. Wall time from the start and end of ``.ci/run``
   * - a98dfb0
     - 23 min 7 s
     - not taken
     - docs and the locked limits' corners carrying vddd, against 0b41309; the same values.csv and table.md. Wall time from the start and end of ``.ci/run``, not ``/usr/bin/time``, and a KLayout and Magic job on two cores ran beside it for its first 15 minutes
   * - 0b41309
     - 25 min 25 s
     - 11,303 s
     - docs and the trim search's tests merged into one parametrised test, against 975cbd5; the same values.csv and table.md
   * - 975cbd5
     - 26 min 8 s
     - 11,750 s
     - docs, one Makefile comment and signoff/pending, against db5e686; the same values.csv and table.md in both configurations
   * - db5e686
     - 28 min 20 s
     - 12,688 s
     - the job transient ends after three periods of its low tone and the thd transient after five cycles, and the job and range_change benches take the fixture's operating-point options
   * - cd7c03d
     - 30 min 55 s
     - 13,796 s
     - the trim search jumps by a nominal step first and steps past a flat carry; the balanced equaliser (doc/failures/equaliser-inner-pairs.rst)
   * - 0505e83
     - 30 min 0 s
     - 13,855 s
     - the trim search from the middle, the model's four-port saving its port currents alone, the configurations side by side; the job bench at tt, 27 MS/s stopped early on the flat carry (doc/failures/trim-search-flat-carry.rst), so this run is short of one job run
   * - 5785310, a670df9
     - 40 min 2 s, 40 min 7 s
     - 16,933 s (a670df9)
     - ``noopiter itl2=15``, the code set by ``alter``, the redrawn equaliser
   * - 8e59b2c
     - 89 min 54 s
     - 26,806 s
     - the same circuits before those cuts, with other jobs on four to six cores beside it
   * - 0ccf537, a23e208
     - 37 min 4 s, 35 min 9 s
     - 266 min, 253 min
     - the first trees with the drawn equaliser extracted in every channel bench and the model bench

Where the time goes
-------------------

Sums of the run times of each bench in the run of commit 574548b, from the file times of its run folders (a run starts with its ``run.log.cmd`` or ``command.log.cmd`` and ends with the last file written in its folder):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - sum of run times
   * - thd
     - 12
     - 2,774 s
   * - job
     - 6
     - 2,343 s
   * - psrr
     - 32
     - 2,181 s
   * - stability
     - 6
     - 1,843 s
   * - response
     - 8
     - 1,009 s
   * - model
     - 6
     - 890 s
   * - range_change
     - 3
     - 568 s
   * - noise
     - 2
     - 219 s
   * - power
     - 1
     - 156 s
   * - transconductor, cmfb, trim, startup
     - 15
     - 168 s

A stability run is the channel's trim search and then two AC runs of 127 points (1 kHz to 2 GHz) for each of the six loops, each with its own operating point, about 70 s a loop at tt.

A channel run spends its time in two things, operating points and the long transients. The extracted channel has about 23,000 equations (22,954 in the operating-point deck of commit 3600ec2), because every MOS finger and every rppd segment of the drawn equaliser is a device of its own in the extraction (1,512 MOS and 1,010 rppd, beside 18,495 capacitors) and each PSP device brings internal nodes. One Newton iteration takes about 10 ms, three quarters of it in the devices' load: a PSP evaluation costs about 7 µs and an rppd one 1 µs (1,000 of each in a test deck, ``rusage``). An operating point takes 1,100 to 1,300 iterations of gmin stepping, 15 to 20 s. Every ``ac`` command computes its own, and a transient iteration costs about 17 ms.

Cuts
----

Each cut below kept the bench's checks as they were. Where a printed figure moved, the table says by how much.

.. list-table::
   :header-rows: 1

   * - cut
     - what it saves
     - figures
   * - ``.options rshunt=1e11`` (100 GΩ from every node to ground)
     - the slow corner's operating point from 112 s to 17 s
     - unchanged
   * - ``.options klu`` in every channel bench but the noise bench, whose ``.noise`` KLU breaks
     - a response run at tt from 218 s to 147 s
     - same trim gains to four digits
   * - ``.options noopiter itl2=15``: no direct Newton attempt, which never converges on the channel, and gmin steps of at most 15 iterations
     - a third to a half of each operating point's iterations (1,821 to 1,175 at tt, 1,678 to 870 at slow)
     - node voltages within 2 nV
   * - the trim code set by ``alter`` on its four sources rather than ``alterparam`` and ``reset``
     - 5.7 s of parsing per step at the slow corner
     - unchanged
   * - the trim search starts at code 7, jumps by a nominal 1.15 dB a code, and then tries the code that the gains found so far point to, until two neighbours bracket the target
     - two operating points at tt rather than six, three or four at slow and fast; the response bench's four runs at tt took 62 to 82 s against 138 to 179 s (``signoff sim signoff/dontdroop.toml response --corner tt``)
     - the same codes and figures: ``signoff run signoff/dontdroop.toml`` on commit 3600ec2 (this search without the nominal jump, and the four-port cut below) printed values.csv and table.md equal to the run of 5785310
   * - the model bench's four-port runs save only the eight port currents, since the loop that prints them looked each vector up among every node of the extraction
     - the four-port deck from 118 s (file times in the run of 5785310) to 17 s (the same deck alone)
     - the same lines printed
   * - the job bench runs three periods of its low tone and analyses the last, rather than four and the last two
     - a quarter of its transient
     - at tt, 27 MS/s, gain -0.1803 against -0.1806 dB and every internal peak within 0.1 mV
   * - the thd bench's transient settles for two cycles rather than three before its three analysed cycles
     - a sixth of its transient
     - at tt, 27 MS/s, THD -52.4193 dB and 0.99895 Vpp, the same
   * - the job and range_change transients start from the fixture's operating point rather than the default options'
     - one reset and about 700 iterations per operating point
     - the last digits move, as a start a few nanovolts away moves the time steps: when this was first tried, the job's gain at tt, 27 MS/s moved from 0.4517 to 0.4532 dB and a settling time from 0.993375 to 0.993376 µs
   * - the two configurations side by side, with the tests and the coupling check beside them
     - the equaliser configuration's 3.5 minutes and the tests' 1.5 minutes
     - none
   * - range_change first among the project's own rows, since signoff starts the runs in the order of the rows
     - part of the last minutes, when fewer runs than cores are left
     - none

Not taken
---------

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - source stepping alone (``gminsteps=0``)
     - failed at tt; 37,635 iterations, 634 s at slow
   * - ``itl1=500``, ``itl2=200``, ``gminfactor`` 2, 3, 4, 20 or 30, ``itl2=12``
     - at best 5% fewer iterations than ``itl2=15`` (1,172 against 1,231 for ``itl2=12`` at tt, code 7), and the count is not monotonic in any of them
   * - ``optran 0 0 0 5n 2u 0`` (a transient from rest for the operating point)
     - more iterations (1,437 against 1,231 at tt) and a wrong point (output 2.139 V against 1.902 V)
   * - ``alter`` of the code without a reset, hoping that ngspice starts from the last solution
     - it does not: every ``op`` and ``ac`` starts again from the junction guesses
   * - ``.nodeset`` of every node from the solution at the neighbouring code
     - 10 iterations, but 13 s over the nodesets against 22 s for the stepped point, and the nodesets name the extracted nets, which change with the layout
   * - ``noopiter itl2=15`` in the isolated loops of the stability bench before commit 9e0f495
     - 12 min rather than 83 s at tt, 27 MS/s; the present stability bench runs the whole channel with the channel benches' options
   * - a coarser time step in the job and thd transients
     - not run: the step sets the accuracy of figures held to four digits
