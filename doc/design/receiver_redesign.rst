Receiver redesign study
=======================

This page records a schematic study of a redesigned RXBUF_EN and BIASGEN. It follows the receiver and bias sections of the plan: the mirror's diode on the input side, an NMOS that parks NOUT low while EN is low, a sharpening inverter and an output driver for 65 fF, a scaled replica in BIASGEN and an enable input on BIASGEN. Nothing on this page is drawn yet. The committed cells are the ones that ``cells/*.cdl`` holds, and the receiver design page describes them.

Schematics
----------

The study added two devices to the plan's device table. With EN low, MN6 holds NOUT at VSS while MN0 still conducts from NTAIL into NOUT, so with IN high a current of 26 to 51 uA ran from VDD through MP1, MN5, MN0 and MN6. MP3 therefore switches the supply of the mirror, and MN3 holds ND at VSS while the receiver is disabled. The ports of BIASGEN become VREF EN VBIAS VDD VSS.

.. code-block:: spice

   * RXBUF_EN schematic

   .SUBCKT RXBUF_EN IN VREF VBIAS EN Y VDD VSS
   * comparator pair
   MN0 NOUT VREF NTAIL VSS sg13_lv_nmos w=5.76u l=0.50u ng=6
   MN5 ND IN NTAIL VSS sg13_lv_nmos w=5.76u l=0.50u ng=6

   * mirror, diode on the input side
   MP1 ND ND MIRROR VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
   MP2 NOUT ND MIRROR VDD sg13_lv_pmos w=1.40u l=0.13u ng=2

   * mirror supply switch
   * With EN low, MN6 holds NOUT at VSS and MN0 conducts from NTAIL into NOUT, so IN high would
   * draw current from VDD through MP1, MN5, MN0 and MN6; MP3 opens that path and MN3 holds ND.
   MP3 MIRROR ENB VDD VDD sg13_lv_pmos w=2.10u l=0.13u ng=3
   MN3 ND ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * tail and bias switch
   MN4 NTAIL NGATE VSS VSS sg13_lv_nmos w=4.80u l=0.20u ng=5
   MN34 NGATE NGON VBIAS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
   MN35 NGATE NGOFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * NOUT parked low while disabled
   MN6 NOUT ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * enable inverter
   MP7 ENB EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
   MN7 ENB EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * NGOFF gate, NOR of EN and NGON
   MP9 NOFF EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
   MP10 NGOFF NGON NOFF VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
   MN9 NGOFF EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
   MN10 NGOFF NGON VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * NGON gate, NOR of ENB and NGOFF
   MP11 NON ENB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
   MP12 NGON NGOFF NON VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
   MN11 NGON ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
   MN12 NGON NGOFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * sharpening inverter
   MP8 NSH NOUT VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=2
   MN8 NSH NOUT VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * output driver
   MP13 Y NSH VDD VDD sg13_lv_pmos w=2.10u l=0.13u ng=3
   MN13 Y NSH VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
   .ENDS RXBUF_EN

.. code-block:: spice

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
   MN0 VBIAS VREF NTAIL VSS sg13_lv_nmos w=0.96u l=0.50u ng=1
   MN4 NTAIL VBIAS VSS VSS sg13_lv_nmos w=0.80u l=0.20u ng=1

   * VBIAS held low while disabled
   MN11 VBIAS ENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

   * capacitor on VBIAS
   MN9 VSS VBIAS VSS VSS sg13_lv_nmos w=3.60u l=1.90u ng=4
   .ENDS BIASGEN

The reference of BIASGEN is a self-biased MOS-only current source. Its current spreads 1.27 times over the seven corners, against 2.16 times for the PMOS with its gate on VSS. MN10 starts it, and removing MN10 leaves the tail at 0 uA at ss_m40, so the start-up fault of the plan can be planted once the cell is drawn.

Results on the project's benches
--------------------------------

The study ran the committed bench decks on these schematics with ``signoff sim signoff/nuswing_pvt.toml BENCH --schematic`` in a scratch copy of the project. In that copy the BIASGEN instances of the decks gained the EN port, and biasgen_start held EN low for 10 ns instead of shorting VBIAS. Neither change is committed, so you cannot repeat these runs from the repository as it stands.

.. list-table:: Seven corners, schematic, scratch copy
   :header-rows: 1
   :widths: 34 26 20

   * - Row
     - Worst figure
     - Verdict
   * - rx_high, rx_low, rx_logic at both swings
     - 100.64 % and -0.54 % of VDD, no error
     - met
   * - rx_duty_RXBUF_EN_s085 and s065
     - +3.71 and +1.67 points at tt_m40
     - met
   * - rx_duty_offset_RXBUF_EN_s085 and s065
     - +4.39 points at tt_m40 and +4.51 points at ss_m40
     - met
   * - rx_delay_RXBUF_EN_s085 and s065
     - 614 ps at ss_27 and 650 ps at ss_150
     - met
   * - rx_offset_RXBUF_EN_s085 and s065, rx_mismatch
     - -12.7 mV at tt_125, 12.2 mV three sigma
     - met
   * - rx_off rows and biasgen_off
     - 13.5 nA and 22.2 nA at tt_125
     - met
   * - biasgen_supply (stretch)
     - 9.03 uA at tt_m40
     - met
   * - biasgen_off_starved (stretch)
     - 769 nA at ss_27
     - met
   * - rx_power_RXBUF_EN_s065 (stretch)
     - 28.4 uW at tt_125
     - met
   * - rx_power_RXBUF_EN_s085 (stretch)
     - 31.4 uW at tt_m40
     - missed
   * - biasgen_tail_s085 and s065, biasgen_startup
     - at most 0.25 uA
     - missed
   * - rx_headroom_RXBUF_EN_s065 (stretch)
     - under 1 mV
     - missed

The margins of the offset rows are under 1 point, and extraction adds capacitance on NOUT and ND, so the extracted receiver may well miss them at the cold corner.

Tail current with IN low
------------------------

With the diode on the input side, IN at 0 V turns MN5 and the mirror off. Nothing then charges MN0's drain, NOUT falls to NTAIL and the tail current stops. The rows biasgen_tail_s085, biasgen_tail_s065 and biasgen_startup take the tail with IN at 0 V, so this topology misses them by construction, at every corner. The tail does flow while IN is high, 22.4 to 31.6 uA over the seven corners in the study's scratch decks, which are not committed. Whether these rows should take the tail with IN high is a question for the specification, which is locked, and no limit was changed here.

Size
----

RXBUF_EN needs 29 NMOS fingers and 17 PMOS fingers. At the finger pitches of today's drawing that is about 27.4 um, 103.4 um2 against today's 105.24 um2, or one site more if the three new NMOS devices cannot share VSS strips. BIASGEN needs about 26.4 um of NMOS and 24.1 um of PMOS fingers, about 31 um wide, under the 34 um limit of a row cell.
