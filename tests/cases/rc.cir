rc lowpass for raw file reader tests
vin inp 0 dc 0 ac 1 sin(0 1 1meg)
vinn inn 0 dc 0 ac -1 sin(0 -1 1meg)
r1 inp outp 1k
c1 outp 0 159.155p
r2 inn outn 1k
c2 outn 0 159.155p
.control
ac dec 5 10k 10meg
write rc_ac_binary.raw
tran 50n 2u
write rc_tran_binary.raw
set filetype=ascii
write rc_tran_ascii.raw
setplot ac1
write rc_ac_ascii.raw
.endc
.end
