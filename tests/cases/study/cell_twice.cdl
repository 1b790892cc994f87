.SUBCKT PAIRCELL A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ENDS PAIRCELL
