[adtally_inv_1]
path = "klayout"
