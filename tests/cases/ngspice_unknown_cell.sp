* call of a subcircuit that no library holds
Xbad a b no_such_cell
Ra a 0 1k

.control
tran 1n 2n
.endc
.end
