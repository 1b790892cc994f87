* RXBUF_EN schematic

.SUBCKT RXBUF_EN IN VREF VBIAS EN Y VDD VSS
* comparator pair and mirror
MN0 ND VREF NTAIL VSS sg13_lv_nmos w=4.80u l=0.50u ng=6
MN5 NOUT IN NTAIL VSS sg13_lv_nmos w=4.80u l=0.50u ng=6
MP1 ND ND VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1
MP2 NOUT ND VDD VDD sg13_lv_pmos w=0.70u l=0.30u ng=1

* tail and bias switch
MN4 NTAIL NGATE VSS VSS sg13_lv_nmos w=5.70u l=0.50u ng=6
MN34 NGATE NGON VBIAS VSS sg13_lv_nmos w=0.95u l=0.50u ng=1
MN35 NGATE NGOFF VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP6 NOUT EN VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1

* enable inverter
MP7 ENB EN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN7 ENB EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* NGOFF gate, NOR of EN and NGON
MP9 NOFF EN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MP10 NGOFF NGON NOFF VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN9 NGOFF EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN10 NGOFF NGON VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* NGON gate, NOR of ENB and NGOFF
MP11 NON ENB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MP12 NGON NGOFF NON VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN11 NGON ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN12 NGON NGOFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* output inverter
MP8 Y NOUT VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN8 Y NOUT VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS RXBUF_EN
