* Divider for the session tests
Vsupply top 0 dc 1.8
Rupper top middle 2k
Rlower middle 0 1k
.end
