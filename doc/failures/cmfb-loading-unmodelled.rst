Channel trimmed three codes slow at the typical corner
======================================================

The first channel solved from the measured transconductor trimmed to codes 9 and 10 at tt (13.5 and 27 MS/s) instead of 7, and to code 15, the end of the range, at the slow corner (``signoff sim signoff/dontdroop.toml response``, schematic). Flatness and stopband were met, but the slow corner had no trim left and the power at code 10 was 16.7 mW against the 16 mW limit.

Cause: each common-mode loop's feedforward capacitors, 0.1 pF per unit k of the cells on the node, load every integrating node by that much per side for the differential signal, and the design solve did not know of them. On node 1 that is 0.38 pF against a 2.6 pF capacitor.

Fix: the cmfb bench measures the capacitance that the cmfb adds per side (12 fF plus 101 fF per unit k at tt), and dontdroop/design.py takes it out of each node's capacitor. ``make design`` now runs the cmfb bench as well as the transconductor bench. The response bench then trimmed to code 8 in both ranges at tt.
