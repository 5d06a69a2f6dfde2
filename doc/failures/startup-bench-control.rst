Start-up bench did not run
==========================

The startup bench failed in both ranges with "nodeset: no such command available in ngspice", and a comparison in its .control block wrote a stray file instead of testing the settling band.

Cause: ``nodeset`` is a netlist card, not a control command, and ``>`` in a control-block ``let`` is read as output redirection.

Fix: the expected core current comes from an operating point guided by a ``.nodeset`` card in the netlist, and the comparison uses ``gt``. The bench now starts the core both after the 10 us supply ramp and from a forced zero-current state at static supply. In a scratch copy of the bench with the start-up device deleted (run once at tt, slow and fast, not kept), the static case stayed at zero current at every corner, while at the fast corner the ramp alone still starts the core, so the static case is the one that shows the start-up circuit works.
