* one transconductor of size kc with its own bias block, at trim code and range rng;
* inputs and outputs sit at the bias block's vcm, as in the channel, and the outputs are
* held there by sources, zero volt unless vout moves them apart, so i(vop) and i(von) are the
* short-circuit output currents
.param code=6 rng=0 kc=1 vofs=0 amp=0.25 supply_ac=0 vout=0

vddc vddc 0 dc {vdd} ac {supply_ac}
vddb vddb 0 dc {vdd} ac {supply_ac}
vt0 trim0 0 {vdd*(code%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vr range 0 {vdd*rng}

xbias trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vddb 0 bias

* bias lines loaded as in the channel, by the gates of all its cells
ctail tail 0 6.1p
cpcas pcas 0 1.65p
cncas ncas 0 0.75p

* start the self-biased loop near its operating point to keep each op short
.nodeset v(xbias.n1)=0.81 v(xbias.p1)=1.86 v(tail)=1.26 v(ncas)=1.53 v(pcas)=1.2 v(xbias.sx)=0

* bench servo: cmc moves until the common-mode output current is zero, as a settled cmfb would;
* a 10 ns lag keeps the servo loop from stalling the transient
bcm cmcs 0 v={vdd-1.6+2e5*(i(vop)+i(von))}
rcm cmcs cmc 10k
ccm cmc 0 1p

ecm cm 0 vcm 0 1
vop outp cm {vout}
von outn cm {-vout}
vinp inp cm dc {vofs/2} ac 0.5 sin(0 {amp} 1meg)
vinn inn cm dc {-vofs/2} ac -0.5 sin(0 {-amp} 1meg)

xdut inp inn outp outn cmc tail pcas ncas trim0 trim1 trim2 trim3 range vddc 0 transconductor k={kc}

* noise sense and simulator temperature, both noiseless and unloaded
bsense sense 0 v=i(vop)-i(von)
btemperature temperature 0 v=temper
