# dontdroop

dontdroop is a video reconstruction filter for the analog output of a video DAC on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -20 to 85 C). A fully balanced gm-C third-order elliptic ladder removes the DAC images, and a second-order sinc(x) equaliser restores the zero-order-hold droop (2.52 dB at the band edge), so that the DAC and the channel together stay within ±0.6 dB to the band edge. The range pin selects 13.5 MS/s with a 5.5 MHz band or 27 MS/s with an 11 MHz band, and a 4-bit trim pin scales every transconductance in steps of 3.3% of nominal, which lies between codes 7 and 8.

```
 inp/inn ─ 1 kΩ ─► ladder (nodes n1, nl, n3) ─► equaliser (v1, v2, summing output) ─► outp/outn ─ 2 pF ∥ 50 kΩ per side
                       ▲                               ▲
 trim[3:0], range ─► bias: constant-gm core on rppd, start-up ─► tail, ncas, pcas, bias and vcm lines
```

Every transconductance is one degenerated cell (spice/transconductor.spice) scaled by its parameter k. The capacitors, the equaliser ratios and a phase-lead rppd in series with each integrating capacitor are solved by dontdroop/design.py from the measured cell, so that the transistor-level response equals the ideal cascade in both ranges with the cells' parasitic pole, the output pole and the load absorbed. The cell is measured at eleven values of k, because a small cell's long degeneration makes it lead where a large one lags, and the drawn equaliser's wiring comes from its extraction. The solve scales every node to the output's peak and chooses each node's impedance level from its share of the output noise (doc/noise-node-levels.rst); one unit of k is 163 µS in the 27 MS/s range.

The cell's pmos cascodes take their gate (pcas) from a replica of the cascode whose source sits on a supply tap at 0.785 of vdd, above vcm by the output peak and the cascode's saturation voltage, so that every current source and cascode of the cell stays at least 50 mV above saturation with its outputs at vcm ± 0.25 V at the code each corner trims to (doc/failures/cascode-headroom.rst).

The equaliser is drawn by layout/equaliser.py (klayout.db with the kit's PCells, sizes read from the schematic): its capacitors are one common-centroid array of 22 units in a ring of dummies, each input pair a common-centroid quad, and the degeneration branches interleaved. Every channel bench simulates its extraction (capacitance only), and signoff/equaliser.toml holds it alone to DRC, LVS and its boost at the band edge.

![equaliser layout](doc/layout_equaliser.png) The equaliser follows section 2.3.2 of "Investigation of Monolithic Transconductor-Capacitor Video-Filters" (F. Dudek, PhD thesis, Staffordshire University, 1999).

## Results

The figures below come from a `.ci/run` of commit 8a11c2a in a clean clone with an empty HOME (`signoff run signoff/dontdroop.toml`), read from its run folders while it was still running; later commits change only docs. The ladder and bias are schematic with estimated wire loads, and the equaliser is its extracted layout (capacitance only) in every channel bench. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -20 C) and fast (ff, bcs passives, 3.6 V, 85 C). Where that run had not reached a bench when this page was written, the table says so, and the figure given, if any, names the run that made it.

| row | limit | tt 13.5 / 27 | slow 13.5 / 27 | fast 13.5 / 27 | source |
|---|---|---|---|---|---|
| trim code (response) | | 7 / 7 | 14 / 14 | 2 / 2 | schematic, equaliser extracted |
| flatness with the DAC sinc | ±0.6 dB | 0.333 / 0.359 dB | 0.353 / 0.363 dB | 0.247 / 0.272 dB | schematic, equaliser extracted |
| stopband, 2.5 fb to 100 MHz | 30 dB min | 36.3 / 35.0 dB | 33.5 / 32.1 dB | 34.3 / 32.9 dB | schematic, equaliser extracted |
| PSRR, DC to fb, worst of 16 mismatch samples | 40 dB min | 43.93 / 42.73 dB | | | schematic, equaliser extracted |
| THD, 1 Vpp out (levelled), 1 MHz | -40 dB max | -47.3 / -52.4 dB | -46.1 / -51.0 dB (code 14) | -49.9 / -54.9 dB | schematic, equaliser extracted |
| power, 27 MS/s | 16 mW max | 15.23 mW | | | schematic, equaliser extracted |
| noise, 1 kHz to fb, slow corner at 85 C | 250 µV max | | 245.34 / 241.79 µV (code 14) | | schematic, equaliser extracted (the same in the clean-clone run and in `signoff sim signoff/dontdroop.toml noise --corner slow --at temp=85` on commit 8a11c2a) |

The noise row is met, 4.7 µV under its limit and above the 240 µV that the design aimed at. The project's CI ran `.ci/run` whole on commit 822c9d2, whose circuits are those of 8a11c2a: the dontdroop configuration ended SIGNOFF PASS (every row met, both planted faults caught), and the equaliser's configuration passed DRC, LVS, extraction and its planted fault but missed its own boost row at slow and at fast, 27 MS/s (2.0889 dB at worst against 2.22 dB). The figures of the other rows in that CI run are not given here, as only its verdicts were read. Three recorded attempts did not meet the boost row without taking the job row over at tt, so it stands in signoff/pending with its best figure, and doc/failures/equaliser-boost-corners.rst gives the cause, the attempts and their runs. The equaliser's run therefore ends SIGNOFF OPEN, which is not a sign-off. The same commit's DRC and LVS of the drawn equaliser passed (`signoff run signoff/equaliser.toml --only drc,lvs`, 425,170 µm²). Earlier runs of the same cell gave, on the solve before the last: THD -53.8 / -58.2 dB at the slow corner and 85 C (code 14, thd bench before the level check), CMFB phase margins of 53.7 deg and more at the slow corner, start-up from zero current in 0.14 µs and a range change settling in 1.07 µs at the slow corner, and trim steps of 2.57 to 4.21% at the fast corner.

The cell's own bench (`make crossings`, schematic) holds every current source and cascode at least 60.1 mV above saturation with its outputs at vcm ± 0.25 V at every crossing, at the code that the channel trims to there and the next (doc/crossings.rst). The datasheet, doc/datasheet.rst, and its plots still give the figures of the earlier design (commit 320ff81) and have not been brought to this one.

Three faults are planted by the sign-off, each a patch in tests/faults/ applied to a copy whose first lines say that it is a deliberate test bug. The bit-3 degeneration branch of the cell left switched on at every code turns the step from code 7 to code 8 into a fall of G, which trim_step_min catches, and as the model bench measures the same cell, the model's G follows it. The CMFB sense pair wired to one side only moves the output common mode under the differential swing, which cmfb_sense_error catches on the transistors. One unit of the equaliser's capacitor array put on vss like a dummy is caught by LVS in signoff/equaliser.toml, by the capacitors' areas. There is no logic in dontdroop: trim and range are static pins that drive thick-oxide switches directly, so there is no logic fault.

## Use

| command | what it runs |
|---|---|
| `make job` | the job bench (whole channel from a DAC staircase) at the typical corner |
| `make test` | the pytest tests of the measurement, fit and design code |
| `make design` | the transconductor, cmfb and cell_scaling benches at tt and the equaliser's extraction, then the design solve into spice/design.param |
| `make layout` | the equaliser's GDS in build/gds (`make layout-picture` also redraws doc/layout_equaliser.png) |
| `make plots RUN=build/signoff/dontdroop/spec` | the datasheet's curves in doc/plots from a run's spec folder and raw files (needs matplotlib in .venv) |
| `make crossings` | each block's bench at the corner crossings, recorded in doc/crossings.rst (not part of CI) |
| `.ci/run` | the Python environment, the tests and `signoff run` on every configuration |

The project needs the sign-off command `signoff`, ngspice, the IHP SG13G2 PDK under PDK_ROOT, and a Python with KLayout's klayout module (PYTHON_EXE, by default /opt/eda/bin/python3). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
