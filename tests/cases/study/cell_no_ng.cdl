.SUBCKT PAIRCELL A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.00u l=0.50u
.ENDS PAIRCELL
