The v2 common-mode loop short of 45 degrees in the channel
==========================================================

The stability bench built each CMFB loop as an isolated fixture (one lumped cell of the node's summed k with its inputs held at vcm, readers on 1 pF, code 7 at every corner) and read the v2 loop at 52.7 degrees at tt, 27 MS/s. Measured in the whole channel, with cmcv2 broken at the cells' top-source gates and the equaliser extracted (the present stability bench, ``signoff sim signoff/dontdroop.toml stability``, at commit 9e0f495), the same loop read 44.29 degrees at 50.4 MHz at tt, 42.27 degrees at fast and 45.67 degrees at slow, 27 MS/s, against the 45 degrees of the stability row. At 13.5 MS/s it read 60.10 and 57.24 degrees at slow and fast, and every other loop 57.2 degrees or more.

Cause: two things that the fixture left out or could not show. The runs below are a scratch copy of the stability deck on the channel with the equaliser's schematic and the wiring of design.param on v1, v2, the output and the three cmc nets, v2's loop alone, tt, 27 MS/s, code 7, where it read 44.89 degrees at 42.9 MHz.

- v2's writers take the common mode of their own inputs. With the inputs of xe4 (which reads v1) tied to vcm the loop read 50.63 degrees, with those of xe2 (the output) 45.77 and of xe5 (the ladder's output) 44.88, and with all three 51.28. So the loop through v1 (xe1 reads v2, xe4 writes it back) costs about 6 degrees at the crossover. The fixture held every input at vcm.
- The CMFB's phase-advance capacitor, 0.2 pF per unit k across each sense pair's 50 kΩ degeneration, puts its zero near 8 MHz on v2 (k = 2.05); above the zero the degeneration is bypassed and the advance turns to lag. The loop gain with and without that capacitor shows it giving 8.7 degrees at 10 MHz and costing 10 degrees at 25 MHz and 16 degrees at 40 MHz. v2's loop, the node with the smallest capacitor against the most k, crosses over at 40 to 50 MHz in range 1, where the other loops cross at 9 to 22 MHz.

Attempts, each on the scratch deck above:

1. A capacitor from cmcv2 to vdd, to bring the crossover down: 0.5 pF read 44.44 degrees at 41.7 MHz and 1 pF 44.75 degrees at 36.1 MHz. The phase is near -135 degrees from 30 to 100 MHz, so a lower crossover within that span gains nothing. Left out.
2. Twice the feedforward capacitance on v2's CMFB read 54.55 degrees, and half read 33.13. The feedforward is node capacitance for the differential signal too, so it would move the equaliser's response, and it was not taken further.
3. The phase-advance capacitance on v2's CMFB scaled by 4, 2, 0.75, 0.5, 0.25 and 0: 34.29, 38.20, 48.43, 53.50, 59.55 and 61.51 degrees. At the slow and fast corners in both ranges, 0.25 gave 61.76 / 68.68 degrees (slow, 27 / 13.5 MS/s) and 56.52 / 60.02 degrees (fast), and none 64.93 / 62.73 and 57.17 / 54.26 degrees. A quarter of it has the best worst case.

Fix: the cmfb takes its phase-advance capacitance per unit k as a parameter, cadv (0.2 pF by default), and xcmv2 takes 0.05 pF, which puts v2's zero at 31 MHz. Those capacitors are the only devices that change; layout/equaliser.py draws each cmfb at its own parameters. The extracted channel then read v2's loop at 58.15 degrees at tt, 60.19 at slow and 55.35 at fast, 27 MS/s (``signoff sim signoff/dontdroop.toml stability --corner tt,slow,fast --at fs_mhz=27``, before the design solve was run again, which moved its outputs in the fifth digit). The equaliser's own boost row (``signoff run signoff/equaliser.toml``) read 2.6246 / 2.5425 dB at tt, 2.2293 / 2.1774 dB at slow and 2.4392 / 2.1101 dB at fast (13.5 / 27 MS/s), against 2.6255 / 2.5452, 2.2299 / 2.1795 and 2.4400 / 2.1123 dB before: its miss at fast, 27 MS/s, grew from 0.108 to 0.110 dB.
