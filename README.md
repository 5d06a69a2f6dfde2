# dontdroop

dontdroop is a video reconstruction filter for the analog output of a video DAC on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -20 to 85 C). A fully balanced gm-C third-order elliptic ladder removes the DAC images, and a second-order sinc(x) equaliser restores the zero-order-hold droop (2.52 dB at the band edge), so that the DAC and the channel together stay within ±0.6 dB to the band edge. The range pin selects 13.5 MS/s with a 5.5 MHz band or 27 MS/s with an 11 MHz band, and a 4-bit trim pin scales every transconductance in steps of 3.3% of nominal, which lies between codes 6 and 7.

```
 inp/inn ─ 1 kΩ ─► ladder (nodes n1, nl, n3) ─► equaliser (v1, v2, summing output) ─► outp/outn ─ 2 pF ∥ 50 kΩ per side
                       ▲                               ▲
 trim[3:0], range ─► bias: constant-gm core on rppd, start-up ─► tail, ncas, pcas, bias and vcm lines
```

Every transconductance is one degenerated cell (spice/transconductor.spice) scaled by its parameter k. The capacitors, the equaliser ratios and a phase-lead rppd in series with each integrating capacitor are solved by dontdroop/design.py from the measured cell, so that the transistor-level response equals the ideal cascade in both ranges with the cells' parasitic pole, the output pole and the load absorbed. The cell is measured at eleven values of k, because a small cell's long degeneration makes it lead where a large one lags, and the drawn equaliser's wiring comes from its extraction.

The equaliser is drawn by layout/equaliser.py (klayout.db with the kit's PCells, sizes read from the schematic): its capacitors are one common-centroid array of 22 units in a ring of dummies, each input pair a common-centroid quad, and the degeneration branches interleaved. Every channel bench simulates its extraction (capacitance only), and signoff/equaliser.toml holds it alone to DRC, LVS and its boost at the band edge.

![equaliser layout](doc/layout_equaliser.png) The equaliser follows section 2.3.2 of "Investigation of Monolithic Transconductor-Capacitor Video-Filters" (F. Dudek, PhD thesis, Staffordshire University, 1999).

## Results

Every figure below comes from one `.ci/run` of commit 320ff81 in a clean clone (`signoff run signoff/dontdroop.toml` and `signoff run signoff/equaliser.toml`), with each bench finding its own trim code. Clean-clone runs of commit a23e208, which changed only docs, the plot script and its tests, and of 0ccf537, which moved the cell's small-signal measurements into shared bench includes, printed the same figures to the digit. The ladder and bias are schematic with estimated wire loads; the equaliser is its extracted layout (capacitance only) in every channel bench. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -20 C) and fast (ff, bcs passives, 3.6 V, 85 C). The dontdroop run ends SIGNOFF OPEN: every row is met except noise, which misses its limit and stands in signoff/pending as out of reach with its best figure and three recorded attempts, and the stretch row sfdr_model, which is printed and gates nothing. The equaliser's own run ends SIGNOFF PASS. The datasheet, doc/datasheet.rst, gives the same figures with their sources and the application notes.

| row | limit | tt 13.5 / 27 | slow 13.5 / 27 | fast 13.5 / 27 | source |
|---|---|---|---|---|---|
| trim code (response) | | 6 / 6 | 12 / 12 | 1 / 1 | schematic, equaliser extracted |
| flatness with the DAC sinc | ±0.6 dB | 0.252 / 0.263 dB | 0.266 / 0.432 dB | 0.317 / 0.208 dB | schematic, equaliser extracted |
| stopband, 2.5 fb to 100 MHz | 30 dB min | 34.9 / 34.3 dB | 35.4 / 34.4 dB | 34.0 / 33.8 dB | schematic, equaliser extracted |
| job: band-edge tone against low tone | ±0.6 dB | 0.181 / 0.033 dB | 0.117 / 0.107 dB (code 13) | 0.363 / 0.168 dB | schematic, equaliser extracted |
| THD, 1 Vpp out, 1 MHz | -40 dB max | -47.6 / -52.4 dB | -45.6 / -50.1 dB | -49.9 / -54.7 dB | schematic, equaliser extracted |
| PSRR, DC to fb, worst of 16 mismatch samples | 40 dB min | 51.32 / 41.17 dB | | | schematic, equaliser extracted |
| noise, 1 kHz to fb, slow corner at 85 C | 250 µV max | | **261.43 / 258.21 µV (code 13), not met** | | schematic, equaliser extracted |
| power, 27 MS/s | 16 mW max | 14.74 mW | | | schematic, equaliser extracted |
| CMFB phase margin, worst of six loops | 45 deg min | 57.1 / 49.6 deg | 59.8 / 50.5 deg | 54.1 / 49.1 deg | schematic cells, the equaliser's extracted wiring on its loops |
| bias start-up after the ramp's end, and from zero current | 20 µs max | 0 and 0.12 µs | 0 and 0.14 µs | 0 and 0.14 µs | schematic (bias) |
| model_agreement: model less transistors at fb | ±0.2 dB | -0.025 / -0.041 dB | -0.015 / -0.032 dB | -0.047 / -0.060 dB | model against the schematic channel with the equaliser extracted |
| sfdr_model (stretch), model, 1 Vpp DAC staircase | 55 dB min | 47.9 / 53.3 dB | 46.3 / 51.7 dB | 49.8 / 55.3 dB | model |
| equaliser_boost, gain at fb against fb/10 (signoff/equaliser.toml) | 2.22 to 2.82 dB | 2.55 / 2.38 dB | 2.43 / 2.24 dB | 2.71 / 2.39 dB | extracted equaliser in the schematic channel |

The noise bench integrates the output noise density from 1 kHz up to fb itself. Before commit 5f50307 its sweep stopped at 0.91 fb and read 241.6 / 237.9 µV, which seemed to meet the row; the model, which integrates to fb, pointed at the gap. Three changes to the cell lowered the noise by 5 to 6% on the schematic equaliser, but each took the slow corner at 85 C to the last trim code and cost power or the cell's HD3, so none is kept (doc/failures/noise-band-edge.rst).

Rows of the project's own, in the same run: at fast process and -20 C, where the trim search ends at code 0 in both ranges, THD is -44.6 / -49.2 dB, flatness 0.234 / 0.550 dB and stopband 34.0 / 33.2 dB. The bias core started from a forced zero-current state at static supply settles in 0.14 µs at worst to 1.00 of its expected current, and a range change settles in 0.76, 0.83 and 0.71 µs at tt, slow and fast (20 µs max). One cell's G steps by 2.57 to 4.16% between adjacent trim codes at the three corners (2 to 4.5%), and the CMFB's sense of a 0.3 V differential swing per side moves the output common mode by 1.25 to 1.95 mV (10 mV max), each on one schematic block. All these are schematic, with the equaliser extracted where the channel is simulated. On its own the drawn equaliser passes DRC and LVS (373,750 µm²).

The margins are thinnest for PSRR at 27 MS/s (1.2 dB, set by the drawn equaliser's uneven coupling of its differential nets to the supply and bias lines), for the equaliser's boost at slow (0.02 dB) and for the flatness at fast process, -20 C and 27 MS/s (0.05 dB), where the trim search has reached the bottom of the span (doc/crossings.rst).

The model (dontdroop/model.py) is the nodal network that the design solve uses, built at each corner from the block benches that its command bench runs there: one cell's G, pole, output conductance, capacitances, HD3 and noise density, the CMFB's sense loading, each drawn capacitor and lead resistor, the drawn equaliser as a measured linear four-port, and the cell's supply coupling at the worst of 16 fixed-seed mismatch samples. In the same run it gives noise of 254.7 / 250.3 µV at tt, 220.5 / 215.3 µV at slow and 293.3 / 288.1 µV at fast, and PSRR of 43.8 / 44.7, 46.4 / 48.7 and 40.5 / 40.9 dB, counting the cells' own supply coupling alone. The design solve (`make design`, model) gives 0.27 and 0.27 dB of flatness for the solved network of measured cells and the extracted wiring in the two ranges, and the fit meets the 2.516 dB boost at fb within 0.01 dB with Qp 1.10, Qz 0.668 and f0 1.61 fb (`make test`). The cell measures 198 µS at k = 1 in the 27 MS/s range with a 660 MHz parasitic pole and 1.47 µA of supply per µS at tt (`make cell`, schematic); one unit of k in the channel is 155 µS. The corner crossings and the cell's own budgets there are in doc/crossings.rst, and each design failure met so far has a note in doc/failures.

Three faults are planted by the sign-off, each a patch in tests/faults/ applied to a copy whose first lines say that it is a deliberate test bug. The bit-3 degeneration branch of the cell left switched on at every code turns the step from code 7 to code 8 into a fall of G; trim_step_min catches it (-13.07% at fast), and as the model bench measures the same cell, the model's G follows it. The CMFB sense pair wired to one side only moves the output common mode by 315 to 320 mV under the differential swing, which cmfb_sense_error catches on the transistors. One unit of the equaliser's capacitor array tied to the neighbouring capacitor's net is caught by LVS in signoff/equaliser.toml, by the capacitors' areas. Each was caught in the run above. There is no logic in dontdroop: trim and range are static pins that drive thick-oxide switches directly, so there is no logic fault.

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
