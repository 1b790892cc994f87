* RXBUF_EN schematic

.SUBCKT RXBUF_EN IN VREF VBIAS EN Y VDD VSS
* comparator pair, mirror diode on the VREF side
MN0 ND VREF NTAIL VSS sg13_lv_nmos w=5.76u l=0.47u ng=6
MN5 NOUT IN NTAIL VSS sg13_lv_nmos w=5.76u l=0.47u ng=6
MP1 ND ND VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=2
MP2 NOUT ND VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=2

* helper that pulls NOUT down while IN is high, its source on ENB so that it stops while EN is low
MN15 NOUT IN ENB VSS sg13_lv_nmos w=0.75u l=0.25u ng=1

* tail and bias switch
MN4 NTAIL NGATE VSS VSS sg13_lv_nmos w=4.80u l=0.20u ng=5
MN34 NGATE NGON VBIAS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MN35 NGATE NGOFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* NOUT parked high while disabled
MP6 NOUT EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* enable inverter
MP7 ENB EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN7 ENB EN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* NGOFF gate, NOR of EN and NGON
MP9 NOFF EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP10 NGOFF NGON NOFF VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN9 NGOFF EN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MN10 NGOFF NGON VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* NGON gate, NOR of ENB and NGOFF
MP11 NON ENB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP12 NGON NGOFF NON VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN11 NGON ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN12 NGON NGOFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* sharpening inverter
* MN8 is long and MP8 wide, so that NSH trips high on NOUT and the slow rise of NOUT at ss, -40 C
* costs less than the partial steering of the pair at 150 C.
MP8 NSH NOUT VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=2
MN8 NSH NOUT VSS VSS sg13_lv_nmos w=0.45u l=0.40u ng=1

* second inverter
MP14 NDRV NSH VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
MN14 NDRV NSH VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1

* output driver
MP13 Y NDRV VDD VDD sg13_lv_pmos w=2.10u l=0.13u ng=3
MN13 Y NDRV VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
.ENDS RXBUF_EN
