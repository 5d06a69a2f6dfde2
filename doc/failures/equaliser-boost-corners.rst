The equaliser's boost fell out of its row at the slow and fast corners
=====================================================================

After the headroom cell (doc/failures/cascode-headroom.rst) and the noise solve, the equaliser_boost row of signoff/equaliser.toml (2.22 to 2.82 dB, the gain of the extracted equaliser at fb against fb/10 in the trimmed channel) read 2.5616 / 2.4914 dB at tt, 2.1604 / 2.0904 dB at slow and 2.3909 / 2.0889 dB at fast (13.5 / 27 MS/s, ``signoff sim signoff/equaliser.toml boost --corner X`` on commit 822c9d2, extracted equaliser). The channel's flatness still held (0.363 dB at most), but at both corners the equaliser gave about 0.4 dB less at fb than at tt, and the channel fell short of the DAC's droop there (0.73 dB at slow, 27 MS/s).

What was run to find the cause, all at 27 MS/s on the boost deck with its sweep widened (scratch decks, not committed):

- tt at fixed codes: code 4 2.45 dB, code 7 2.49 dB, code 10 1.81 dB. Three codes are 10% of G. Shifting the tt curve by 10% in frequency gives 2.10 dB up and 3.03 dB down, so the equaliser moves faster than its G above code 7 and loses Q below it (its peak fell from 7.4 to 6.6 dB at code 4).
- tt at code 7 with one corner library changed: cap wcs 2.88 dB, res bcs 2.04 dB, res wcs 2.98 dB. Retrimmed: cap wcs alone trims to code 10 and reads 2.14 dB; ss, 3.0 V, -20 C with typical caps trims to 10 and reads 2.17 dB; tt transistors with res and cap wcs trim to 13 and read 2.31 dB; ff, 3.6 V, 85 C with typical caps trims to 4 and reads 2.06 dB; tt transistors with res and cap bcs trim to 2 and read 2.06 dB.
- One cell at tt, range 1, G(20 MHz)/G(0): k = 0.32 reads 1.143 at +13.9 degrees at code 2, 1.065 at +11.0 degrees at code 7 and 1.057 at +8.0 degrees at code 14; k = 1 reads 1.007 at -2.4, 1.000 at -3.1 and 1.003 at -2.6 degrees.
- The design model's split of each node's capacitance: cap_cmim (drawn and the cmfb's feedforward) is 41% of v2 and 39% of the output before the 2 pF load, against 83 to 92% on the ladder's nodes. In the model, cap_cmim at ±10% with G retrimmed moves the boost by -0.11 to +0.26 dB, less than the transistors do, because the model's G(f) of each k is measured at one code.

Cause: the equaliser tracks the ladder's trim less well than the channel needs on two counts. Its nodes v2 and out are mostly the cells' own and the wiring's capacitance, which follow neither cap_cmim nor the code, and the headroom cell's larger cascode drains (66 fF per unit of k against 17.6 fF) made them more so. And the resonator's small cells (k of 0.32 and 0.41) have a phase advance that moves with the code, since the long rppd branches of their degeneration carry their own capacitance (doc/failures/small-cells-phase-advance.rst). Both move the boost down, one at high codes and the other at low codes.

Attempts:

1. Narrowing the fixed degeneration resistor of a cell below k = 1 (width 2 um times k, length kept), on one cell at tt: the phase advance of k = 0.32 at 20 MHz fell to 10.1, 7.4 and 5.0 degrees at codes 2, 7 and 14. The trim branches, which stay at the minimum width, carry most of the phase advance, so this left most of the spread, and it was not taken further.
2. Centring by 0.2 dB: the design solve raised k_e5, the zero's injection, until the solved equaliser's boost stood 0.2 dB above the solve's (k_e5 from 1.0526 to 1.0800, commit f3b7f0f). The ``.ci/run`` of that commit in a clean clone met the boost row at every corner (2.7769 / 2.6989 dB at tt, 2.3690 / 2.2951 dB at slow, 2.5943 / 2.2819 dB at fast, extracted) and brought the flatness at slow from 0.353 / 0.363 to 0.257 / 0.287 dB, but the tt channel then stood too high at the band edge: the job rows read 0.4918 / 0.6537 dB at tt against ±0.6 dB, the flatness at tt rose to 0.382 / 0.406 dB and the noise to 247.72 / 244.2 uV. The dontdroop run ended SIGNOFF FAIL on job and job_typical.
3. Centring by 0.1 dB (k_e5 1.0663): the boost read 2.2799 / 2.2077 dB at slow and 2.5020 / 2.1943 dB at fast (``signoff sim signoff/equaliser.toml boost --corner X``, extracted), still below 2.22 dB at 27 MS/s in both, while the job rows at tt read 0.3992 / 0.5638 dB (``signoff sim signoff/dontdroop.toml job --corner tt``).

The job row at tt and the boost row at slow and fast pull the boost at fb in opposite directions by more than the 0.6 dB window of the boost row allows, so no single nominal meets both. The design stays at the solve of commit 822c9d2 (no centring), whose clean-clone ``.ci/run`` ended SIGNOFF PASS for dontdroop, and the boost row stands in signoff/pending with its best figure. Meeting it needs a smaller spread, about 0.4 dB over the corners now: more cap_cmim on v2 and the output against the cells' and the wiring's capacitance, or trim branches whose capacitance does not grow as 1/k.

After the equaliser was redrawn with mirrored cells (commit a670df9, doc/failures/equaliser-shielded-routing.rst), its clean-clone ``.ci/run`` read the boost as 2.5880 / 2.4950 dB at tt, 2.1937 / 2.1404 dB at slow and 2.4082 / 2.0659 dB at fast, so the spread is unchanged. Its job bench at tt trimmed to code 8 in both ranges and read -0.0767 / -0.2040 dB, where the earlier layout trimmed to codes 8 / 7 and read -0.1028 / 0.4517 dB. A layout on the way to that one moved the boost bench at tt, 27 MS/s to code 8 as well, where it read 1.73 to 1.90 dB against 2.49 dB at code 7. The step from code 7 to code 8 switches every degeneration branch at once and takes about 0.6 dB from the equaliser's gain at fb, several times what one step of 3.3% of G gives. The boost's dependence on the code, strongest at that carry, is the cause to attack next, before any centring, because the job row's position at tt depends on the same step.

One cell at tt, range 1, shows where the step comes from (a copy of the cell_scaling deck of ``signoff sim signoff/dontdroop.toml cell_scaling --corner tt`` with its sweep replaced by codes 2, 6, 7, 8, 9 and 14 at k = 0.32 and 1, not committed). G(20 MHz)/G(0) of the k = 0.32 cell reads 1.143, 1.094, 1.065, 1.125, 1.097 and 1.057 in magnitude, at 13.9, 11.1, 11.0, 11.2, 11.1 and 8.0 degrees. The k = 1 cell stays within 1.000 to 1.007 and -3.1 to -2.2 degrees. The small cell's high-frequency gain therefore alternates with bit 0 and jumps by 5.6% from code 7 to code 8, where the three longest branches turn off and the shortest turns on. Its phase advance hardly moves there. The branches that are switched off still hang their long rppd halves on the source nodes, so the capacitance that bypasses the degeneration depends on which bits are set, not only on the code's value. A trim whose branches load the source nodes alike at every code should remove most of this, for example equal branches in a thermometer code, so that each step switches one branch of the same length. It has not been tried.

With the cells balanced inside as well (doc/failures/equaliser-inner-pairs.rst) and the design solved again on that extraction, the clean-clone ``.ci/run`` of commit db5e686 read the boost as 2.6255 / 2.5452 dB at tt, 2.2299 / 2.1795 dB at slow and 2.4400 / 2.1123 dB at fast, so the spread is still about 0.4 dB and 27 MS/s stays below the row at both corners. The same carry shows in the channel's trim gain: at tt its gain at 1.5 fb against fb/10 rose by only 0.146 dB from code 7 to code 8 at 13.5 MS/s and fell by 0.007 dB at 27 MS/s (job bench), against about 1.15 dB a code over the span, so the trim has nearly no step there (doc/failures/trim-search-flat-carry.rst).

With a quarter of the phase-advance capacitance on v2's CMFB (doc/failures/cmfb-v2-loop-in-channel.rst), the clean-clone ``.ci/run`` of commit 574548b read the boost as 2.6246 / 2.5425 dB at tt, 2.2293 / 2.1774 dB at slow and 2.4392 / 2.1101 dB at fast, 0.0006 to 0.0027 dB below the run of db5e686.
