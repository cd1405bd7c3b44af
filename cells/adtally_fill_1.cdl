* adtally_fill_1 fill
* Rails and well bands only, so a gap in a row keeps the NWell and pSD bands whole.
.SUBCKT adtally_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
