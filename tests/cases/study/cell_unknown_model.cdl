.SUBCKT PAIRCELL A Y VDD VSS
MN0 Y A VSS VSS nokit_nmos w=1.00u l=0.50u ng=1
.ENDS PAIRCELL
