# dontdroop

dontdroop is a video reconstruction filter for the analog output of a video DAC on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -20 to 85 C). A fully balanced gm-C third-order elliptic ladder removes the DAC images, and a second-order sinc(x) equaliser restores the zero-order-hold droop (2.52 dB at the band edge), so that the DAC and the channel together stay within ±0.6 dB to the band edge. The range pin selects 13.5 MS/s with a 5.5 MHz band or 27 MS/s with an 11 MHz band, and a 4-bit trim pin scales every transconductance in steps of 3.3% of nominal, which lies between codes 7 and 8.

```
 inp/inn ─ 1 kΩ ─► ladder (nodes n1, nl, n3) ─► equaliser (v1, v2, summing output) ─► outp/outn ─ 2 pF ∥ 50 kΩ per side
                       ▲                               ▲
 trim[3:0], range ─► bias: constant-gm core on rppd, start-up ─► tail, ncas, pcas, bias and vcm lines
```

Every transconductance is one degenerated cell (spice/transconductor.spice) scaled by its parameter k. The capacitors, the equaliser ratios and a phase-correcting rppd in series with each integrating capacitor are solved by dontdroop/design.py from the measured cell, so that the transistor-level response equals the ideal cascade in both ranges with the cells' parasitic pole, the output pole and the load absorbed. The cell is measured at eleven values of k, because a small cell's long degeneration advances its phase where a large one lags, and the drawn equaliser's wiring comes from its extraction. The solve scales every node to the output's peak and chooses each node's impedance level from its share of the output noise (doc/noise-node-levels.rst); one unit of k is 163 µS in the 27 MS/s range.

The cell's pmos cascodes take their gate (pcas) from a replica of the cascode whose source sits on a supply tap at 0.785 of vdd, above vcm by the output peak and the cascode's saturation voltage, so that every current source and cascode of the cell stays at least 50 mV above saturation with its outputs at vcm ± 0.25 V at the code each corner trims to (doc/failures/cascode-headroom.rst).

The equaliser is drawn by layout/equaliser.py (klayout.db with the kit's PCells, sizes read through dontdroop/design.py's reader) with fixed rows and track lists for each cell. Each cell is the mirror image of itself about its axis, its capacitors are one common-centroid array of 22 units in a ring of dummies, each input pair a common-centroid quad, and the degeneration branches interleaved. `make coupling` prints each differential pair's per-side capacitance to vdd, vss and every bias line from the extraction. All 173 pairs, the top-level ones (inp/inn, outp/outn, v1, v2 and both capacitor nets) and those inside the cells, keep their two sides within 10% or 1 fF. Every channel bench simulates the extraction (capacitance only), and signoff/equaliser.toml holds the equaliser alone to DRC, LVS and its boost at the band edge.

![equaliser layout](doc/layout_equaliser.png) The equaliser follows section 2.3.2 of "Investigation of Monolithic Transconductor-Capacitor Video-Filters" (F. Dudek, PhD thesis, Staffordshire University, 1999).

## Results

A `.ci/run` of commit 574548b in a clean clone with an empty HOME took 26 min 41 s on 8 cores (doc/timing.rst). `signoff run signoff/dontdroop.toml` ended SIGNOFF PASS, with every row met at tt, slow (ss, wcs passives, 3.0 V, -20 C) and fast (ff, bcs passives, 3.6 V, 85 C). The noise row read 245.6 / 242.3 µV at 13.5 / 27 MS/s at the slow corner and 85 C against 250 µV, power 15.23 mW at tt against 16 mW, and PSRR 49.00 / 50.59 dB at the worst of 16 mismatch samples at tt against 40 dB. Outside CI, `make psrr-corners` on the same commit read the worst sample as 52.10 / 48.80 dB at slow and 49.81 / 51.76 dB at fast ([doc/results/psrr-corners.rst](doc/results/psrr-corners.rst)). The stability bench breaks each CMFB loop's control net in the whole channel, the equaliser extracted, between the CMFB and the cells' top-source gates, at the channel's own trim code, and takes the loop gain by double injection; the worst of the six loops read 55.35 degrees (v2 at fast, 27 MS/s) and 57.79 degrees (nl at fast, 13.5 MS/s) against 45 degrees, after v2's CMFB took a quarter of the default phase-advance capacitance (doc/failures/cmfb-v2-loop-in-channel.rst). `signoff run signoff/equaliser.toml` ended SIGNOFF OPEN, which is not a sign-off: the drawn equaliser passed DRC, LVS, extraction and its planted fault, but its own boost row read 2.18 dB at slow and 2.11 dB at fast, 27 MS/s, against 2.22 dB. That row stands in signoff/pending after three recorded attempts (doc/failures/equaliser-boost-corners.rst). Every row's worst figure at each corner is in the pages generated from that run, [doc/results/dontdroop.rst](doc/results/dontdroop.rst) and [doc/results/equaliser.rst](doc/results/equaliser.rst). The ladder and bias are schematic with estimated wire loads, and the equaliser is its extraction (capacitance only) in every channel bench. The sfdr_model and model_agreement rows are figures of the Python model, whose parameters the model bench measures at the same corner. Later commits change only docs, the results pages' generator (a paragraph after the first, with its test), signoff/pending, the name of the CMFB's phase-advance parameter (cadv, with the same extraction), comments, and the tests' shared helper for decks that include a bench's .ctl file; `.ci/run`s of commits bae7b08 (24 min 7 s), b311805 (27 min 48 s), 0671bdf (59 min 5 s) and 17b0a81 (59 min 36 s), the last two with twice the CPU time for the same runs, in clean clones printed the same values.csv and table.md to the digit.

The cell's own bench (`make crossings`, schematic) holds every current source and cascode at least 60.1 mV above saturation with its outputs at vcm ± 0.25 V at every crossing, at the code that the channel trims to there and the next, and the channel's response and thd benches hold their rows at the crossings where they ran (doc/crossings.rst).

Three faults are planted by the sign-off, each a patch in tests/faults/ applied to a copy whose first lines say that it is a deliberate test bug. The bit-3 degeneration branch of the cell left switched on at every code turns the step from code 7 to code 8 into a fall of G, which trim_step_min catches, and as the model bench measures the same cell, the model's G follows it. The CMFB sense pair wired to one side only moves the output common mode under the differential swing, which cmfb_sense_error catches on the transistors. One unit of the equaliser's capacitor array put on vss like a dummy is caught by LVS in signoff/equaliser.toml, by the capacitors' areas. There is no logic in dontdroop: trim and range are static pins that drive thick-oxide switches directly, so there is no logic fault.

## Work in progress

The trim's binary branches leave the small cells' gain at the band edge dependent on the bit pattern, which spreads the equaliser's boost over the corners. A series string of segments shorted by the trim switches removes that dependence on one cell (at k = 0.21, |G(fb)/G(fb/10)| spans 1.0003 to 1.0021 over the 16 codes against 1.061 to 1.279 now) and was drawn into the equaliser with DRC, LVS and the coupling check passing (commits d644675 and 3e37795); the branch's last solve needs a capacitor array that the layout script does not route yet. It is on branch even-trim and is not merged: the design solve's fit relies on the phase advance that the long branches gave the small cells, and without it the solve reaches about 0.5 dB of flatness against 0.31 dB on main ([doc/trim-string.rst](doc/trim-string.rst)).

## Use

| command | what it runs |
|---|---|
| `make job` | the job bench (whole channel from a DAC staircase) at the typical corner |
| `make test` | the pytest tests of the measurement, fit and design code |
| `make design` | the transconductor, cmfb and cell_scaling benches at tt and the equaliser's extraction, then the design solve into spice/design.param |
| `make layout` | the equaliser's GDS in build/gds (`make layout-picture` also redraws doc/layout_equaliser.png) |
| `make coupling` | the equaliser's extraction, then each differential pair's per-side coupling against the bound of 10% or 1 fF |
| `make plots RUN=build/signoff/dontdroop/spec` | the datasheet's curves in doc/plots from a run's spec folder and raw files (needs matplotlib in .venv) |
| `make results RESULTS_RUN="..."` | doc/results/dontdroop.rst from the last run's spec folder (RESULTS_CONFIG and RESULTS_SPEC pick another) |
| `make psrr-corners RESULTS_RUN="..."` | the psrr bench's 16 mismatch samples at tt, slow and fast, into doc/results/psrr-corners.rst (not part of CI) |
| `make crossings` | each block's bench at the corner crossings, recorded in doc/crossings.rst (not part of CI) |
| `.ci/run` | the Python environment and the layout, then `signoff run` on every configuration side by side, with the tests and `make coupling` beside them; each configuration's output is printed when it ends, in build/ci/NAME.log while it runs |

The project needs the sign-off command `signoff`, ngspice, the IHP SG13G2 PDK under PDK_ROOT, and a Python with KLayout's klayout module (PYTHON_EXE, by default /opt/eda/bin/python3). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
