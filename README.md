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

Every figure below comes from one `signoff run signoff/dontdroop.toml` of the committed tree, run by `.ci/run` in a clean clone, on the schematic (the equaliser is not drawn yet, so no figure is extracted), with each bench finding its own trim code. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -20 C) and fast (ff, bcs passives, 3.6 V, 85 C). The run ends SIGNOFF OPEN: thd misses -40 dB at the slow corner in the 27 MS/s range, the model is not built, and both stand in signoff/pending with the other open parts.

| row | limit | tt 13.5 / 27 | slow 13.5 / 27 | fast 13.5 / 27 |
|---|---|---|---|---|
| trim code (response) | | 8 / 8 | 14 / 15 | 2 / 3 |
| flatness with the DAC sinc | ±0.6 dB | 0.392 / 0.522 dB | 0.398 / 0.294 dB | 0.343 / 0.198 dB |
| stopband, 2.5 fb to 100 MHz | 30 dB min | 31.7 / 31.8 dB | 32.8 / 33.5 dB | 33.9 / 31.0 dB |
| job: band-edge tone against low tone | ±0.6 dB | -0.234 / -0.150 dB | -0.173 / 0.142 dB | -0.063 / 0.057 dB |
| THD, 1 Vpp out, 1 MHz | -40 dB max | -48.8 / -53.5 dB | -40.7 / **-38.0 dB** | -50.9 / -56.2 dB |
| PSRR, worst of 16 mismatch samples | 40 dB min | 54.0 / 51.1 dB | | |
| noise, DC to fb, slow corner at 85 C | 250 µV max | | 134.1 / 132.1 µV (code 15) | |
| power, 27 MS/s | 16 mW max | 15.26 mW | | |
| CMFB phase margin, worst of six loops | 45 deg min | worst 54.5 deg, at fast, 27 MS/s | | |
| bias start-up, ramp and static | 20 µs max | 0.17 µs worst | | |

Rows of the project's own, in the same run: THD at fast process and -20 C is -45.1 / -50.1 dB (trim codes 1 and 2), and the bias core started from a forced zero-current state at static supply settles in 0.17 µs at worst, to 1.00 of its expected current at every corner.

The design solve (`make design`, model) gives 0.29 and 0.34 dB of flatness for the solved network of measured cells in the two ranges, and the fit meets the 2.516 dB boost at fb within 0.01 dB with Qp 1.10, Qz 0.668 and f0 1.61 fb (`make test`). The cell measures 201 µS at k = 1 in the 27 MS/s range with a 480 MHz parasitic pole and 1.38 µA of supply per µS at tt (`make cell`, schematic); one unit of k in the channel is 160 µS.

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
