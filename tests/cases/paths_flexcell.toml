# Both cells recorded on the PDKMaster path, for the broken-stack build test
[adtally_inv_1]
path = "flexcell"

[adtally_tap_1]
path = "flexcell"
