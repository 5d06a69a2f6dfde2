PSRR fell to 40 dB with the equaliser extracted
================================================

With every channel bench on the extracted equaliser, the psrr row read 39.99 dB at tt, 27 MS/s, mismatch sample 9, against the 40 dB limit, and five more samples lay between 40.6 and 41.7 dB (``.ci/run``, signoff run of commit f12f33f). On the schematic the worst of the same 32 samples had been 52.6 dB. The ripple gain rose with frequency and peaked at fb.

Cause: the drawn equaliser couples its differential nets unevenly to the supply and the bias lines. In the extraction outp sees 15.6 fF to vdd and outn 4.8 fF, outp 11.0 fF to ncas and outn 2.7 fF, and v2p 9.4 fF to ncas and v2n 1.4 fF. The bias lines carried most of the supply ripple at fb, because nothing but the gates held them. A larger vcm capacitor (3.7 pF instead of 0.94 pF) moved sample 9 by -0.1 dB, so vcm was not the path.

Fix: the bias block decouples ncas, tail and bias to vss and pcas to vdd with 1.9 pF each. On a copy of the failing run this gave 42.9 dB for sample 9, and ``signoff sim signoff/dontdroop.toml psrr --corner tt --at fs_mhz=27`` then read 41.17 dB at worst over the 16 samples. The margin is thin. The routing of each differential pair of nets is not yet symmetric about its neighbours, which is the cause that remains.
