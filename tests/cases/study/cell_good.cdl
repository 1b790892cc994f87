* small test cell

.SUBCKT PAIRCELL A B Y VDD VSS
MN0 Y A NT VSS sg13_lv_nmos w=1.90u
+ l=0.50u ng=2
MP1 Y B VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=2
.ENDS PAIRCELL
