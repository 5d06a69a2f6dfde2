# dontdroop

dontdroop is a video reconstruction filter for the analog output of an image-sensor DAC on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -20 to 85 C). A fully balanced gm-C third-order elliptic ladder removes the DAC images, and a second-order sinc(x) equaliser restores the zero-order-hold droop (2.52 dB at the band edge), so that the DAC and the channel together stay within ±0.6 dB to the band edge. The range pin selects 13.5 MS/s with a 5.5 MHz band or 27 MS/s with an 11 MHz band, and a 4-bit trim pin scales every transconductance in steps of 3.3% of nominal, which lies between codes 6 and 7.

```
 inp/inn ─ 1 kΩ ─► ladder (nodes n1, nl, n3) ─► equaliser (v1, v2, summing output) ─► outp/outn ─ 2 pF ∥ 50 kΩ per side
                       ▲                               ▲
 trim[3:0], range ─► bias: constant-gm core on rppd, start-up ─► tail, ncas, pcas, bias and vcm lines
```

Every transconductance is one degenerated cell (spice/transconductor.spice) scaled by its parameter k. The capacitors, the equaliser ratios and a phase-lead rppd in series with each integrating capacitor are solved by dontdroop/design.py from the measured cell, so that the transistor-level response equals the ideal cascade in both ranges with the cells' parasitic pole, the output pole and the load absorbed. The cell is measured at eleven values of k, because a small cell's long degeneration makes it lead where a large one lags, and the drawn equaliser's wiring comes from its extraction.

The equaliser is drawn by layout/equaliser.py (klayout.db with the kit's PCells, sizes read from the schematic): its capacitors are one common-centroid array of 22 units in a ring of dummies, each input pair a common-centroid quad, and the degeneration branches interleaved. Every channel bench simulates its extraction (capacitance only), and signoff/equaliser.toml holds it alone to DRC, LVS and its boost at the band edge.

![equaliser layout](doc/layout_equaliser.png) The equaliser follows section 2.3.2 of "Investigation of Monolithic Transconductor-Capacitor Video-Filters" (F. Dudek, PhD thesis, Staffordshire University, 1999).

## Results

Every figure below comes from one `.ci/run` of commit a669d5d in a clean clone (`signoff run signoff/dontdroop.toml` and `signoff run signoff/equaliser.toml`), with each bench finding its own trim code. The ladder and bias are schematic with estimated wire loads; the equaliser is its extracted layout (capacitance only) in every channel bench. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -20 C) and fast (ff, bcs passives, 3.6 V, 85 C). The dontdroop run ends SIGNOFF OPEN: every row is met except model_agreement, whose model is not built yet and stands in signoff/pending with the other open parts. The equaliser's own run ends SIGNOFF PASS.

| row | limit | tt 13.5 / 27 | slow 13.5 / 27 | fast 13.5 / 27 |
|---|---|---|---|---|
| trim code (response) | | 6 / 6 | 12 / 12 | 1 / 1 |
| flatness with the DAC sinc | ±0.6 dB | 0.252 / 0.263 dB | 0.266 / 0.432 dB | 0.317 / 0.208 dB |
| stopband, 2.5 fb to 100 MHz | 30 dB min | 34.9 / 34.3 dB | 35.4 / 34.4 dB | 34.0 / 33.8 dB |
| job: band-edge tone against low tone | ±0.6 dB | 0.181 / 0.033 dB | 0.117 / 0.107 dB | 0.363 / 0.168 dB |
| THD, 1 Vpp out, 1 MHz | -40 dB max | -47.6 / -52.4 dB | -45.6 / -50.1 dB | -49.9 / -54.7 dB |
| PSRR, worst of 16 mismatch samples | 40 dB min | 51.3 / 41.2 dB | | |
| noise, DC to fb, slow corner at 85 C | 250 µV max | | 241.6 / 237.9 µV (code 13) | |
| power, 27 MS/s | 16 mW max | 14.74 mW | | |
| CMFB phase margin, worst of six loops | 45 deg min | 57.1 / 49.6 deg | 59.8 / 50.5 deg | 54.1 / 49.1 deg |
| bias start-up, ramp and static | 20 µs max | 0.12 µs | 0.14 µs | 0.14 µs |

Rows of the project's own, in the same run: THD at fast process and -20 C is -44.6 / -49.2 dB (trim code 0 in both ranges), the bias core started from a forced zero-current state at static supply settles in 0.14 µs at worst to 1.00 of its expected current, and a range change settles in 0.76, 0.83 and 0.71 µs at tt, slow and fast (20 µs max). On its own the drawn equaliser passes DRC and LVS (373,750 µm²), and its gain at fb against fb/10 in the trimmed channel reads 2.55 / 2.38 dB at tt, 2.43 / 2.24 dB at slow and 2.71 / 2.39 dB at fast, against 2.22 to 2.82 dB.

The margins are thinnest for PSRR at 27 MS/s (1.2 dB, set by the drawn equaliser's uneven coupling of its differential nets to the supply and bias lines), noise (3%) and the equaliser's boost at slow (0.02 dB). The fast corner at -20 C trims to code 0, the end of the span (doc/crossings.rst), which signoff/pending lists.

The design solve (`make design`, model) gives 0.27 and 0.27 dB of flatness for the solved network of measured cells and the extracted wiring in the two ranges, and the fit meets the 2.516 dB boost at fb within 0.01 dB with Qp 1.10, Qz 0.668 and f0 1.61 fb (`make test`). The cell measures 198 µS at k = 1 in the 27 MS/s range with a 660 MHz parasitic pole and 1.47 µA of supply per µS at tt (`make cell`, schematic); one unit of k in the channel is 155 µS. The corner crossings and the cell's own budgets there are in doc/crossings.rst, and each design failure met so far has a note in doc/failures.

There is no logic in dontdroop: trim and range are static pins that drive thick-oxide switches directly.

## Use

| command | what it runs |
|---|---|
| `make job` | the job bench (whole channel from a DAC staircase) at the typical corner |
| `make test` | the pytest tests of the measurement, fit and design code |
| `make design` | the transconductor, cmfb and cell_scaling benches at tt and the equaliser's extraction, then the design solve into spice/design.param |
| `make layout` | the equaliser's GDS in build/gds (`make layout-picture` also redraws doc/layout_equaliser.png) |
| `make crossings` | each block's bench at the corner crossings, recorded in doc/crossings.rst (not part of CI) |
| `.ci/run` | the Python environment, the tests and `signoff run` on every configuration |

The project needs the sign-off command `signoff`, ngspice, the IHP SG13G2 PDK under PDK_ROOT, and a Python with KLayout's klayout module (PYTHON_EXE, by default /opt/eda/bin/python3). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
