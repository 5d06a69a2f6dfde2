Trim search stopped at a flat carry
===================================

The trim search was changed to start at code 7 and try its neighbour next, and to stop with an error when the second code's gain did not rise above the first's. In the clean-clone ``.ci/run`` of commit 0505e83 the job bench at tt, 27 MS/s read -7.88735 dB at code 7 and -7.89479 dB at code 8, so the search stopped and the job and job_typical rows had no value there. The dontdroop run ended SIGNOFF FAIL. In the same run the thd bench at slow, 27 MS/s read -14.2481 dB at code 7 and -14.0145 dB at code 8, a rise of 0.23 dB where the span averages about 1.15 dB a code, and its search, misled by that slope, took five steps.

Cause: the channel's gain ratio barely moves at the carry from code 7 to code 8, where every degeneration branch switches at once and the equaliser loses about 0.6 dB at the band edge (doc/failures/equaliser-boost-corners.rst). A rise between two neighbouring codes is not a property of the circuit, and the bisection that came before never compared neighbours first.

Fix: the first jump from code 7 uses the nominal 1.15 dB a code, and any later slope that is not positive falls back to it. The check that the code reaches the circuit compares the gains at the lowest and highest codes tried. tests/test_trim_search.py runs the search in ngspice on a network whose codes 7 and 8 have one gain and checks that it still finds the nearest code in at most five steps. The flat carry itself remains, and it is the same step that sets the boost row.
