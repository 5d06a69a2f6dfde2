Trim string for an even high-frequency response
===============================================

The binary trim branches on main make the small cells' gain at the band edge depend on the bit pattern (doc/failures/equaliser-boost-corners.rst, finding E1 in doc/design_review.rst). A replacement network is built and measured on branch ``even-trim`` (commit eab27da), and the equaliser is drawn with it on branch ``layout-string`` (commit d644675). Neither is merged, because the design solve on it does not yet meet the flatness with margin.

Circuit
-------

Each half of the cell carries a string between its sources: a fixed rppd at each end and, towards the centre, four segments a side, each shorted by an nmos switch on its trim bit. The code steps the string's resistance in equal parts, so G runs from 0.772 to 1.276 of 1/rdeg with the nominal between codes 8 and 9. Every segment is a few micrometres of rppd, and the string carries the same capacitance at every code. The segments lie at the string's centre, where the differential signal is least, so the switches see little swing. Each switch is sized at a tenth of its segment's resistance (bit 0 is 90 µm by 0.5 µm at k = 1), so a shorted segment leaves a tenth of its step and every step shrinks alike when the switches' resistance moves with process and temperature. The bias core carries one side of the k = 1 string, its segments at the vss end and its switches at 0.75 of the cell's width, because their sources sit near 0 V there.

Because the steps are equal in resistance, the steps of G grow from 2.6% at code 0 to 4.2% at code 15, the mirror image of the present network's 4.2% to 2.6%.

Measured
--------

One cell with its own bias block as in benches/cell_fixture.inc, tt, range 1, |G(11 MHz)/G(1.1 MHz)| and its phase over all 16 codes (a scratch deck on the cells.spice of ``signoff sim signoff/dontdroop.toml cell_scaling --corner tt``, schematic, not committed):

.. list-table::
   :header-rows: 1

   * - k
     - binary branches (main)
     - string (eab27da)
   * - 0.2078
     - 1.061 to 1.279, 13.2 to 22.0 degrees, 5.4% largest step between codes
     - 1.0003 to 1.0021, -0.8 to +0.1 degrees, 0.02%
   * - 0.32
     - 1.011 to 1.096, 4.5 to 10.8 degrees, 3.8%
     - 0.9999 to 1.0002, -1.8 to -1.6 degrees, 0.01%
   * - 1
     - 1.000 to 1.003, -1.7 to -1.0 degrees, 0.2%
     - 0.9997 to 0.9999, -3.1 to -2.2 degrees, 0.01%

The cell benches on eab27da at tt (``signoff sim signoff/dontdroop.toml BENCH --corner tt``, schematic) read, against main: trim_step_min / max 2.60 / 4.20% (2.62 / 4.21%), noise factor 4.53 / 4.44 in the two ranges (4.50 / 4.40), HD3 at 0.5 V peak -44.56 dB (-44.55 dB), the smallest headroom margin 192.6 mV (191.7 mV), and the core current 11.0 µA at code 0 and 22.95 µA at code 15. The cell's parasitic pole as the transconductor bench reads it falls from 376 to 244 MHz and the cell_scaling phase at 10 MHz of k = 0.2 goes from +17.4 to -0.2 degrees, because the phase advance that the long branches gave is gone. The design solve is meant to absorb both.

Layout
------

layout/equaliser.py on commit d644675 draws each string with its bit-0 segments beside the cell's axis, halves a and b interleaved, and each pair of string nodes on one track level as mirror images, with the centre nodes za and zb crossing the axis. ``signoff run signoff/equaliser.toml --only drc,lvs,pex`` found no DRC violation and an LVS match of 878 devices and 16 ports, and ``make coupling`` held all 173 pairs within the bound, the worst again outp/outn to vdd at 10.31 / 11.25 fF. The equaliser is 874.5 by 361.7 µm against 933.6 by 429.3 µm, and the script is 860 lines against 872. The signal nodes' wiring moved by at most 1.3 fF (v1p 61.8 to 60.5 fF, outp 229.4 to 226.1 fF). The boost bench was not run on it.

First channel solve
-------------------

``make design`` on branch even-trim (commit 029607e) solved the channel on the string cell and the new extraction. Without the long branches' phase advance every cell lags about 700 ps at 10 MHz (k = 1: 354 ps before; the load slice k_el 192 ps against an advance of 4,552 ps), and the solve reached a flatness of only 0.507 / 0.501 dB (13.5 / 27 MS/s) against 0.294 / 0.315 dB on main, with larger phase-correcting resistors in series with the capacitors (ce2_r 7.4 kohm against 82 ohm). On that solve and its redrawn equaliser (912.6 by 363.8 µm), at tt (``signoff sim signoff/dontdroop.toml response --corner tt`` and ``signoff sim signoff/equaliser.toml boost --corner tt``, extracted equaliser): flatness 0.519 / 0.543 dB and stopband 41.04 / 38.81 dB at code 8, flatness 0.631 dB at 13.5 MS/s and -20 C against 0.6 dB, and the boost 3.01 / 3.08 dB against its row's 2.22 to 2.82 dB. The equaliser now peaks too high, where on main it fell short at slow and fast.

The cells' lag, now the same at every k and every code, is what the solve must absorb next. A cap_cmim across each degeneration would give back a phase advance that is the same at every code in the sense that matters: its time constant is the degeneration's resistance times a cap_cmim, which the trim holds in a fixed ratio to each integrator's time constant at every corner. On one cell only (the scratch deck above with two cap_cmim of 13 µm² times k each, in opposite directions between sa1 and sa2 and between sb1 and sb2, not committed), the phase at 11 MHz, read at every third code, became -1.1 degrees at k = 1 (-3.1 to -2.2 without them, -1.7 to -1.0 on main), -0.4 to +0.1 degrees at k = 0.32 and +0.5 to +2.2 degrees at k = 0.2078, moving smoothly with the code, and the magnitude stayed within 1.0003 to 1.0059.

The caps are now in the branch's cell (commit c6a9a71, xla1/xla2 and xlb1/xlb2) and drawn (commit 3e37795): ``signoff run signoff/equaliser.toml --only drc,lvs,pex`` found no DRC violation and an LVS match of 910 devices and 16 ports, and ``make coupling`` held all 232 pairs that it now lists within the bound. With them the cells' excess delay at 10 MHz falls back to 288 ps at k = 1 (in 294, e1 89, el -272 ps), but the design solve on that extraction (commit 2b762e4) still reaches only 0.490 / 0.519 dB of flatness. The loss of flatness is therefore not the cells' delay alone. Solving with the measured cell of one network and the cell_scaling response of the other (``python -m dontdroop.design`` on the tt logs of each, with main's extraction as wiring) gives 0.294 / 0.317 dB with the string cell's figures and main's cell_scaling, and 0.468 / 0.496 dB with main's cell figures and the string's cell_scaling. The fit depends on the phase advance of the small cells, which on main is about 1.8 ns for e1, 0.9 ns for e4 and 4.6 ns for the load slice at 10 MHz, and which the string removes. Capacitors in proportion to k give every cell the same advance, so the next step is a capacitor across each cell's degeneration whose size the solve chooses. That solve takes eleven units of ce1 a side where the array has ten, and layout/equaliser.py does not yet route the array of 24 units (the riser of ce2p_top meets none of its tracks), so no channel bench has run with the caps.

Still to do before the string replaces the branches: a solve that meets the flatness with margin, the capacitor array at the units that the solve takes, the channel benches and the boost row at every corner, the crossings, and a run of the planted fault tests/faults/trim_branch_unswitched.patch, which on eab27da shorts the bit-3 segments of half a at every code.
