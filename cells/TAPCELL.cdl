* TAPCELL schematic

.SUBCKT TAPCELL VDD VSS
.ENDS TAPCELL
