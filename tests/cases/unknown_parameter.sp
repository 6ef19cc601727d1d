* Divider with a diode whose model card misspells a parameter
Vsupply top 0 dc 1.2
R1 top middle 1k
D1 middle 0 dmod
.model dmod d(is=1e-14 speling=1)
.end
