Folded branch short of current at fast process and -20 C
=========================================================

At the fast_cold_low_supply crossing (ff, 3.0 V, -20 C, bcs passives) the transconductor bench trimmed to code 3 and printed a folded-branch margin of 1.01 and a pair margin of 1.33, against the 1.1 and 1.25 that the design review sets there (``make crossings``, schematic). At fast_cold (3.6 V) the branch margin was 1.06.

Cause: the folded branch carried 1.9 unit currents against 2.4 for each tail, so with a constant-gm core, whose I/gm is lowest at fast process and -20 C and falls further with a low trim code, the branch was the first to run short of the peak signal current.

Fix: the branch carries 2.2 units and the top source 4.6, and the range-1 G of one unit of k in the design falls from 160 to 140 uS, so the channel's supply current stays near its old value. The cell then draws 1.47 uA per uS at tt instead of 1.38. ``make crossings`` then printed branch margins of 1.16 at fast_cold_low_supply and 1.21 at fast_cold, and the power row at tt read 13.46 mW.
