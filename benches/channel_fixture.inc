* channel under test: trim code, range, supply and the line driver's input as load
* the deck sets range_bit and fb_hz from fs_mhz and drives inp/inn through 1 kohm per side
.include spice/design.param

* 100 Gohm from every node to ground, far below any conductance of the channel, shortens the gmin
* stepping of each operating point at the slow corner from about 110 s to 20 s
.options rshunt=1e11

* no direct Newton attempt, which never converges on the channel, and at most 15 iterations
* for a gmin step rather than 50, so that a step that will fail is retried sooner at a smaller
* ratio: each operating point takes a third to a half fewer iterations and lands within a few
* nanovolts of the same solution
.options noopiter itl2=15
.include spice/channel.spice
.param code=6
.param supply_ac=0
.param supply_start=1
.csparam trim_fb={fb_hz}
.csparam trim_target={range_bit > 0.5 ? trim_target_db1 : trim_target_db0}
.csparam supply_v={vdd}
.csparam sample_s={1/(fs_mhz*1e6)}

* supply_start below one turns the supply into a 10 us ramp for transients
vdd vdd 0 dc {vdd} ac {supply_ac} pwl(0 {vdd*supply_start} 10u {vdd})

* trim code as static CMOS levels
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vrange range 0 {vdd*range_bit}

xdut inp inn outp outn trim0 trim1 trim2 trim3 range vdd 0 channel

* load: 2 pF per side and 100 kohm differential
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 100k
