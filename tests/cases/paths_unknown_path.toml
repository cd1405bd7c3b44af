[adtally_inv_1]
path = "magic"
reason = "a path the build does not have"
