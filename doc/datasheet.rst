dontdroop video reconstruction filter
=====================================

dontdroop is a fully balanced gm-C reconstruction filter for the analog output of a video DAC on IHP SG13G2, built from sg13_hv devices. A third-order elliptic ladder removes the DAC images, and a second-order sinc(x) equaliser restores the zero-order-hold droop of 2.52 dB at the band edge, so that the DAC and the filter together stay within ±0.6 dB of their mid-value up to the band edge. The range pin selects 13.5 MS/s with a 5.5 MHz band or 27 MS/s with an 11 MHz band. Both ranges keep fs/fb = 2.4545, so one normalised design serves both and the range pin doubles every transconductance.

Every transconductance is one source-degenerated cell with folded-cascode loads and its own common-mode feedback, scaled by its parameter k. A constant-gm bias on rppd sets the cells' current, so the frequency scale follows the RC product of rppd and cap_cmim alone. The 4-bit trim switches the bias core's resistor and every cell's degeneration together, in steps of 3.3% of nominal G, and removes the process and temperature spread of that product. The nominal G lies between codes 7 and 8. The equaliser is H(s) = (s² + a·s + c)/(s² + b·s + c), fitted to 1/sinc with its pole Q bounded at 1.1 (f0 = 1.61 fb, Qp = 1.10, Qz = 0.668). Its capacitors, ratios and phase-lead resistors are solved from the measured cell, so that the transistor-level response equals the ideal cascade with the cells' parasitic pole, the output pole and the load absorbed. The equaliser follows section 2.3.2 of "Investigation of Monolithic Transconductor-Capacitor Video-Filters" (F. Dudek, PhD thesis, Staffordshire University, 1999).

Block diagram
-------------

::

                 +--------------------------+      +--------------------------------+
   inp  --1k-->  | elliptic ladder          |      | sinc(x) equaliser              |  --> outp  (2 pF to vss)
                 | nodes n1, nl, n3         | ---> | nodes v1, v2, summing output   |        100 kohm
   inn  --1k-->  | 3 integrating node pairs |      | 2 integrating node pairs       |  --> outn  (2 pF to vss)
                 +--------------------------+      +--------------------------------+
                              ^                                    ^
                              | tail, ncas, pcas, bias, vcm        |
                 +---------------------------------------------------------+
   trim3..0 ---> | bias: constant-gm core on switched rppd, start-up,      |
   range    ---> | vcm divider at 0.58 of vdd                              |
                 +---------------------------------------------------------+

Pins
----

The channel is the subcircuit ``channel`` in spice/channel.spice.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - pin
     - direction
     - domain
     - level
   * - inp, inn
     - input
     - analog
     - Differential input, 1 Vpp differential for 1 Vpp out (the gain is one at low frequency). The benches hold the input common mode at 1.75 V at every corner and drive each side through 1 kΩ.
   * - outp, outn
     - output
     - analog
     - Differential output, rated 1 Vpp differential. The output common mode is held by the CMFB at vcm, 0.58 of vdd, and reads 1.89 V at tt in the thd run. Rated load 2 pF from each side to vss and 100 kΩ between the two.
   * - trim3, trim2, trim1, trim0
     - input
     - vdd
     - Static CMOS levels at vdd and vss. Binary trim code, trim3 the most significant bit. A higher code raises every G by 3.3% of nominal per step.
   * - range
     - input
     - vdd
     - Static CMOS level. Low selects 13.5 MS/s (fb = 5.5 MHz), high selects 27 MS/s (fb = 11 MHz).
   * - vdd
     - supply
     - vdd
     - 3.0 to 3.6 V.
   * - vss
     - supply
     - vss
     - Ground, also the reference of the load capacitors and of the digital pins.

There is no logic in the channel. The trim and range pins drive thick-oxide switches directly and must be held static in operation, except for a range change (see Range change).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
   * - supply vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - devices
     - 
     - sg13_hv MOS, rppd, cap_cmim
     - 

Every row is held at three corners: tt (tt process, 3.3 V, 27 C), slow (ss process, wcs passives, 3.0 V, -20 C) and fast (ff process, bcs passives, 3.6 V, 85 C). The noise row is held at the slow corner at 85 C, and a THD row of the project's own at fast process and -20 C.

Results
-------

Every figure below comes from one ``.ci/run`` of commit 320ff81 in a clean clone (``signoff run signoff/dontdroop.toml`` and ``signoff run signoff/equaliser.toml``), kept with its raw files as the run's spec folder. Clean-clone runs of commit a23e208, which changed only docs, the plot script and its tests, and of 0ccf537, which moved the cell's small-signal measurements into shared bench includes, printed the same figures to the digit. The channel benches simulate the ladder and bias as schematic with estimated wire loads, and the extracted equaliser (capacitance only). The stability bench simulates each CMFB loop from the cells with the drawn equaliser's wiring taken from its extraction, the startup bench the bias schematic, the trim and cmfb rows one cell or one CMFB on its own (schematic), and the equaliser_boost row the extracted equaliser in the channel. The model rows come from the Python model, whose parameters the model bench measures at the same corner (see Model). Each bench finds its own trim code, given in parentheses where it differs from the response bench's. Figures are given as 13.5 MS/s / 27 MS/s.

The dontdroop run ends SIGNOFF OPEN: every row is met except noise, which is listed in signoff/pending as out of reach, and the stretch row sfdr_model, which gates nothing. The equaliser's own run ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 20 12 17 17 17 17

   * - row
     - limit
     - tt
     - slow
     - fast
     - source, note
   * - trim_code (response bench)
     - 
     - 6 / 6
     - 12 / 12
     - 1 / 1
     - 
   * - flatness, with the DAC sinc, DC to fb
     - ±0.6 dB
     - 0.252 / 0.263 dB
     - 0.266 / 0.432 dB
     - 0.317 / 0.208 dB
     - half peak-to-peak
   * - stopband, sinc excluded, 2.5 fb to 100 MHz
     - 30 dB min
     - 34.9 / 34.3 dB
     - 35.4 / 34.4 dB
     - 34.0 / 33.8 dB
     - 
   * - job and job_typical, band-edge tone against low tone
     - ±0.6 dB
     - 0.181 / 0.033 dB
     - 0.117 / 0.107 dB (code 13)
     - 0.363 / 0.168 dB
     - job_typical is the tt column
   * - thd, 1 Vpp out, 1 MHz
     - -40 dB max
     - -47.6 / -52.4 dB
     - -45.6 / -50.1 dB
     - -49.9 / -54.7 dB
     - 
   * - psrr, DC to fb, worst of 16 mismatch samples
     - 40 dB min
     - 51.32 / 41.17 dB
     - 
     - 
     - tt only
   * - noise, integrated differential output, 1 kHz to fb
     - 250 µV max
     - 
     - 261.43 / 258.21 µV (code 13)
     - 
     - slow corner at 85 C; **not met**, see below
   * - power
     - 16 mW max
     - 14.74 mW at 27 MS/s
     - 
     - 
     - tt only
   * - stability, worst of six CMFB loops
     - 45 deg min
     - 57.1 / 49.6 deg
     - 59.8 / 50.5 deg
     - 54.1 / 49.1 deg
     - worst loop v2 at 27 MS/s
   * - startup, after the end of a 10 µs supply ramp and from a forced zero-current state
     - 20 µs max
     - 0 and 0.12 µs
     - 0 and 0.14 µs
     - 0 and 0.14 µs
     - core current within 1%; both ranges alike
   * - model_agreement, model less transistors at fb
     - ±0.2 dB
     - -0.025 / -0.041 dB
     - -0.015 / -0.032 dB
     - -0.047 / -0.060 dB
     - model and extracted equaliser
   * - sfdr_model, 1 Vpp, 4096 DAC samples
     - 55 dB min, stretch
     - 47.9 / 53.3 dB
     - 46.3 / 51.7 dB
     - 49.8 / 55.3 dB
     - model; met only at fast, 27 MS/s
   * - equaliser_boost, gain at fb against fb/10
     - 2.22 to 2.82 dB
     - 2.55 / 2.38 dB
     - 2.43 / 2.24 dB
     - 2.71 / 2.39 dB
     - signoff/equaliser.toml

Rows of the project's own, in the same run:

.. list-table::
   :header-rows: 1
   :widths: 20 12 17 17 17 17

   * - row
     - limit
     - tt
     - slow
     - fast
     - note
   * - thd_cold_fast, flatness_cold_fast, stopband_cold_fast
     - as thd, flatness, stopband
     - 
     - 
     - THD -44.6 / -49.2 dB, flatness 0.234 / 0.550 dB, stopband 34.0 / 33.2 dB
     - fast process at -20 C, code 0
   * - startup_static, from a forced zero-current state
     - 20 µs max
     - 0.12 µs
     - 0.14 µs
     - 0.14 µs
     - 
   * - startup_static_current, settled against expected
     - 0.9 to 1.1
     - 1.000
     - 1.000
     - 1.000
     - 
   * - range_change, settling either way
     - 20 µs max
     - 0.76 µs
     - 0.83 µs
     - 0.71 µs
     - code 6 kept
   * - trim_step_min and trim_step_max, one cell, either range
     - 2 to 4.5%
     - 2.59 to 4.15%
     - 2.61 to 4.13%
     - 2.57 to 4.16%
     - G step between adjacent codes
   * - cmfb_sense_error, 0.3 V differential per side
     - 10 mV max
     - 1.49 mV
     - 1.25 mV
     - 1.95 mV
     - as an output common-mode error

The noise row is missed. The bench integrates the output noise density from 1 kHz up to fb itself and reads 261.43 / 258.21 µV at the slow corner and 85 C. Before commit 5f50307 its sweep stopped at 0.91 fb and read 241.6 and 237.9 µV, which seemed to meet the row. Three changes to the cell lowered the noise by 5 to 6% on the schematic equaliser, but each took the slow corner at 85 C to the last trim code and cost power or the cell's HD3 (doc/failures/noise-band-edge.rst), so the row stands in signoff/pending as out of reach with its best figure. The model reads the same noise within 0.3% (see Model).

The margins are thinnest for PSRR at 27 MS/s (1.2 dB), set by the extracted equaliser's uneven coupling of its differential nets to the supply and bias lines, for the equaliser's boost at the slow corner (0.02 dB) and for the flatness at fast process, -20 C and 27 MS/s (0.05 dB), where the trim search ends at code 0, the bottom of the span. Slow process at 85 C trims to code 13, two codes below the top (``make crossings``, doc/crossings.rst).

The plots below were made by ``make plots`` (``python -m dontdroop.plots``) from the run's spec folder. Each names its run folder and bench beneath the axes.

.. figure:: plots/response.png

   Equalised response with the DAC sinc, sinc(f/fs) with fs = 2.4545 fb, normalised to the gain at 100 kHz, after trim at tt, slow and fast in both ranges. Response bench, extracted equaliser. The stopband limit is held by the channel alone, with the sinc excluded, as the stopband row is.

.. figure:: plots/flatness.png

   In-band gain with the DAC sinc, each curve drawn about its own mid-value, with the ±0.6 dB window. Response bench, extracted equaliser.

.. figure:: plots/thd.png

   Spectrum of the differential output at 1 MHz and 1 Vpp, tt, over the last three periods of the record that the THD figure uses (bins of 1/3 MHz). Thd bench, extracted equaliser.

.. figure:: plots/noise.png

   Differential output noise density at the slow corner and 85 C (code 13), with each range's band edge dotted. Noise bench, extracted equaliser.

.. figure:: plots/model.png

   Equalised gain against 100 kHz, model less transistors, at tt, slow and fast in both ranges, with the ±0.2 dB bounds of the model_agreement row at fb. Model bench.

Model
-----

The model (dontdroop/model.py) is the nodal network that dontdroop/design.py solves, built at one corner from what the model bench measures there. The bench first runs the response bench on the channel (the equaliser extracted) and takes its trim code. At that code it then runs one cell (G, parasitic pole and excess phase against k, output conductance, input and output capacitance, HD3 at 0.125, 0.25 and 0.5 V peak, output noise density from 1 kHz), the CMFB (sense loading), each capacitor and lead resistor as drawn, the drawn equaliser as a linear four-port on its input, v1, v2 and output, and the cell's supply-to-differential-output current at 16 fixed-seed mismatch samples, of which the worst at each frequency is kept. The ladder is built from cells, with its estimated wiring as a capacitance matrix. The four-port stands for the equaliser's cells and capacitors in the linear network, because the drawn cells' excess phase differs from the schematic cell's (doc/failures/model-drawn-equaliser.rst), while those cells still carry their noise, distortion and supply coupling. Each cell's third-order term, i = G (v - c3 v³), with c3 from its HD3 at 0.5 V peak, enters as a first-order correction: the cubes of the cells' input voltages are injected as currents into their output nodes and solved once more. The supply term bounds any draw of signs by adding the cells' mismatch currents in magnitude. Output noise is the sum of each cell's noise current, which scales with k, and 4kT Re(Y) of every resistive branch, each through its transimpedance to the output.

Model figures in the same run, 13.5 MS/s / 27 MS/s:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - band_edge_error_db, model less transistors at fb
     - -0.025 / -0.041 dB
     - -0.015 / -0.032 dB
     - -0.047 / -0.060 dB
   * - sfdr_db, 1 Vpp at about 1 MHz, DC to fs/2
     - 47.9 / 53.3 dB
     - 46.3 / 51.7 dB
     - 49.8 / 55.3 dB
   * - noise_uv, 1 kHz to fb
     - 254.7 / 250.3 µV
     - 220.5 / 215.3 µV
     - 293.3 / 288.1 µV
   * - psrr_db, DC to fb, cells' mismatch only
     - 43.8 / 44.7 dB
     - 46.4 / 48.7 dB
     - 40.5 / 40.9 dB

SFDR is taken over one period of 4096 DAC samples with 16 points per sample, the tone on a prime number of cycles nearest 1 MHz, with no quantisation, so it is the channel's own. The cells' cubic term is the model's only non-linearity, so every spur is a third-order product. It is below the 55 dB stretch goal except at fast, 27 MS/s, and follows the THD row. At the slow corner and 85 C the model reads 261.63 / 258.95 µV (``signoff sim signoff/dontdroop.toml model --corner slow --at temp=85`` on the same commit, trim code 13), within 0.3% of the noise bench's 261.43 / 258.21 µV. The model's PSRR counts only the cells' own supply coupling and reads above the psrr row, whose worst sample is set by the layout's coupling.

Application
-----------

Load and drive
~~~~~~~~~~~~~~

The output is rated for the line driver's input, 2 pF from each side to vss and 100 kΩ differential, which every bench places on the output. The design solve absorbs this load and its pole, so a different load moves the response. Every bench drives inp and inn from a source of 1 kΩ per side with 2 ns edges, at an input common mode of 1.75 V. The job bench drives the channel from a zero-order-hold staircase at the DAC rate with the same source impedance and edges, and holds the band-edge tone against the low tone within 0.363 dB at every corner.

Trim
~~~~

The trim code is found with the DAC sinc excluded, from the channel's own differential gain at fb/10 and at 1.5 fb. Their ratio in dB is compared with the target of each range, -7.150 dB at 13.5 MS/s and -7.891 dB at 27 MS/s (spice/design.param, the solved channel's ratio, against -7.525 dB for the ideal cascade), and the code nearest the target is kept. The ratio rises with the code, from -15.60 dB at code 0 to 0.80 dB at code 15 at tt and 13.5 MS/s (about 1.1 dB a code), and is monotonic, so a bisection over codes 0 to 15 finds the code in six measurements. benches/trim_search.ctl is that procedure as every bench runs it. In the CI run each corner trimmed to the same code in both ranges, so one code serves both ranges of one chip.

Range change
~~~~~~~~~~~~

The range pin may be changed in operation. After a step either way the differential output settles within 1% and its common mode within 10 mV in 0.83 µs at worst (range_change row, 0.3 V dc differential input, code 6). The trim code needs no change with the range.

Layout
------

The equaliser is drawn by layout/equaliser.py with the kit's PCells and occupies 402,720 µm². Its capacitors are one common-centroid array of 22 units in a ring of dummies, each input pair is a common-centroid quad, and the degeneration branches are interleaved. It passes DRC and LVS on its own in signoff/equaliser.toml. The ladder and bias are not drawn yet.

.. image:: layout_equaliser.png
