* Divider whose lower leg is left open, so the middle node floats
Vsupply top 0 dc 1.8
Cupper top middle 1p
Clower middle 0 1p
.end
