* BIASGEN schematic

.SUBCKT BIASGEN VREF EN VBIAS VDD VSS
* enable inverter
MP7 ENB EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN7 ENB EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* reference core
* MN1 and MN2 set a voltage on RESISTOR that scales with the thermal voltage, and the triode
* MN3, gated from the diode MN5, turns it into a current with little spread over temperature.
* MN5's source on RESISTOR and MN3B, always on, in series with MN3 lower the loop's gain from
* the pair's threshold mismatch to the current. MN1 is two stacks of two, so it keeps the
* ratio to MN2 and the short channel of MN2 at four times the gate area.
MP1 DIODE MIRROR VDD VDD sg13_lv_pmos w=0.70u l=4.00u ng=1
MP2 MIRROR MIRROR VDD VDD sg13_lv_pmos w=0.70u l=4.00u ng=1
MP3 TRIODE MIRROR VDD VDD sg13_lv_pmos w=0.50u l=2.00u ng=1
MN1A DIODE DIODE STACKN VSS sg13_lv_nmos w=1.92u l=0.50u ng=2
MN1B STACKN DIODE VSS VSS sg13_lv_nmos w=1.92u l=0.50u ng=2
MN2 MIRROR DIODE RESISTOR VSS sg13_lv_nmos w=6.72u l=0.50u ng=7
MN3 RESISTOR TRIODE MID VSS sg13_lv_nmos w=0.60u l=1.36u ng=1
MN3B MID VDD VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1
MN5 TRIODE TRIODE RESISTOR VSS sg13_lv_nmos w=0.30u l=3.50u ng=1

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

* replica of MN0 over MN4, one third of the receiver
MN0 VBIAS VREF NTAIL VSS sg13_lv_nmos w=1.92u l=0.47u ng=2
MN4 NTAIL VBIAS VSS VSS sg13_lv_nmos w=1.60u l=0.20u ng=2

* VBIAS held low while disabled
MN11 VBIAS ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* capacitor on VBIAS
MN9 VSS VBIAS VSS VSS sg13_lv_nmos w=1.80u l=1.90u ng=2
.ENDS BIASGEN
