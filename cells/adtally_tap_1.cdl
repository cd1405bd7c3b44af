* adtally_tap_1 well ties
* The NWell tie (ntap1) and the substrate tie (ptap1) are wires in LVS.
.SUBCKT adtally_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
