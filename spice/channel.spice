* whole channel: ladder, equaliser and their bias
.subckt channel inp inn outp outn trim0 trim1 trim2 trim3 range vdd vss
xbias trim0 trim1 trim2 trim3 range tail pcas ncas bias vcm vdd vss bias
xladder inp inn midp midn tail pcas ncas bias vcm trim0 trim1 trim2 trim3 range vdd vss ladder
xequaliser midp midn outp outn tail pcas ncas bias vcm trim0 trim1 trim2 trim3 range vdd vss equaliser

* estimated wire loads on the bias lines, about 1 mm of metal 2 each
cwtail tail vss 100f
cwpcas pcas vss 100f
cwncas ncas vss 100f
cwbias bias vss 100f
cwvcm vcm vss 100f
.ends channel
