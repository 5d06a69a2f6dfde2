pmos cascodes below saturation at slow process and 85 C
=======================================================

At ss, wcs passives, 3.0 V and 85 C the channel trims to code 13, and the cell's pmos cascodes (xka, xkb) were below their saturation voltage. With the cell's outputs held at vcm and vcm ± 0.25 V (the output peak at 1 Vpp) and the inputs at vcm, a deck on the transconductor bench's fixture read these margins above the PSP model's saturation voltage (vsat, vds less vdss):

.. list-table::
   :header-rows: 1

   * - device
     - outputs at vcm
     - outputs at vcm ± 0.25 V, worse side
   * - pmos cascode (xka)
     - -32 mV
     - -264 mV
   * - top source (xpa)
     - 105 mV
     - 16 mV
   * - folded sink (xba)
     - 8 mV
     - 5 mV
   * - tail sink (xta)
     - 88 mV
     - 88 mV

The thd bench levelled to 1.00 Vpp read -39.11 dB at the slow corner, 85 C and 13.5 MS/s (code 13) against the -40 dB limit. The folded sinks were also in triode at tt (-39 mV) and at ff, 3.0 V (-77 to -84 mV).

Cause: pcas was made as vdd less a resistor drop and a pmos diode. Both drops grow with the code and with temperature, so pcas ran from 0.55 V (ss, 85 C, code 13) to 1.37 V (ff, -20 C), and the cascode sources followed it, while the outputs sit at 0.58 of the supply. The 16u/1u cascode and the 8u/2u top source also had saturation voltages of 0.37 to 0.44 V and 0.47 V there, so the stack needed about 1.2 V above the output peak where 1.01 V was left. ncas, a diode over 25 kohm, sat too low for the folded sinks at the fast corners.

Fix:

- pcas comes from a replica of the pmos cascode at its current density (a quarter unit, 10.8u/0.8u), whose source sits on a tap at 0.785 of the supply, on a divider of the same rppd as vcm. Every cascode source then sits near the tap, which lies above vcm by the output peak and the cascode's saturation voltage, whatever the code, process and temperature.
- The cascode is 96u/0.8u (saturation voltage about 0.2 V at ss, 85 C), and the top source 16u/1u under 17 kohm per unit, with the gate area, and so the cmc load, of the old 8u/2u. The top source's enable switch is twice as wide.
- ncas is a diode over 40 kohm.
- The cmfb's replica of the top source follows the new unit (16u/1u under 17 kohm, 8u/0.5u switch).

The transconductor bench now finds the code that the channel trims to at the corner (G at nominal times the corner factor of a 20 um cap_cmim) and prints the margin of every current source and cascode at that code and the next, with the outputs at vcm ± 0.25 V. The row cell_headroom holds the smallest at 50 mV or more. At the slow_hot crossing (``make crossings``, schematic) the top sources keep 60.1 mV, the pcas cascodes 65.4 mV, the tail sinks 73.1 mV and the folded sinks 343 mV, and the smallest margin at any other crossing is 81.8 mV (folded sinks at fast_cold_low_supply). The channel's noise, which the extra headroom raised, is brought back by the design solve (doc/noise-node-levels.rst).

The cost is noise. A current source's noise rises as its saturation voltage falls at a fixed resistor drop, and the top sources now run with less voltage. The cell's noise factor went from 3.97 to 4.26 at slow_hot (range 0, ``make crossings``) and from 4.17 to 4.50 at tt (``make design``), and the cascode's larger drain moved the output capacitance from 17.6 fF to 66 fF per unit of k, which the design solve takes up. Shorter cascodes (0.5 um) raised the cell's parasitic pole to 770 MHz and made the small cells lead by up to 100 ps, which cost the solved network 0.1 dB of flatness, so the cascode is 0.8 um long (pole 375 MHz).
