Trim search went on after a failed AC run
=========================================

In the code-15 failure above the trim search did not stop. The failed operating point left no output vector, the gain of that step was empty, and the bisection went on with the gains of other codes, so the bench printed a code chosen on a bracket it had never measured.

Cause: benches/trim_search.ctl read the gain without checking that the AC run had produced one.

Fix: the gain is set to a sentinel before each AC run and checked after it, and the search quits with an error naming the code. tests/test_trim_search.py runs the search in ngspice on a network with no operating point and checks the error exit. The search also stops on a gain that does not rise with the code (equal gains at codes 0 and 15), which it previously accepted.
