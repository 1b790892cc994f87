.SUBCKT PAIRCELL A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=500n l=130n ng=1
.ENDS PAIRCELL
