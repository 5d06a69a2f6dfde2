rc lowpass, two analyses in one raw file
vin inp 0 dc 0 ac 1 sin(0 1 1meg)
r1 inp outp 1k
c1 outp 0 159.155p
.ac dec 2 100k 10meg
.tran 100n 1u
.end
