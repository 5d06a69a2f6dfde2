Idle half of the transconductor floats at 13.5 MS/s
====================================================

At range 0 the channel's operating point did not converge. Dynamic and true gmin stepping and source stepping all failed, and each trim step of the response bench spent minutes before giving up.

Cause: half B of every transconductor was switched off by series switches in its sink and top-source chains. With no current, its folded nodes, sink chains and top-source nodes were held only by the off switches, so each had no defined voltage. An operating point with ``.option rshunt=1e10`` converged in 17 s, which confirmed the floating nodes.

Fix: at range 0 the idle half's cascode gates (``pcasb``) are pulled to vdd and its sink chains and top-source chain are held at vdd by small pmos switches, so every node of the idle half has a path to a rail and no current flows. The pair's sources stay free, so the input capacitance at range 0 (101 fF at k = 1) stays close to range 1 (113 fF). A first attempt that pulled the folded nodes to vss turned the idle pair on and raised the range-0 input capacitance to 210 fF. The channel operating point at range 0 now takes 9 s at tt (``runs/op``, a hand-made deck of the channel at code 7).
