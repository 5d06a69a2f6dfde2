Noise integrated short of the band edge
=======================================

The noise bench swept ``dec 20 1k fb``, and a decade sweep ends on its last point below the stop frequency: 5.01 MHz at 13.5 MS/s and 10.0 MHz at 27 MS/s, 0.91 fb. The output noise density rises steeply over the last tenth of the band, where the equaliser boosts, so the bench read 241.6 and 237.9 uV (slow, 85 C, code 13) and the row seemed met with 3% to spare. The channel model integrates to fb and read 261.6 and 259.0 uV at the same corner, which pointed at the gap.

Fix: the bench places its 20 points a decade so that the last falls on fb and the first at or below 1 kHz, and stops with an error if the sweep does not end on fb. It now reads 261.43 and 258.21 uV (``signoff sim signoff/dontdroop.toml noise --corner slow --at temp=85 --at fs_mhz=13.5,27``, extracted equaliser), against 250 uV, so the noise row is missed and listed in signoff/pending.
