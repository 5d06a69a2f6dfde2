Channel could not be trimmed at slow process and 85 C
=====================================================

At the slow_hot crossing (ss, 3.0 V, 85 C, wcs passives) the response bench ran out of trim: at code 15 the gain at 1.5 fb was 4 dB below its target, and the flatness was 2.23 dB at 13.5 MS/s and 2.80 dB at 27 MS/s (``make crossings``, schematic). The transconductor bench trimmed to code 11 at the same crossing, so the cells' G was not the cause.

Cause: vcm was a diode over 45 kohm fed by the constant-gm core, and the core's current rises with the code and with temperature. At slow_hot and code 15 an operating point gave vcm = 2.32 V on a 3.0 V supply, while the pmos cascodes' sources sat at 2.21 V. The output common-mode loops could not follow (the outputs stopped at 2.07 V), the cascodes were left with 0.14 V and ran in triode, and the cells' output resistance and gain collapsed. At code 7 the same cascodes kept only 0.34 V, less than the 0.25 V peak swing needs with any margin.

Fix: vcm is 0.58 of the supply from an rppd divider (300 kohm, decoupled by 0.94 pF), which leaves 1.26 V under vdd for the pmos side and 1.74 V over vss for the input pairs' sinks at 3.0 V, whatever the code and temperature. The transconductor and cell_scaling benches hold their inputs and outputs at that vcm instead of a fixed 1.75 V. After the fix ``make crossings`` trimmed slow_hot to codes 15 and 14 with flatness 0.21 and 0.31 dB and stopband 32.8 and 36.6 dB, and the thd row at the slow corner went from -37.96 dB (code 15, 27 MS/s) to -49.8 dB.
