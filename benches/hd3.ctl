* hd3 of the differential output current over the last of two periods at 1 MHz, left in hd3;
* included in the .control block of the transconductor bench
tran 2n 2u 1u
let idiff = i(vop) - i(von)
linearize idiff
let w = 2*$pi*1e6
let a1 = 2*mean(idiff*sin(w*time))
let b1 = 2*mean(idiff*cos(w*time))
let a3 = 2*mean(idiff*sin(3*w*time))
let b3 = 2*mean(idiff*cos(3*w*time))
let hd3 = 10*log10((a3^2 + b3^2)/(a1^2 + b1^2))
