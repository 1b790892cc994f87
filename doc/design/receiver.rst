Receiver design
===============

This page describes the schematics of RXBUF_EN and BIASGEN with their sizes, the study that you run while you change them, and the figures of the present design. Every figure on this page comes from the bench decks under ``benches/`` or from the enable runs of the study. Sign-off runs the bench decks on the extracted netlists and judges the specification. The study runs the same decks on the schematics or on the extracted netlists and judges nothing. Each table names the command that made its figures.

The receiver drives the 65 fF of a real load. On the extracted netlists it meets every binding row of the 0.85 V swing at all seven corners, and every row of the 0.65 V swing at the two CI corners except rx_duty_offset_RXBUF_EN_s065. BIASGEN meets its tail, start-up and biasgen_off rows at every corner and draws 9.0 uA at most. `Rows the receiver misses`_ lists what stays open and why.

Circuit
-------

RXBUF_EN compares IN with VREF in an NMOS pair, MN5 on IN and MN0 on VREF. A PMOS mirror loads the pair. MP1 is diode-connected on the VREF side, and MP2 drives NOUT. When IN is above VREF, MN5 takes the tail current and NOUT falls. When IN is below VREF, MN0 takes it and the mirror pulls NOUT up. The helper MN15 has its gate on IN and pulls NOUT down beside MN5 while IN is high. Its current does not come from the tail, so NOUT falls quickly even where the pair steers only part of the tail. Three inverters follow. The sharpening inverter MP8 and MN8 is small, so that NOUT sees little load, the second inverter MP14 and MN14 drives the gates of the output driver, and the driver MP13 and MN13 drives Y. Three inversions after NOUT give Y = IN.

The tail device MN4 takes its gate voltage NGATE from VBIAS through the switch MN34. When EN is low, MN35 holds NGATE at VSS and MP6 parks NOUT at VDD, so Y is low. MN15's source is on ENB, which the enable inverter holds at VSS while EN is high and at VDD while EN is low, so a disabled receiver's helper carries no current against MP6 whatever IN does. The two switches are driven by a cross-coupled pair of NOR gates, NGON = NOR(ENB, NGOFF) on MN34 and NGOFF = NOR(EN, NGON) on MN35. Neither gate output can rise until the other has fallen, so MN35 releases NGATE before MN34 connects it to VBIAS, and the reverse on disable. While the receiver is disabled, MP6 holds NOUT at VDD and MN35 holds NGATE at VSS. ND sits on the diode MP1 and NTAIL reaches ND through MN0, so neither is left without a path, and no current runs from VDD to VSS through the pair because MN4 is off.

NMOS bodies are on VSS and PMOS bodies on VDD. W is the total width over all fingers.

.. list-table:: RXBUF_EN devices
   :header-rows: 1
   :widths: 8 14 9 9 9 8 8 8 27

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MN0
     - sg13_lv_nmos
     - VREF
     - ND
     - NTAIL
     - 5.76
     - 0.47
     - 6
     - reference side of the pair
   * - MN5
     - sg13_lv_nmos
     - IN
     - NOUT
     - NTAIL
     - 5.76
     - 0.47
     - 6
     - input side of the pair
   * - MN15
     - sg13_lv_nmos
     - IN
     - NOUT
     - ENB
     - 0.75
     - 0.25
     - 1
     - helper that pulls NOUT down while IN is high
   * - MP1
     - sg13_lv_pmos
     - ND
     - ND
     - VDD
     - 0.77
     - 0.13
     - 2
     - mirror, diode side
   * - MP2
     - sg13_lv_pmos
     - ND
     - NOUT
     - VDD
     - 1.40
     - 0.13
     - 2
     - mirror, output side
   * - MN4
     - sg13_lv_nmos
     - NGATE
     - NTAIL
     - VSS
     - 4.80
     - 0.20
     - 5
     - tail current source
   * - MN34
     - sg13_lv_nmos
     - NGON
     - NGATE
     - VBIAS
     - 0.96
     - 0.13
     - 1
     - connects NGATE to VBIAS while enabled
   * - MN35
     - sg13_lv_nmos
     - NGOFF
     - NGATE
     - VSS
     - 0.30
     - 0.13
     - 1
     - holds NGATE at VSS while disabled
   * - MP6
     - sg13_lv_pmos
     - EN
     - NOUT
     - VDD
     - 0.30
     - 0.13
     - 1
     - parks NOUT high while disabled
   * - MP7
     - sg13_lv_pmos
     - EN
     - ENB
     - VDD
     - 0.30
     - 0.13
     - 1
     - enable inverter
   * - MN7
     - sg13_lv_nmos
     - EN
     - ENB
     - VSS
     - 0.60
     - 0.13
     - 1
     - enable inverter, and the path of MN15's current to VSS
   * - MP9
     - sg13_lv_pmos
     - EN
     - NOFF
     - VDD
     - 0.30
     - 0.13
     - 1
     - NGOFF gate, in series with MP10 through NOFF
   * - MP10
     - sg13_lv_pmos
     - NGON
     - NGOFF
     - NOFF
     - 0.30
     - 0.13
     - 1
     - NGOFF gate
   * - MN9
     - sg13_lv_nmos
     - EN
     - NGOFF
     - VSS
     - 0.60
     - 0.13
     - 1
     - NGOFF gate
   * - MN10
     - sg13_lv_nmos
     - NGON
     - NGOFF
     - VSS
     - 0.60
     - 0.13
     - 1
     - NGOFF gate
   * - MP11
     - sg13_lv_pmos
     - ENB
     - NON
     - VDD
     - 0.30
     - 0.13
     - 1
     - NGON gate, in series with MP12 through NON
   * - MP12
     - sg13_lv_pmos
     - NGOFF
     - NGON
     - NON
     - 0.30
     - 0.13
     - 1
     - NGON gate
   * - MN11
     - sg13_lv_nmos
     - ENB
     - NGON
     - VSS
     - 0.30
     - 0.13
     - 1
     - NGON gate
   * - MN12
     - sg13_lv_nmos
     - NGOFF
     - NGON
     - VSS
     - 0.30
     - 0.13
     - 1
     - NGON gate
   * - MP8
     - sg13_lv_pmos
     - NOUT
     - NSH
     - VDD
     - 0.80
     - 0.13
     - 2
     - sharpening inverter
   * - MN8
     - sg13_lv_nmos
     - NOUT
     - NSH
     - VSS
     - 0.45
     - 0.40
     - 1
     - sharpening inverter
   * - MP14
     - sg13_lv_pmos
     - NSH
     - NDRV
     - VDD
     - 0.90
     - 0.13
     - 2
     - second inverter
   * - MN14
     - sg13_lv_nmos
     - NSH
     - NDRV
     - VSS
     - 0.45
     - 0.13
     - 1
     - second inverter
   * - MP13
     - sg13_lv_pmos
     - NDRV
     - Y
     - VDD
     - 2.10
     - 0.13
     - 3
     - output driver
   * - MN13
     - sg13_lv_nmos
     - NDRV
     - Y
     - VSS
     - 1.20
     - 0.13
     - 2
     - output driver


BIASGEN is a replica bias with an enable. Its reference is a self-biased MOS-only current source. MN1 and MN2, seven times wider, set a voltage across the triode device MN3 that scales with the thermal voltage, and MN3 takes its gate from the diode MN5, so the current changes little with temperature. MP1, MP2 and MP3 mirror that current. MP0 copies it into a replica of the receiver's reference branch, MN0 with its gate on VREF above MN4, both one sixth of the receiver's devices. The replica's tail gate is VBIAS, so a receiver with IN low carries six times the replica current in MN0 and MN4, whether MN4 is saturated or in triode. MN9 is a MOS capacitor on VBIAS.

A self-biased core has a second stable state with no current, so BIASGEN has a start-up branch. While the core is off, TRIODE is low, MP5 and MP6 pull STARTUP up and MN10 pulls MIRROR down, which starts the mirror. Once the core runs, MN6 pulls STARTUP low and MN10 turns off. When EN is low, MP8 holds MIRROR at VDD, so the reference current stops, MN8 holds STARTUP low and MN11 holds VBIAS at VSS.

.. list-table:: BIASGEN devices
   :header-rows: 1
   :widths: 8 14 9 9 9 8 8 8 27

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MP7
     - sg13_lv_pmos
     - EN
     - ENB
     - VDD
     - 0.30
     - 0.13
     - 1
     - enable inverter
   * - MN7
     - sg13_lv_nmos
     - EN
     - ENB
     - VSS
     - 0.30
     - 0.13
     - 1
     - enable inverter
   * - MP1
     - sg13_lv_pmos
     - MIRROR
     - DIODE
     - VDD
     - 0.70
     - 2.00
     - 1
     - reference mirror, into the diode MN1
   * - MP2
     - sg13_lv_pmos
     - MIRROR
     - MIRROR
     - VDD
     - 0.70
     - 2.00
     - 1
     - reference mirror, diode side
   * - MP3
     - sg13_lv_pmos
     - MIRROR
     - TRIODE
     - VDD
     - 0.70
     - 2.00
     - 1
     - reference mirror, into the triode gate diode MN5
   * - MN1
     - sg13_lv_nmos
     - DIODE
     - DIODE
     - VSS
     - 0.96
     - 0.50
     - 1
     - diode that sets the gate of MN2
   * - MN2
     - sg13_lv_nmos
     - DIODE
     - MIRROR
     - RESISTOR
     - 6.72
     - 0.50
     - 7
     - seven times MN1, its source on RESISTOR
   * - MN3
     - sg13_lv_nmos
     - TRIODE
     - RESISTOR
     - VSS
     - 0.60
     - 2.20
     - 1
     - triode resistor of the reference
   * - MN5
     - sg13_lv_nmos
     - TRIODE
     - TRIODE
     - VSS
     - 0.30
     - 2.00
     - 1
     - diode that sets the gate of MN3
   * - MP5
     - sg13_lv_pmos
     - ENB
     - STACK
     - VDD
     - 0.30
     - 4.00
     - 1
     - start-up branch, off while EN is low
   * - MP6
     - sg13_lv_pmos
     - TRIODE
     - STARTUP
     - STACK
     - 0.30
     - 4.00
     - 1
     - start-up branch, off once the core runs
   * - MN6
     - sg13_lv_nmos
     - TRIODE
     - STARTUP
     - VSS
     - 0.96
     - 0.50
     - 1
     - pulls STARTUP low once the core runs
   * - MN8
     - sg13_lv_nmos
     - ENB
     - STARTUP
     - VSS
     - 0.30
     - 0.13
     - 1
     - holds STARTUP low while EN is low
   * - MN10
     - sg13_lv_nmos
     - STARTUP
     - MIRROR
     - VSS
     - 0.30
     - 1.00
     - 1
     - start-up device, pulls MIRROR down until the core runs
   * - MP8
     - sg13_lv_pmos
     - EN
     - MIRROR
     - VDD
     - 0.30
     - 0.13
     - 1
     - holds MIRROR at VDD while EN is low
   * - MP0
     - sg13_lv_pmos
     - MIRROR
     - VBIAS
     - VDD
     - 1.65
     - 2.00
     - 3
     - reference current into the replica
   * - MN0
     - sg13_lv_nmos
     - VREF
     - VBIAS
     - NTAIL
     - 0.96
     - 0.47
     - 1
     - replica of the receiver's MN0
   * - MN4
     - sg13_lv_nmos
     - VBIAS
     - NTAIL
     - VSS
     - 0.80
     - 0.20
     - 1
     - replica of the receiver's MN4
   * - MN11
     - sg13_lv_nmos
     - ENB
     - VBIAS
     - VSS
     - 0.30
     - 0.13
     - 1
     - holds VBIAS at VSS while EN is low
   * - MN9
     - sg13_lv_nmos
     - VBIAS
     - VSS
     - VSS
     - 3.60
     - 1.90
     - 4
     - MOS capacitor on VBIAS, source, drain and body on VSS


Mirror orientation
------------------

The plan puts the mirror's diode on the input side, so that NOUT rises with IN and two inverters give Y. The drawn receiver keeps the diode on the VREF side and uses three inverters. With the diode on the input side, IN at 0 V turns MN5 and the mirror off, NOUT falls onto NTAIL and the tail current stops. The locked rows biasgen_tail_s085, biasgen_tail_s065 and biasgen_startup take the tail with IN at 0 V, and a schematic study of that orientation in a scratch copy of the project, which is not committed, read at most 0.25 uA for them at every corner. The replica bias also relies on MN0 carrying the whole tail with IN low. With the diode on the VREF side both hold.

The plan's review estimated that three inverters after this orientation overrun the 800 ps bound at ss_m40 on the 0.65 V swing. That estimate was for the first comparator. On the extracted netlists the redrawn receiver's delay at ss_m40 is 637 ps on the 0.85 V swing and 749 ps on the 0.65 V swing, both with 65 fF, so the bound holds at the CI corners. At ss_125 and ss_150 on the 0.65 V swing it does not, as `Rows the receiver misses`_ shows.

Enable and enable order
-----------------------

You raise BIASGEN's EN before the EN of any receiver on its VBIAS, and lower it only after all of them are low.

The two enables give four states.

.. list-table:: States of one BIASGEN and one RXBUF_EN
   :header-rows: 1
   :widths: 18 18 64

   * - BIASGEN EN
     - RXBUF_EN EN
     - What happens
   * - high
     - high
     - The receiver runs on its tail current, 17.8 to 23.7 uA over the seven corners.
   * - high
     - low
     - The receiver's tail is off and Y is low. BIASGEN alone draws its supply current, 6.8 to 9.0 uA.
   * - low
     - low
     - The domain draws leakage only. With IN clocked, biasgen_off reads 0.03 nA at ss_m40 and 36.1 nA at tt_125.
   * - low
     - high
     - The forbidden order. VBIAS is at VSS, so the receiver's tail is off while its enable is on, and nothing holds NTAIL and NOUT. IN pumps NTAIL up through MN5, leakage pulls it down, and the nodes drift for microseconds. Two microseconds into this state the supply current is at most 123 nA at the four colder corners, and 1968 nA at ss_125, 6683 nA at ss_150 and 11157 nA at tt_125. At tt_125 Y is above half of VDD for 62 % of the time.

If you raise the receiver's EN first, it sits in the forbidden state until BIASGEN's EN rises. The biasgen_start bench runs exactly this order. The receiver's EN is high throughout, BIASGEN's EN rises at 10 ns, and 1 us later the tail reads 18.4 to 23.4 uA over the seven corners, within 1.1 % of the DC tail. If you lower BIASGEN's EN first, the running receiver falls into the forbidden state at once and its Y is not defined. The receiver's own enable is break-before-make in either direction, so neither order shorts VBIAS to VSS. The figures of the four states come from ``signoff run signoff/nuswing_pvt.toml`` and are listed in `All seven corners`_.

Sizing
------

The sizes were chosen on netlists extracted from the drawn layout at ss_m40, ss_150, tt_125 and tt_27, and then checked at all seven corners, with 10 fF and 65 fF on Y and with the receiver's VREF moved by 45 mV either way. The schematic alone reads the 0.65 V offset cases several points too well, because it carries no drain junctions or wiring on NOUT, ND and NTAIL. Each size keeps to the limits that ``python -m nuswing.study`` checks before it simulates. W per finger lies between 0.30 um and the height of the template's device band, 0.96 um for sg13_lv_nmos and 0.70 um for sg13_lv_pmos. W per finger and L sit on a 0.01 um grid, no L is shorter than 0.13 um, and the pair runs at L from 0.30 um to 0.50 um.

The pair is 5.76 um by 0.47 um in six fingers on each side. Devices at 0.13 um are the weakest because of the halo implant. A DC run at ss_m40 with 0.475 V on the gate, 0.3 V on the drain and W/L = 8 gave 8.2 uA at L = 0.30 um and 22 uA at L = 0.50 um, so a long channel needs less gate voltage and leaves more room for NTAIL. The pair stops 0.03 um short of the longest channel that the study allows, which together with MN4 sharing its last drain strip with the pair leaves room in the NMOS row for the helper MN15. The tail MN4 is 4.80 um by 0.20 um in five fingers. The replica in BIASGEN is one sixth of MN0 and MN4, with the same lengths, so BIASGEN draws a sixth of a receiver's tail in its replica.

The duty-cycle error moves in opposite directions over temperature, and the two offset cases of the 0.65 V swing set the design. At ss_m40 with VREF moved by -45 mV, MN0 carries the tail just under its threshold, MN4 runs in triode while IN is low, and the mirror charges NOUT late, so the fall of Y is the slow edge. At 125 C and 150 C with VREF moved by +45 mV, 85 mV of input steers only part of the tail, so MN5 pulls NOUT down slowly and the rise of Y is the slow edge. Without a helper no size that fits the cell met both cases after extraction. MN15 adds a pull-down on NOUT that follows IN and does not come from the tail, which speeds the hot case, and that in turn lets the mirror run at a ratio of 1.94 (MP2 of 1.40 um over MP1 of 0.72 um), which speeds the cold case. The sharpening inverter keeps NSH's trip high on NOUT, with MN8 0.45 um by 0.40 um and MP8 0.80 um wide. The output driver, 2.10 um of PMOS in three fingers and 1.20 um of NMOS in two, moves the duty-cycle error by at most 0.15 points between 10 fF and 65 fF.

MN15 costs power and matching. While IN is high it pulls NOUT below NTAIL, MN5 loses its drain voltage and the tail moves over to MN0, so the mirror's output current flows through MN15 for the whole high phase. On the 0.85 V swing, where IN drives MN15 hardest, this raises the receiver's power by about 17 uW at tt_27. At the trip point MN15 already conducts, so its threshold mismatch adds to the receiver's offset. In runs of the 30 mismatch samples at tt_27 on edited copies of the extracted netlist, which are not committed, the standard deviation of the 0.85 V offset was 5.3 mV without MN15 and 13.3 mV with it, and a MN15 of 0.96 um by 0.32 um raised it to 15.1 mV. MP1 sets the mean offset, which is why it is 0.72 um and not wider. MN7, the enable inverter's NMOS, is 0.60 um wide because MN15's current returns through it to VSS.

Both cells keep the kit's cell edges. RXBUF_EN is 27.84 um wide, 105.24 um2, the same as before the redesign, and BIASGEN is 32.64 um wide, 123.38 um2, under the 34 um limit of a row cell. BIASGEN grew from 116.12 um2 for its reference, start-up branch and enable.

Running the study
-----------------

Run the study from the top of the checkout.

.. code-block:: shell

   PYTHONPATH=. .venv/bin/python -m nuswing.study

``make study`` runs the same study. The study first checks the sizes in both CDL files against the limits given in Sizing and stops if a size lies outside them. It then runs each of the six bench decks with ``signoff sim signoff/nuswing.toml BENCH --schematic``, which simulates the schematics at tt_27 and ss_m40. The signoff sim command shortens long lines and prints a figure that a deck measures more than once as a range, so the study reads every figure of each bench from the run log that signoff sim keeps for each corner. It checks each figure that signoff sim prints against that log. It also runs the enable study on the schematics with ngspice decks of its own, because those runs probe MN34 and MN35 by name. The study runs at most four jobs at a time, a job being one bench or one enable run, and ``--workers`` lowers that number. Each ngspice process is held to one thread.

Add ``--pvt`` to run the benches with ``signoff/nuswing_pvt.toml`` and the enable study at all seven corners of the specification. Add ``--extracted`` to run the benches on the netlists extracted from the drawn layouts instead of the schematics. That mode needs the GDS that ``make`` draws, runs no enable runs, and writes to ``build/study_extracted/`` instead of ``build/study/``. ``make study-extracted`` runs it at tt_27 and ss_m40. While you work on one bench, ``signoff sim signoff/nuswing.toml BENCH --schematic`` prints its figures alone.

The study prints ``name = value`` for each figure as its job finishes and writes all of them to ``figures.txt`` in its folder. A bench figure is named CORNER.BENCH.NAME in lower case, for example ``tt_27.rx250.rxbuf_en_s085_dcd_65f_pct``, and the spread over the mismatch samples at tt_27 appears as NAME_sigma. The run logs also hold the intermediate measures of the decks. A name that ends in _least or _greatest holds the least or the greatest value of a measure that a deck repeats in a loop, such as the crossing times ``yrise`` and ``yfall`` of rx250, and is not a figure to report. An enable figure is named CORNER.enable.SWING.GATING.EDGE.OTHERS.NAME, for example ``ss_m40.enable.s085.original.500ps.none.through_charge_fc``. Each enable run keeps its deck and its waveforms in a folder of its own under ``build/study/``.

The study judges nothing. It prints no verdict, and it counts a run as failed only when signoff sim stops with a status other than 0 or 1, when the study cannot read its output or the run log of a corner, when a figure that signoff sim prints is missing from the run log or differs from it, or when an enable run cannot be measured. Status 1 from signoff sim means a missed row, and the study keeps the figures of that run. The study then exits with status 1 if any run failed. To judge the specification, run ``signoff run signoff/nuswing.toml`` at the CI corners or ``make pvt`` at all seven corners.

On four workers, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt`` took 418 s and ``PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt`` took 672 s. Neither run counted a failed run, and each wrote figures of all six benches at all seven corners to its ``figures.txt``. biasgen_dc sets both times, because it counts the disabled supplies from 2 us on.

The study runs these benches.

.. list-table:: Study benches
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - What it measures
   * - biasgen_dc
     - One RXBUF_EN on its own BIASGEN at each swing, EN high and IN at 0 V. The tail current is the supply current of the receiver, and the BIASGEN supply current is the larger of the two swings. With IN clocked at the 0.85 V swing, the bench also counts the supply current of a BIASGEN and a receiver whose enables are both low, and of the same pair with the receiver's EN high under a disabled BIASGEN, over 50 cycles from 2 us on. For that forbidden state it also reports how much of the time the receiver's Y is above half of VDD.
   * - biasgen_start
     - BIASGEN's EN held low until 10 ns, which holds the core at zero current, and then raised. The tail current of a receiver with IN at 0 V and EN high throughout, 1 us after the release.
   * - rx_dc
     - V(NTAIL) with EN high and IN at 0 V. A sweep of IN over VREF plus and minus 100 mV gives the trip point at which Y rises through half of VDD, and a sweep in which Y crosses more than once gives none. At tt_27 the specification also draws 30 mismatch samples.
   * - rx250
     - IN at 250 MHz with a duty cycle of 37.5 % at VREF and 50 ps straight ramps. Each swing has one BIASGEN and six receivers, with 10 fF and with 65 fF on Y at the nominal VREF, and with the same two loads while the receiver's VREF is moved by +45 mV and by -45 mV. BIASGEN stays on the nominal VREF. The 65 fF stand for the inputs of four kit sg13g2_inv_4 cells and 20 fF of wire. The bench measures 10 cycles after 2 cycles of settling.
   * - rx_off
     - The supply current of RXBUF_EN with EN low on the 0.85 V swing, with IN clocked over 10 cycles, with IN held at 0.85 V and with IN held at 0 V.
   * - rx_vref
     - VREF stepped by 10 mV at each swing, with BIASGEN on the same VREF and 10 fF and 65 fF on Y. The window is the range of VREF around the nominal one over which both loads stay free of logic errors with their duty-cycle errors within 5 points.
   * - enable
     - Run by the study alone, on the schematics. One BIASGEN, one running receiver and one receiver whose EN starts to rise at 25.5 ns, 1 ns into a high phase of IN, with 10 fF on each Y. Optionally six more receivers on the same VBIAS, either disabled or running in phase.

The figures follow the definitions of the specification. A delay runs from IN crossing VREF to Y crossing half of VDD, and each delay figure is the largest over the measured cycles. The delay row takes the larger of the rise and the fall delay. The duty-cycle error is the fall delay minus the rise delay, averaged over the cycles, in percent of the period, which equals the high fraction of Y at half of VDD minus that of IN at VREF, in points. A logic error is a cycle in which Y, sampled in the middle of the high and of the low phase of IN, is on the wrong side of half of VDD. The levels are the extremes of Y in percent of VDD. The power is VDD times the average supply current of the receiver with 10 fF on Y, without BIASGEN. The level, logic, delay and duty-cycle rows take the worse of the 10 fF and the 65 fF figure, and the rx_duty_offset rows take the figure of the four shifted runs that is largest in magnitude. Where Y does not rise through half of VDD within the high phase of IN and fall within the low phase, exactly once each way in every cycle, the bench prints no duty-cycle error for that run.

Results at tt_27 and ss_m40
---------------------------

These figures come from ``signoff run signoff/nuswing.toml``, which runs the bench decks on the extracted netlists at the two CI corners and judges every row. ``signoff run signoff/nuswing_pvt.toml`` gives the same figures at these two corners.

.. list-table:: RXBUF_EN on BIASGEN at 250 MHz, 0.85 V swing, extracted netlists, ``signoff run signoff/nuswing.toml``
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure (row)
     - tt_27, 10 fF
     - tt_27, 65 fF
     - ss_m40, 10 fF
     - ss_m40, 65 fF
     - Limit
   * - Rise delay, ps (rx_delay)
     - 386
     - 468
     - 431
     - 555
     - at most 800 ps
   * - Fall delay, ps (rx_delay)
     - 350
     - 429
     - 514
     - 637
     - at most 800 ps
   * - Duty-cycle error (rx_duty)
     - -0.91
     - -0.99
     - +2.08
     - +2.06
     - within 5 points
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -1.46
     - -1.54
     - +0.59
     - +0.57
     - within 5 points
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - -0.15
     - -0.23
     - +4.36
     - +4.34
     - within 5 points
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - Y high, % of VDD (rx_high)
     - 102.6
     - 100.9
     - 104.6
     - 101.3
     - at least 95
   * - Y low, % of VDD (rx_low)
     - -2.19
     - -0.82
     - -4.26
     - -1.18
     - at least -10, at most 5
   * - Power, uW (rx_power, stretch)
     - 38.4
     -
     - 30.5
     -
     - at most 30


.. list-table:: RXBUF_EN on BIASGEN at 250 MHz, 0.65 V swing, extracted netlists, ``signoff run signoff/nuswing.toml``
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure (row)
     - tt_27, 10 fF
     - tt_27, 65 fF
     - ss_m40, 10 fF
     - ss_m40, 65 fF
     - Limit
   * - Rise delay, ps (rx_delay)
     - 502
     - 584
     - 504
     - 628
     - at most 800 ps
   * - Fall delay, ps (rx_delay)
     - 427
     - 506
     - 625
     - 749
     - at most 800 ps
   * - Duty-cycle error (rx_duty)
     - -1.87
     - -1.95
     - +3.04
     - +3.03
     - within 5 points
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -5.25
     - -5.34
     - -1.24
     - -1.26
     - within 5 points
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - +0.16
     - +0.08
     - +7.92
     - +7.90
     - within 5 points
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - Y high, % of VDD (rx_high)
     - 102.5
     - 100.9
     - 104.6
     - 101.3
     - at least 95
   * - Y low, % of VDD (rx_low)
     - -2.20
     - -0.83
     - -4.46
     - -1.20
     - at least -10, at most 5
   * - Power, uW (rx_power, stretch)
     - 38.3
     -
     - 29.9
     -
     - at most 30


The power is measured with 10 fF only. At these two corners the receiver meets every binding row of rx250 at the 0.85 V swing, with the worst duty-cycle error +4.36 points at ss_m40 with VREF moved by -45 mV. At the 0.65 V swing it meets every row except rx_duty_offset_RXBUF_EN_s065, which it misses at both corners, by 0.34 points at tt_27 with +45 mV and by 2.92 points at ss_m40 with -45 mV. It misses the stretch row rx_power at both swings at tt_27.

The DC rows of the CI corners are in `All seven corners`_. Over 30 mismatch samples at tt_27, ``signoff run signoff/nuswing.toml`` puts the three-sigma bounds of the trip point at -3.6 mV and +29.0 mV on the 0.85 V swing, against 45 mV for rx_mismatch_RXBUF_EN_s085.

All seven corners
-----------------

The figures below come from ``signoff run signoff/nuswing_pvt.toml`` on the extracted netlists.

.. list-table:: Bias, trip point and power, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 9 9 9 9 9 9 9 9 9 9 10

   * - Corner
     - Tail, 0.85 V (uA)
     - Tail, 0.65 V (uA)
     - Tail 1 us after EN rises (uA)
     - BIASGEN supply (uA)
     - V(NTAIL), 0.85 V (mV)
     - V(NTAIL), 0.65 V (mV)
     - Trip minus VREF, 0.85 V (mV)
     - Trip minus VREF, 0.65 V (mV)
     - Power, 0.85 V (uW)
     - Power, 0.65 V (uW)
   * - tt_27
     - 23.05
     - 23.05
     - 23.05
     - 8.77
     - 145.2
     - 119.6
     - +12.9
     - +12.9
     - 38.4
     - 38.3
   * - ss_m40
     - 18.40
     - 17.76
     - 18.60
     - 6.85
     - 75.5
     - 51.4
     - +2.9
     - +2.9
     - 30.5
     - 29.9
   * - tt_m40
     - 23.66
     - 23.62
     - 23.33
     - 9.03
     - 116.7
     - 91.0
     - +9.9
     - +9.9
     - 39.2
     - 39.1
   * - tt_125
     - 23.45
     - 23.47
     - 23.44
     - 8.87
     - 187.4
     - 162.1
     - +18.1
     - +18.1
     - 39.5
     - 39.5
   * - ss_27
     - 18.31
     - 18.10
     - 18.43
     - 6.82
     - 104.2
     - 79.5
     - +5.3
     - +5.3
     - 29.1
     - 28.6
   * - ss_125
     - 18.56
     - 18.50
     - 18.54
     - 6.91
     - 148.9
     - 124.2
     - +10.1
     - +10.1
     - 28.8
     - 28.6
   * - ss_150
     - 18.84
     - 18.80
     - 18.86
     - 7.02
     - 160.4
     - 135.7
     - +11.5
     - +11.5
     - 29.1
     - 29.0
   * - Limit
     - 15 to 45
     - 15 to 45
     - 15 to 45
     - at most 15 (stretch)
     -
     - at least 100 (stretch)
     - within 30
     - within 30
     - at most 30 (stretch)
     - at most 30 (stretch)


The tail current spreads 1.33 times over the seven corners, from 17.76 uA at ss_m40 to 23.66 uA at tt_m40, against 2.09 times for the first BIASGEN's PMOS with its gate on VSS. BIASGEN's own supply current is at most 9.03 uA, which meets the 15 uA stretch row. The receiver's power stays between 28.6 uW and 39.5 uW. It misses the 30 uW stretch row at the three corners with the tt process, where the tail of 23 uA alone draws 28 uW, and on the 0.85 V swing also at ss_m40, by 0.5 uW. V(NTAIL) at the 0.65 V swing stays under the 100 mV of the stretch row at ss_m40, tt_m40 and ss_27.

.. list-table:: Worse of 10 fF and 65 fF at 250 MHz, 0.85 V swing, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 10 14 15 16 12 14 19

   * - Corner
     - Delay (ps)
     - Duty-cycle error (points)
     - Offset duty-cycle error (points)
     - Logic errors
     - Y high (% of VDD)
     - Y low (% of VDD)
   * - tt_27
     - 468
     - -0.99
     - -1.54
     - 0
     - 100.9
     - -0.82
   * - ss_m40
     - 637
     - +2.08
     - +4.36
     - 0
     - 101.3
     - -1.18
   * - tt_m40
     - 430
     - -0.54
     - -1.18
     - 0
     - 101.0
     - -0.93
   * - tt_125
     - 503
     - -1.05
     - -1.67
     - 0
     - 100.7
     - -0.65
   * - ss_27
     - 644
     - +1.14
     - +2.73
     - 0
     - 101.1
     - -1.06
   * - ss_125
     - 683
     - -0.86
     - -1.82
     - 0
     - 100.9
     - -0.83
   * - ss_150
     - 692
     - -1.13
     - -2.07
     - 0
     - 100.9
     - -0.78
   * - Limit
     - at most 800
     - within 5
     - within 5
     - at most 0
     - at least 95
     - at least -10, at most 5


.. list-table:: Worse of 10 fF and 65 fF at 250 MHz, 0.65 V swing, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 10 14 15 16 12 14 19

   * - Corner
     - Delay (ps)
     - Duty-cycle error (points)
     - Offset duty-cycle error (points)
     - Logic errors
     - Y high (% of VDD)
     - Y low (% of VDD)
   * - tt_27
     - 584
     - -1.95
     - -5.34
     - 0
     - 100.9
     - -0.83
   * - ss_m40
     - 749
     - +3.04
     - +7.92
     - 0
     - 101.3
     - -1.20
   * - tt_m40
     - 526
     - -0.76
     - -3.62
     - 0
     - 101.0
     - -0.94
   * - tt_125
     - 652
     - -3.37
     - -7.72
     - 0
     - 100.7
     - -0.63
   * - ss_27
     - 743
     - +1.04
     - +4.53
     - 0
     - 101.1
     - -1.08
   * - ss_125
     - 814
     - -2.39
     - -7.07
     - 10
     - 100.9
     - -0.86
   * - ss_150
     - 830
     - -3.01
     - -7.85
     - 10
     - 100.9
     - -0.79
   * - Limit
     - at most 800
     - within 5
     - within 5
     - at most 0
     - at least 95
     - at least -10, at most 5


At the 0.85 V swing the receiver meets every binding rx250 row at all seven corners. At the 0.65 V swing it misses rx_duty_offset_RXBUF_EN_s065 at five corners, and at ss_125 and ss_150 the rise of Y with 65 fF takes 814 ps and 830 ps. That breaks rx_delay_RXBUF_EN_s065 and, because Y then rises after the middle of the input's high phase, rx_logic_RXBUF_EN_s065.

.. list-table:: Disabled states, IN clocked at the 0.85 V swing unless held, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 10 15 17 15 15 14 14

   * - Corner
     - Both disabled (nA, biasgen_off)
     - Receiver on, BIASGEN off (nA, biasgen_off_starved)
     - Starved Y above half of VDD (% of time)
     - RXBUF_EN off, IN clocked (nA)
     - IN held at 0.85 V (nA)
     - IN held at 0 V (nA)
   * - tt_27
     - 0.896
     - 14.4
     - 0.0
     - 3.529
     - 0.582
     - 0.528
   * - ss_m40
     - 0.026
     - 60.2
     - 0.0
     - 0.024
     - 0.013
     - 0.014
   * - tt_m40
     - 0.187
     - 122.6
     - 0.0
     - 0.238
     - 0.096
     - 0.097
   * - tt_125
     - 36.148
     - 11157.0
     - 62.1
     - 41.456
     - 28.518
     - 24.687
   * - ss_27
     - 0.204
     - 0.1
     - 0.0
     - 0.447
     - 0.052
     - 0.048
   * - ss_125
     - 6.896
     - 1968.3
     - 0.0
     - 14.218
     - 4.610
     - 3.940
   * - ss_150
     - 19.093
     - 6683.0
     - 51.2
     - 25.537
     - 12.740
     - 11.008
   * - Limit
     - at most 1000
     - at most 1000 (stretch)
     -
     - at most 1000
     - at most 1000
     - at most 1000


The disabled domain meets biasgen_off at every corner, at most 36.1 nA at tt_125. The forbidden order meets its stretch row at the four colder corners and misses it at the three hot ones, where the starved receiver's leakage drives NOUT and its Y toggles.

.. list-table:: VREF range at 250 MHz with 10 fF and 65 fF on Y, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 12 24 16 24 16

   * - Corner
     - VREF, 0.85 V swing (mV)
     - Width (mV)
     - VREF, 0.65 V swing (mV)
     - Width (mV)
   * - tt_27
     - 410 to 710
     - 300
     - 420 to 550
     - 130
   * - ss_m40
     - 500 to 700
     - 200
     - 500 to 550
     - 50
   * - tt_m40
     - 440 to 730
     - 290
     - 450 to 570
     - 120
   * - tt_125
     - 370 to 690
     - 320
     - 370 to 530
     - 160
   * - ss_27
     - 470 to 660
     - 190
     - 470 to 530
     - 60
   * - ss_125
     - 430 to 590
     - 160
     - none
     - 0
   * - ss_150
     - 410 to 580
     - 170
     - none
     - 0
   * - Limit
     -
     - at least 150 (stretch)
     -
     - at least 100 (stretch)


The VREF range of a swing is the part that every corner shares. At the CI corners that is 0.50 V to 0.70 V on the 0.85 V swing and 0.50 V to 0.55 V on the 0.65 V swing. Over the seven corners it is 0.50 V to 0.58 V on the 0.85 V swing, and the 0.65 V swing has none, because at ss_125 and ss_150 the receiver makes logic errors with 65 fF at the nominal VREF.

Enabling a receiver
-------------------

In the enable runs the second receiver's EN rises in 50 ps. The study counts the input cycles after EN crosses half of VDD until every later cycle of that receiver is correct with its duty-cycle error within the limit of rx_duty_RXBUF_EN_s085. It also reports the number of cycles until the cycle average of NGATE stays within 5 mV of its final value, the charge that the new receiver draws from VBIAS over the 10 cycles from the enable, the VBIAS dip below its average over the three cycles before the enable, and the worst duty-cycle error of the running receiver over the 10 cycles from the one in which EN rises. The enable deck is the study's own and carries 10 fF on each Y, so the running receiver's error before the enable differs from the rx250 figures.

.. list-table:: Enable with one running receiver, EN edge 50 ps, 0.85 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 10 10 13 12 12 10 17 16

   * - Corner
     - VBIAS (mV)
     - Cycles until correct (rx_enable_settle)
     - Cycles until NGATE settles
     - Charge drawn from VBIAS (fC)
     - VBIAS dip (mV)
     - Running receiver, worst duty-cycle error (rx_enable_neighbour)
     - Running receiver before the enable (points)
   * - tt_27
     - 462
     - 0
     - 0
     - 3.1
     - 31.3
     - -2.86
     - -2.47
   * - ss_m40
     - 555
     - 0
     - 3
     - 4.1
     - 24.7
     - -1.04
     - -0.58
   * - tt_m40
     - 504
     - 0
     - 0
     - 3.6
     - 32.1
     - -2.54
     - -2.03
   * - tt_125
     - 398
     - 0
     - 0
     - 2.6
     - 28.6
     - -2.69
     - -2.42
   * - ss_27
     - 514
     - 0
     - 1
     - 3.7
     - 29.4
     - -2.24
     - -1.13
   * - ss_125
     - 448
     - 0
     - 1
     - 3.1
     - 31.3
     - -3.65
     - -2.72
   * - ss_150
     - 431
     - 0
     - 1
     - 3.0
     - 31.2
     - -3.71
     - -2.89
   * - Limit
     -
     - at least 0, at most 4 cycles
     -
     -
     -
     - at least -5, at most 5 points
     -


.. list-table:: Enable with one running receiver, EN edge 50 ps, 0.65 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 10 10 13 12 12 10 17 16

   * - Corner
     - VBIAS (mV)
     - Cycles until correct
     - Cycles until NGATE settles
     - Charge drawn from VBIAS (fC)
     - VBIAS dip (mV)
     - Running receiver, worst duty-cycle error (points)
     - Running receiver before the enable (points)
   * - tt_27
     - 466
     - 0
     - 0
     - 3.1
     - 29.0
     - -3.05
     - -2.56
   * - ss_m40
     - 565
     - 0
     - 4
     - 4.1
     - 25.3
     - +1.30
     - +1.29
   * - tt_m40
     - 508
     - 0
     - 0
     - 3.5
     - 30.4
     - -2.34
     - -1.71
   * - tt_125
     - 402
     - 0
     - 0
     - 2.5
     - 25.4
     - -3.77
     - -3.42
   * - ss_27
     - 519
     - 0
     - 1
     - 3.7
     - 29.1
     - -1.43
     - -0.17
   * - ss_125
     - 452
     - 0
     - 1
     - 3.1
     - 29.4
     - -3.67
     - -2.76
   * - ss_150
     - 435
     - 0
     - 1
     - 2.9
     - 29.0
     - -3.99
     - -3.19
   * - Limit
     -
     -
     -
     -
     -
     -
     -


The new receiver is correct from its first cycle at every corner and both swings. NGATE settles within 3 cycles at ss_m40 on the 0.85 V swing and within 4 cycles on the 0.65 V swing, where VBIAS is highest and MN34 has the least gate drive. The enable moves the running receiver's duty-cycle error by at most 1.27 points, at ss_27 on the 0.65 V swing.

These runs use two receivers, not the eight of the rx_enable bench, which is not written yet. The rx_enable rows apply to the 0.85 V swing only, and the 0.65 V figures are for information. The study judges neither row, but every 0.85 V figure lies inside the limits that the specification sets for them.

Break-before-make enable
~~~~~~~~~~~~~~~~~~~~~~~~

The first plan gated MN34 from EN and MN35 from ENB, so that both conducted for an inverter delay at each EN edge. The study builds that variant from the same CDL with only the two gates moved, and runs it against the NOR gating at ss_m40 on the 0.85 V swing, with EN edges of 500 ps and 2 ns. The charge through MN34 and MN35 together counts, at each instant, the smaller of the two drain currents, so that it holds only current that passes through both switches from VBIAS to VSS. The charge drawn from VBIAS also holds the charge of the MN4 gate.

.. list-table:: Enable gating at ss_m40, 0.85 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - EN and ENB, 500 ps edge
     - NOR pair, 500 ps edge
     - EN and ENB, 2 ns edge
     - NOR pair, 2 ns edge
   * - Charge through MN34 and MN35 together (fC)
     - 0.961
     - 2.33e-08
     - 1.38
     - 2.66e-08
   * - Charge drawn from VBIAS (fC)
     - 5.41
     - 4.07
     - 5.46
     - 3.67
   * - VBIAS dip (mV)
     - 37.9
     - 24.7
     - 32.6
     - 21.3
   * - Running receiver, worst duty-cycle error (points)
     - -1.38
     - -1.02
     - -1.16
     - -0.94
   * - Cycles until correct
     - 0
     - 0
     - 1
     - 1


With EN and ENB on the switches, VBIAS is shorted to VSS through both during the EN edge, and the charge through them grows with the edge time. The NOR pair removes that path and lowers the VBIAS dip at both edges.

Enable beside six other receivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight receivers share one BIASGEN at ss_m40 on the 0.85 V swing, and one of them is enabled with a 500 ps EN edge beside a running one. The other six are either disabled or running in phase on the same IN.

.. list-table:: One enable among eight receivers, ss_m40, 0.85 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Other six disabled
     - Other six running
   * - VBIAS dip (mV)
     - 23.5
     - 22.2
   * - VBIAS ripple (mV)
     - 0.08
     - 0.53
   * - Charge drawn from VBIAS (fC)
     - 4.07
     - 4.06
   * - Running receiver, worst duty-cycle error (points)
     - -0.99
     - -0.92
   * - Cycles until correct
     - 0
     - 0
   * - Cycles until NGATE settles
     - 3
     - 3


Running receivers hold their MN4 gates on VBIAS through MN34, so six of them add capacitance to the node and the dip is smaller, although the ripple is larger. The disabled case is the worse one for the dip, and both stay well inside the rx_enable_neighbour limit.

Rows the receiver misses
------------------------

The present design misses the rows below on the extracted netlists. Each stands in ``signoff/pending`` with its figure.

.. list-table:: Missed rows, extracted netlists
   :header-rows: 1
   :widths: 28 22 50

   * - Row
     - Run
     - Worst figure
   * - rx_duty_offset_RXBUF_EN_s065
     - ``signoff run signoff/nuswing.toml`` and ``make pvt``
     - +7.92 points at ss_m40 with VREF moved by -45 mV, -7.85 points at ss_150 with +45 mV, and outside 5 points at tt_27, tt_125 and ss_125
   * - rx_delay_RXBUF_EN_s065
     - ``make pvt``
     - 830 ps at ss_150 and 814 ps at ss_125, 65 fF
   * - rx_logic_RXBUF_EN_s065
     - ``make pvt``
     - 10 errors at ss_125 and ss_150, 65 fF
   * - rx_power_RXBUF_EN_s085 and s065 (stretch)
     - both
     - 39.5 uW at tt_125
   * - rx_headroom_RXBUF_EN_s065 (stretch)
     - both
     - 51.4 mV at ss_m40
   * - rx_vref_window_s065 (stretch)
     - both
     - 50 mV at ss_m40, none at ss_125 and ss_150
   * - biasgen_off_starved (stretch)
     - ``make pvt``
     - 11157 nA at tt_125

Every miss of a binding row is at the 0.65 V swing, where IN rises only 130 mV above VREF. Two effects set it. At ss_m40, with VREF moved to 0.475 V, MN0 must carry the tail just under its threshold, NTAIL falls below 50 mV, MN4 runs deep in triode and the mirror charges NOUT late. At 125 C and 150 C, with VREF moved to 0.565 V, 85 mV of input steers only part of the tail, so MN5 pulls NOUT down slowly. Extraction adds the drain junctions and wiring on NOUT, ND and NTAIL and moves the two cases out by 0.9 and 3.4 points at the CI corners against the schematic, which meets the row there with margins of 0.59 and 0.46 points.

The sharpening inverter trades one case against the other, so its trip point cannot fix both. A larger tail speeds the hot case but not the cold one. Runs of scratch copies on the schematic and on edited extracted netlists, none of them committed, tried tails 14 %, 25 % and 50 % larger, mirror ratios other than 1.17, a feed-forward capacitor from IN to ND, a cascode on MN5 and pairs of other lengths and widths. None met the row at every corner within the area of 105.2 um2, and the larger tails cost up to 17 uW more. Meeting the row would take a comparator that keeps NOUT from falling onto NTAIL, or a pair too large for the present cell.
