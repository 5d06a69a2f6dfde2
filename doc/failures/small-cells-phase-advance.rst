Small transconductors advance in phase, and the channel trimmed a code slow
============================================================================

With the equaliser's capacitors drawn as whole units and the cells' own wire estimates removed, the response bench at tt trimmed to codes 8 and 9 (13.5 and 27 MS/s) and the stopband at 27 MS/s fell to 29.87 dB against the 30 dB limit (``signoff sim signoff/dontdroop.toml response --corner tt``, schematic). The design solve predicted the gain at 1.5 fb to within 0.1 dB of the target, and the transistors sat 1.5 dB below it at code 7.

Cause: a transconductor of small k keeps its resistor widths at the minimum and lengthens the degeneration by 1/k, so the rppd capacitance at the sources grows as 1/k while the degeneration's resistance does too. Below k of about 0.6 that capacitance bypasses the degeneration inside the band. The cell_scaling bench measures G rising by 65% at 40 MHz at k = 0.2 and by 8% at k = 0.4, with 17 and 3 degrees of phase advance at 10 MHz, where a cell of k = 1 lags by 1.2 degrees. The solve had modelled every cell as the one of k = 1. The resonator cells of the equaliser (k of 0.28 and 0.34) and the load slice (0.21) advance in phase, which lowers the resonator's Q, and their phase-correcting resistors made it worse.

Fix: the cell_scaling bench prints G(f)/G(0) at eleven values of k from 0.2 to 2, and ``make design`` hands it to dontdroop/design.py, which gives each cell the response of its own k and sizes each node's phase-correcting resistor from the mean delay of the cells feeding it, down to the shortest resistor where they advance. The phase advance of the small cells is fixed in absolute frequency, so the two ranges differ from the ideal cascade at 1.5 fb by different amounts; the solve therefore also writes the trim target of each range from the solved network (-7.17 and -7.90 dB, where the ideal cascade gives -7.53 dB). The solve then predicted the transistors' gain at 1.5 fb within 0.07 dB, and the response bench at tt trimmed to code 7 in both ranges, with flatness 0.25 and 0.21 dB and stopband 33.0 and 33.8 dB (13.5 and 27 MS/s).
