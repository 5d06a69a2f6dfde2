Cascode gate of the idle half floats at code 15
===============================================

At 27 MS/s the response bench's trim search failed at code 15: the operating point did not converge and the transient fallback stopped with "timestep too small".

Cause: ``pcasb``, the cascode gate line of half B, was passed from ``pcas`` by a pmos with its gate at vss. At code 15 the core current is 1.4 times that at code 7, so ``pcas`` falls to 0.9 V, below the threshold of the hv pmos, and the pass device turned off and left ``pcasb`` floating.

Fix: the pass device is an nmos with its gate on the range pin, which passes low voltages with 2 V of gate drive. The channel operating point at code 15 and range 1 then converged in 13 s.
