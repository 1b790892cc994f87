* BIASGEN schematic

.SUBCKT BIASGEN VREF VBIAS VDD VSS
* reference current
MP0 VBIAS VSS VDD VDD sg13_lv_pmos w=2.20u l=2.00u ng=2

* replica of MN0 and MN4
MN0 VBIAS VREF NTAIL VSS sg13_lv_nmos w=6.00u l=0.40u ng=6
MN4 NTAIL VBIAS VSS VSS sg13_lv_nmos w=4.00u l=0.50u ng=4

* capacitor on VBIAS
MN9 VSS VBIAS VSS VSS sg13_lv_nmos w=2.00u l=8.00u ng=2
.ENDS BIASGEN
