* column bus blocks for the busload tests
Vdd vdd 0 1.2

* one pixel driving, the rest released
* begin generated: adtally bus --pixels 16 --own 0
* end generated

* every released pixel on its own
* begin generated: adtally bus --pixels 8 --released-each --sections 4
* end generated

Xbus foot p0 clk0 d0 drel vdd 0 adtally_bus_16_own0
.end
