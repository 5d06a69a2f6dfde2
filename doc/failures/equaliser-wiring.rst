Extracted equaliser boosted too much
====================================

The first drawn equaliser passed DRC and LVS, but on its extraction its gain at fb against fb/10 read 3.00 and 2.71 dB at tt, 2.85 and 2.63 dB at slow and 3.16 and 2.57 dB at fast (13.5 and 27 MS/s), against 2.32 and 2.28 dB on the schematic and the row's 2.22 to 2.82 dB (``signoff run signoff/equaliser.toml``, extracted, on the design at 140 uS per unit of k).

Cause: the wiring of the drawn core, about 55, 110 and 155 fF per side on v1, v2 and the output and 80 fF on the input, was not in the design solve, which had been told that the equaliser's nodes carry no wire load. On v2 the wiring alone exceeds the one-unit capacitor. The capacitance that the layout adds inside the cells was a smaller effect: the same node loads put as capacitors into a copy of the schematic gave the same shift.

Fix: dontdroop/design.py reads the wiring of each signal net from the extraction (``signoff extract signoff/equaliser.toml equaliser``) and takes it out of each node's capacitor, which ``make design`` now does after drawing the layout from the last solve. One more pass changed the solved values in the fourth digit. The solve also writes the common-mode control nets' wiring (62, 176 and 324 fF on cmcv1, cmcv2 and cmco), which the stability bench puts on its loops. After the fix the extracted equaliser read 2.56 and 2.38 dB at tt, 2.43 and 2.24 dB at slow and 2.71 and 2.39 dB at fast (``signoff sim signoff/equaliser.toml boost``), within the row at every corner, though with 0.02 dB to spare at slow in the 27 MS/s range.
