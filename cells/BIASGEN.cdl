* BIASGEN schematic

.SUBCKT BIASGEN VREF VBIAS VDD VSS
* reference current
MP0 VBIAS VSS VDD VDD sg13_lv_pmos w=2.20u l=2.00u ng=2

* replica of MN0 and MN4
MN0 VBIAS VREF NTAIL VSS sg13_lv_nmos w=4.80u l=0.50u ng=6
MN4 NTAIL VBIAS VSS VSS sg13_lv_nmos w=5.70u l=0.50u ng=6

* capacitor on VBIAS
MN9 VSS VBIAS VSS VSS sg13_lv_nmos w=7.20u l=1.90u ng=8
.ENDS BIASGEN
