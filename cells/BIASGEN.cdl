* BIASGEN schematic

.SUBCKT BIASGEN VREF EN VBIAS VDD VSS
* enable inverter
MP7 ENB EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN7 ENB EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* reference core
* MN1 and MN2 set a voltage on RESISTOR that scales with the thermal voltage, and the triode
* MN3, gated from the diode MN5, turns it into a current with little spread over temperature.
MP1 DIODE MIRROR VDD VDD sg13_lv_pmos w=0.70u l=2.00u ng=1
MP2 MIRROR MIRROR VDD VDD sg13_lv_pmos w=0.70u l=2.00u ng=1
MP3 TRIODE MIRROR VDD VDD sg13_lv_pmos w=0.70u l=2.00u ng=1
MN1 DIODE DIODE VSS VSS sg13_lv_nmos w=0.96u l=0.50u ng=1
MN2 MIRROR DIODE RESISTOR VSS sg13_lv_nmos w=6.72u l=0.50u ng=7
MN3 RESISTOR TRIODE VSS VSS sg13_lv_nmos w=0.60u l=2.20u ng=1
MN5 TRIODE TRIODE VSS VSS sg13_lv_nmos w=0.30u l=2.00u ng=1

* start-up
MP5 STACK ENB VDD VDD sg13_lv_pmos w=0.30u l=4.00u ng=1
MP6 STARTUP TRIODE STACK VDD sg13_lv_pmos w=0.30u l=4.00u ng=1
MN6 STARTUP TRIODE VSS VSS sg13_lv_nmos w=0.96u l=0.50u ng=1
MN8 STARTUP ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN10 MIRROR STARTUP VSS VSS sg13_lv_nmos w=0.30u l=1.00u ng=1

* core off while disabled
MP8 MIRROR EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* reference into the replica
MP0 VBIAS MIRROR VDD VDD sg13_lv_pmos w=1.65u l=2.00u ng=3

* replica of MN0 over MN4, one sixth of the receiver
MN0 VBIAS VREF NTAIL VSS sg13_lv_nmos w=0.96u l=0.47u ng=1
MN4 NTAIL VBIAS VSS VSS sg13_lv_nmos w=0.80u l=0.20u ng=1

* VBIAS held low while disabled
MN11 VBIAS ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* capacitor on VBIAS
MN9 VSS VBIAS VSS VSS sg13_lv_nmos w=3.60u l=1.90u ng=4
.ENDS BIASGEN
