# Crossing logs

The folders under slow_hot/ are two runs of `make crossings` (bias, and response in both ranges) at slow process, 3.0 V and 85 C, with their command and exit status. The bias log was shortened to its figures and a few of ngspice's own lines. The response run exited with status 1 because its flatness row missed.
