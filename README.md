# dontdroop

dontdroop is a video reconstruction filter for the analog output of an image-sensor DAC on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -20 to 85 C). A fully balanced gm-C third-order elliptic ladder removes the DAC images, and a second-order sinc(x) equaliser restores the zero-order-hold droop (2.52 dB at the band edge), so that the DAC and the channel together stay within ±0.6 dB to the band edge. The range pin selects 13.5 MS/s with a 5.5 MHz band or 27 MS/s with an 11 MHz band, and a 4-bit trim pin scales every transconductance in steps of 3.3%.

```
 inp/inn ─ 1 kΩ ─► ladder (nodes n1, nl, n3) ─► equaliser (v1, v2, summing output) ─► outp/outn ─ 2 pF ∥ 50 kΩ per side
                       ▲                               ▲
 trim[3:0], range ─► bias: constant-gm core on rppd, start-up ─► tail, ncas, pcas, bias and vcm lines
```

Every transconductance is one degenerated cell (spice/transconductor.spice) scaled by its parameter k. The capacitors, the equaliser ratios and a phase-lead rppd in series with each integrating capacitor are solved by dontdroop/design.py from the measured cell, so that the transistor-level response equals the ideal cascade in both ranges with the cells' parasitic pole, the output pole and the load absorbed. The equaliser follows section 2.3.2 of "Investigation of Monolithic Transconductor-Capacitor Video-Filters" (F. Dudek, PhD thesis, Staffordshire University, 1999).

## Results

The channel is a first cut. No row of the specification is met yet, and every open row stands in signoff/pending with its reason.

| figure | limit | value | run | source |
|---|---|---|---|---|
| flatness with the DAC sinc, 27 MS/s | ±0.6 dB | 3.60 dB | `signoff sim signoff/dontdroop.toml response --corner tt`, before the design solve from the measured cell | schematic |
| stopband, 27 MS/s | 30 dB min | 20.2 dB | same run | schematic |
| equaliser fit at fb | 2.516 dB | 2.516 dB, error 0.050 dB, Qp 1.10, Qz 0.668, f0 1.61 fb | `make test` | model |

## Use

| command | what it runs |
|---|---|
| `make job` | the job bench (whole channel from a DAC staircase) at the typical corner |
| `make test` | the pytest tests of the measurement, fit and design code |
| `make design` | the transconductor bench at tt, then the design solve into spice/design.param |
| `.ci/run` | the Python environment, the tests and `signoff run` on every configuration |

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 PDK under PDK_ROOT. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
