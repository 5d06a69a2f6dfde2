Model built from schematic cells missed the drawn equaliser
===========================================================

The first model composed the whole channel from the transconductor bench's cell, with the drawn equaliser's wiring summed per net as grounded capacitance. Its equalised gain at fb against 100 kHz differed from the transistors' by -0.13, -0.11 and -0.23 dB at tt, slow and fast in the 13.5 MS/s range, and by -0.05, +0.01 and -0.05 dB at 27 MS/s (``signoff sim signoff/dontdroop.toml model``, extracted equaliser), so the fast corner missed the row's 0.2 dB.

Cause: the error grew with the square of frequency from a few hundred kHz, which a wire load alone does not do. The same model against the channel with the schematic equaliser agreed within 0.002 dB at 2 MHz and 0.04 dB at fb (tt, 13.5 MS/s, code 7). A four-port measurement of both equalisers (each port held at vcm, one driven at a time) showed the drawn cells' transconductances within 0.2% of the schematic's, but with a different excess phase (the imaginary part of the input-to-v2 path at 2 MHz is 0.07 uS drawn against 0.30 uS on the schematic, on 98.6 uS) and 12 to 25% more capacitance on the ports. The layout's own diffusion areas and split resistors change the cells' phase, which the equaliser's Q and hence its low-frequency boost follow, and the per-net wiring sum could not carry that.

Fix: the model bench measures the drawn equaliser at the channel's trim code as a linear four-port (benches/model_equaliser.sp) and stamps it on the input, v1, v2 and output nodes, while the ladder stays built from cells. The equaliser's cells still carry their noise, third-order distortion and supply coupling into the model. The wiring of the ladder is read as a capacitance matrix that keeps coupling between nodes. After the fix the error is -0.015 to -0.060 dB at every corner in both ranges (the same command).
