Receiver design
===============

This page describes the schematics of RXBUF_EN and BIASGEN with their sizes, the study that you run while you change them, and the figures of the present design. Every figure on this page comes from the bench decks under ``benches/`` or from the enable runs of the study. Sign-off runs the bench decks on the extracted netlists and judges the specification. The study runs the same decks on the schematics or on the extracted netlists and judges nothing. Each table names the command that made its figures.

The receiver drives the 65 fF of a real load. On the extracted netlists it meets every binding row that its benches measure, at both swings and all seven corners. BIASGEN meets its tail, start-up and biasgen_off rows at every corner and draws 14.0 uA at most. On the five samples of lowest tail out of 200 mismatch samples, the receiver still meets its logic, delay and duty-cycle rows at every corner, as `Tail spread over mismatch`_ shows. `Rows the receiver misses`_ lists the stretch rows that stay open and why.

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
     - 0.72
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


BIASGEN is a replica bias with an enable. Its reference is a self-biased MOS-only current source. MN1 and MN2, seven times wider, set a voltage on RESISTOR that scales with the thermal voltage. MN1 is built as two stacks of two devices, MN1A over MN1B, so that it keeps MN2's channel length and its ratio of seven at four times the gate area. The voltage drives a current through MN3 in triode and MN3B in series, and MN3 takes its gate from the diode MN5, whose source sits on RESISTOR, so the tail falls by only 13 % from -40 C to 125 C at the tt corners. MP1, MP2 and MP3 mirror that current. MP0 copies it into a replica of the receiver's reference branch, MN0 with its gate on VREF above MN4, both one third of the receiver's devices. The replica's tail gate is VBIAS, so a receiver with IN low carries three times the replica current in MN0 and MN4, whether MN4 is saturated or in triode. MN9 is a MOS capacitor on VBIAS.

The core's current depends on the difference of the gate voltages of MN1 and MN2, so their threshold mismatch moves it. MN3's gate drive rises with the current, which makes the current grow faster than that difference and multiplies the mismatch, and it is also what keeps the current flat over temperature. MN3B, always on, and MN5's source on RESISTOR lower that gain, and the larger MN1 and replica cut the mismatch itself. `All seven corners`_ gives the tail at each corner and `Tail spread over mismatch`_ its spread over mismatch.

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
     - 4.00
     - 1
     - reference mirror, into the diode MN1A
   * - MP2
     - sg13_lv_pmos
     - MIRROR
     - MIRROR
     - VDD
     - 0.70
     - 4.00
     - 1
     - reference mirror, diode side
   * - MP3
     - sg13_lv_pmos
     - MIRROR
     - TRIODE
     - VDD
     - 0.50
     - 2.00
     - 1
     - reference mirror, into the triode gate diode MN5
   * - MN1A
     - sg13_lv_nmos
     - DIODE
     - DIODE
     - STACKN
     - 1.92
     - 0.50
     - 2
     - upper half of the diode that sets the gate of MN2
   * - MN1B
     - sg13_lv_nmos
     - DIODE
     - STACKN
     - VSS
     - 1.92
     - 0.50
     - 2
     - lower half of that diode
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
     - MID
     - 0.60
     - 1.36
     - 1
     - triode resistor of the reference
   * - MN3B
     - sg13_lv_nmos
     - VDD
     - MID
     - VSS
     - 0.30
     - 0.50
     - 1
     - always on, in series with MN3
   * - MN5
     - sg13_lv_nmos
     - TRIODE
     - TRIODE
     - RESISTOR
     - 0.30
     - 3.50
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
     - 1.92
     - 0.47
     - 2
     - replica of the receiver's MN0
   * - MN4
     - sg13_lv_nmos
     - VBIAS
     - NTAIL
     - VSS
     - 1.60
     - 0.20
     - 2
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
     - 1.80
     - 1.90
     - 2
     - MOS capacitor on VBIAS, source, drain and body on VSS


Mirror orientation
------------------

The plan puts the mirror's diode on the input side, so that NOUT rises with IN and two inverters give Y. The drawn receiver keeps the diode on the VREF side and uses three inverters. With the diode on the input side, IN at 0 V turns MN5 and the mirror off, NOUT falls onto NTAIL and the tail current stops. The locked rows biasgen_tail_s085, biasgen_tail_s065 and biasgen_startup take the tail with IN at 0 V, and a schematic study of that orientation in a scratch copy of the project, which is not committed, read at most 0.25 uA for them at every corner. The replica bias also relies on MN0 carrying the whole tail with IN low. With the diode on the VREF side both hold.

The plan's review estimated that three inverters after this orientation overrun the 800 ps bound at ss_m40 on the 0.65 V swing. That estimate was for the first comparator. On the extracted netlists the redrawn receiver's delay at ss_m40 is 476 ps on the 0.85 V swing and 599 ps on the 0.65 V swing, both with 65 fF. Over the seven corners the longest delay is 667 ps, at ss_150 on the 0.65 V swing, so the bound holds at every corner.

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
     - The receiver runs on its tail current, 15.7 to 24.6 uA over the seven corners.
   * - high
     - low
     - The receiver's tail is off and Y is low. BIASGEN alone draws its supply current, 8.8 to 14.0 uA.
   * - low
     - low
     - The domain draws leakage only. With IN clocked, biasgen_off runs from 0.242 nA at ss_27 to 48.9 nA at tt_125.
   * - low
     - high
     - The forbidden order. VBIAS is at VSS, so the receiver's tail is off while its enable is on. MN15 does not need VBIAS, so in each high phase of IN it still pulls NOUT, and through MN5 also NTAIL, towards VSS. The receiver keeps switching, and the mirror's current returns to VSS through MN15 instead of the tail. Over 50 cycles from 0.1 us into this state, the supply current runs from 15179 nA at ss_m40 to 21130 nA at tt_27, and Y is above half of VDD for 34.2 % to 36.0 % of the time, against 37.5 % for IN.

If you raise the receiver's EN first, it sits in the forbidden state until BIASGEN's EN rises. The biasgen_start bench runs exactly this order. The receiver's EN is high throughout, BIASGEN's EN rises at 10 ns, and 1 us later the tail reads 15.80 to 24.32 uA over the seven corners, within 1.4 % of the DC tail at the 0.85 V swing. If you lower BIASGEN's EN first, the running receiver falls into the forbidden state at once and its Y is not defined. The receiver's own enable is break-before-make in either direction, so neither order shorts VBIAS to VSS. The figures of the four states come from ``signoff run signoff/nuswing_pvt.toml`` and are listed in `All seven corners`_.

Sizing
------

The sizes were chosen on netlists extracted from the drawn layout at ss_m40, ss_150, tt_125 and tt_27, and then checked at all seven corners, with 10 fF and 65 fF on Y and with the receiver's VREF moved by 45 mV either way. Against the seven-corner run on the extracted netlists, the schematic study reads the 0.65 V offset cases up to 2.1 points too well, at ss_m40 with VREF moved by -45 mV, because the schematic carries no drain junctions or wiring on NOUT, ND and NTAIL. Each size keeps to the limits that ``python -m nuswing.study`` checks before it simulates. W per finger lies between 0.30 um and the height of the template's device band, 0.96 um for sg13_lv_nmos and 0.70 um for sg13_lv_pmos. W per finger and L sit on a 0.01 um grid, no L is shorter than 0.13 um, and the pair runs at L from 0.30 um to 0.50 um.

The pair is 5.76 um by 0.47 um in six fingers on each side. Devices at 0.13 um are the weakest because of the halo implant. A DC run at ss_m40 with 0.475 V on the gate, 0.3 V on the drain and W/L = 8 gave 8.2 uA at L = 0.30 um and 22 uA at L = 0.50 um, so a long channel needs less gate voltage and leaves more room for NTAIL. The pair stops 0.03 um short of the longest channel that the study allows, which together with MN4 sharing its last drain strip with the pair leaves room in the NMOS row for the helper MN15. The tail MN4 is 4.80 um by 0.20 um in five fingers. The replica in BIASGEN is one third of MN0 and MN4, with the same lengths, so BIASGEN draws a third of a receiver's tail in its replica.

The duty-cycle error moves in opposite directions over temperature, and the two offset cases of the 0.65 V swing set the design. At ss_m40 with VREF moved by -45 mV, MN0 carries the tail just under its threshold, MN4 runs in triode while IN is low, and the mirror charges NOUT late, so the fall of Y is the slow edge. At 125 C and 150 C with VREF moved by +45 mV, 85 mV of input steers only part of the tail, so MN5 pulls NOUT down slowly and the rise of Y is the slow edge. Without a helper no size that fits the cell met both cases after extraction. MN15 adds a pull-down on NOUT that follows IN and does not come from the tail, which speeds the hot case, and that in turn lets the mirror run at a ratio of 1.94 (MP2 of 1.40 um over MP1 of 0.72 um), which speeds the cold case. The sharpening inverter keeps NSH's trip high on NOUT, with MN8 0.45 um by 0.40 um and MP8 0.80 um wide. The output driver, 2.10 um of PMOS in three fingers and 1.20 um of NMOS in two, moves the duty-cycle error by at most 0.14 points between 10 fF and 65 fF, the most being at ss_150 in the seven-corner run.

MN15 costs power and matching. While IN is high it pulls NOUT below NTAIL, MN5 loses its drain voltage and the tail moves over to MN0, so the mirror's output current flows through MN15 for the whole high phase. On the 0.85 V swing, where IN drives MN15 hardest, this raised the receiver's power by about 17 uW at tt_27 with the previous BIASGEN. At the trip point MN15 already conducts, so its threshold mismatch adds to the receiver's offset. In runs of the 30 mismatch samples at tt_27 on edited copies of the extracted netlists with the previous BIASGEN, which are not committed, the standard deviation of the 0.85 V offset was 5.3 mV without MN15 and 13.3 mV with it, and a MN15 of 0.96 um by 0.32 um raised it to 15.1 mV. MP1 sets the mean offset, which is why it is 0.72 um and not wider. MN7, the enable inverter's NMOS, is 0.60 um wide because MN15's current returns through it to VSS.

Both cells keep the kit's cell edges. RXBUF_EN is 27.84 um wide, 105.24 um2, the same as before the redesign, and BIASGEN is 33.60 um wide, 127.01 um2, under the 34 um limit of a row cell. BIASGEN grew from 116.12 um2 to 123.38 um2 for its reference, start-up branch and enable, and then to 127.01 um2 for the larger devices that cut its tail spread over mismatch.

Running the study
-----------------

Run the study from the top of the checkout.

.. code-block:: shell

   PYTHONPATH=. .venv/bin/python -m nuswing.study

``make study`` runs the same study. The study first checks the sizes in both CDL files against the limits given in Sizing and stops if a size lies outside them. It then runs each of the six bench decks with ``signoff sim signoff/nuswing.toml BENCH --schematic``, which simulates the schematics at tt_27 and ss_m40. The signoff sim command shortens long lines and prints a figure that a deck measures more than once as a range, so the study reads every figure of each bench from the run log that signoff sim keeps for each corner. It checks each figure that signoff sim prints against that log. It also runs the enable study on the schematics with ngspice decks of its own, because those runs probe MN34 and MN35 by name. The study runs at most four jobs at a time, a job being one bench or one enable run, and ``--workers`` lowers that number. Each ngspice process is held to one thread.

Add ``--pvt`` to run the benches with ``signoff/nuswing_pvt.toml`` and the enable study at all seven corners of the specification. Add ``--extracted`` to run the benches on the netlists extracted from the drawn layouts instead of the schematics. That mode needs the GDS that ``make`` draws, runs no enable runs, and writes to ``build/study_extracted/`` instead of ``build/study/``. ``make study-extracted`` runs it at tt_27 and ss_m40. While you work on one bench, ``signoff sim signoff/nuswing.toml BENCH --schematic`` prints its figures alone.

The study prints ``name = value`` for each figure as its job finishes and writes all of them to ``figures.txt`` in its folder. A bench figure is named CORNER.BENCH.NAME in lower case, for example ``tt_27.rx250.rxbuf_en_s085_dcd_65f_pct``, and the spread over the mismatch samples at tt_27 appears as NAME_sigma. The run logs also hold the intermediate measures of the decks. A name that ends in _least or _greatest holds the least or the greatest value of a measure that a deck repeats in a loop, such as the crossing times ``yrise`` and ``yfall`` of rx250, and is not a figure to report. An enable figure is named CORNER.enable.SWING.GATING.EDGE.OTHERS.NAME, for example ``ss_m40.enable.s085.original.500ps.none.through_charge_fc``. Each enable run keeps its deck and its waveforms in a folder of its own under ``build/study/``.

The study judges nothing. It prints no verdict, and it counts a run as failed only when signoff sim stops with a status other than 0 or 1, when the study cannot read its output or the run log of a corner, when a figure that signoff sim prints is missing from the run log or differs from it, or when an enable run cannot be measured. Status 1 from signoff sim means a missed row, and the study keeps the figures of that run. The study then exits with status 1 if any run failed. To judge the specification, run ``signoff run signoff/nuswing.toml`` at the CI corners or ``make pvt`` at all seven corners.

On four workers, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt`` took 604.5 s. It counted no failed run and wrote figures of all six benches at all seven corners and of the 20 enable runs to its ``figures.txt``. biasgen_dc alone took the whole 604.5 s and so sets the time of the run, because it counts the disabled supplies from 2 us on. The extracted study has not been run on the present BIASGEN. On the previous BIASGEN, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt --workers 1`` took 1558 s on one worker and counted no failed run.

The study runs these benches.

.. list-table:: Study benches
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - What it measures
   * - biasgen_dc
     - One RXBUF_EN on its own BIASGEN at each swing, EN high and IN at 0 V. The tail current is the supply current of the receiver, and the BIASGEN supply current is the larger of the two swings. With IN clocked at the 0.85 V swing, the bench also counts the supply current of a BIASGEN and a receiver whose enables are both low, over 50 cycles from 2 us on in a transient where nothing else switches, and of the same pair with the receiver's EN high under a disabled BIASGEN, over 50 cycles from 0.1 us on in a transient of 0.3 us. The disabled pair's current is still falling at 2 us at 27 C and below, while the forbidden state's has settled by 0.05 us at every corner. For that forbidden state it also reports how much of the time the receiver's Y is above half of VDD.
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
     - 253
     - 335
     - 352
     - 476
     - at most 800 ps
   * - Fall delay, ps (rx_delay)
     - 233
     - 311
     - 344
     - 467
     - at most 800 ps
   * - Duty-cycle error (rx_duty)
     - -0.51
     - -0.61
     - -0.20
     - -0.23
     - within 5 points
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -0.80
     - -0.89
     - -0.87
     - -0.89
     - within 5 points
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - -0.11
     - -0.21
     - +0.92
     - +0.90
     - within 5 points
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - Y high, % of VDD (rx_high)
     - 103.2
     - 101.0
     - 105.1
     - 101.3
     - at least 95
   * - Y low, % of VDD (rx_low)
     - -2.59
     - -0.89
     - -4.45
     - -1.20
     - at least -10, at most 5
   * - Power, uW (rx_power, stretch)
     - 55.4
     -
     - 37.7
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
     - 360
     - 443
     - 475
     - 599
     - at most 800 ps
   * - Fall delay, ps (rx_delay)
     - 303
     - 381
     - 462
     - 585
     - at most 800 ps
   * - Duty-cycle error (rx_duty)
     - -1.44
     - -1.53
     - -0.32
     - -0.34
     - within 5 points
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -2.79
     - -2.88
     - -3.19
     - -3.21
     - within 5 points
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - -0.37
     - -0.46
     - +2.85
     - +2.83
     - within 5 points
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - Y high, % of VDD (rx_high)
     - 103.0
     - 101.0
     - 105.0
     - 101.3
     - at least 95
   * - Y low, % of VDD (rx_low)
     - -2.54
     - -0.88
     - -4.48
     - -1.20
     - at least -10, at most 5
   * - Power, uW (rx_power, stretch)
     - 47.5
     -
     - 32.1
     -
     - at most 30


The power is measured with 10 fF only. At these two corners the receiver meets every binding row of rx250 at both swings. The worst duty-cycle error is +0.92 points at the 0.85 V swing, at ss_m40 with VREF moved by -45 mV, and -3.21 points at the 0.65 V swing, at ss_m40 with VREF moved by +45 mV. The receiver misses the stretch row rx_power at both swings and both corners.

The DC rows of the CI corners are in `All seven corners`_. Over 30 mismatch samples at tt_27, ``signoff run signoff/nuswing.toml`` puts the three-sigma bounds of the trip point at -25.3 mV and +18.3 mV on the 0.85 V swing, against 45 mV for rx_mismatch_RXBUF_EN_s085.

All seven corners
-----------------

The figures below come from ``signoff run signoff/nuswing_pvt.toml`` on the extracted netlists, which measured every bench at all seven corners. biasgen_dc takes the tail currents and BIASGEN's supply current from an operating point ahead of its transients. At ss_m40 that operating point converged only through ngspice's transient fallback.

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
     - 22.93
     - 22.90
     - 22.93
     - 12.97
     - 142.3
     - 116.9
     - -1.5
     - +6.7
     - 55.4
     - 47.5
   * - ss_m40
     - 17.27
     - 16.44
     - 17.04
     - 9.77
     - 75.8
     - 52.1
     - +10.7
     - +17.1
     - 37.7
     - 32.1
   * - tt_m40
     - 24.56
     - 24.43
     - 24.32
     - 13.96
     - 111.0
     - 85.6
     - +6.3
     - +13.7
     - 57.1
     - 48.7
   * - tt_125
     - 21.28
     - 21.27
     - 21.30
     - 11.92
     - 192.7
     - 167.6
     - -14.1
     - -4.9
     - 53.3
     - 46.8
   * - ss_27
     - 16.56
     - 16.35
     - 16.73
     - 9.36
     - 106.1
     - 81.7
     - +4.3
     - +11.9
     - 37.4
     - 31.8
   * - ss_125
     - 15.82
     - 15.78
     - 15.93
     - 8.84
     - 157.0
     - 132.5
     - -7.3
     - +1.7
     - 36.6
     - 31.7
   * - ss_150
     - 15.74
     - 15.71
     - 15.80
     - 8.76
     - 170.7
     - 146.3
     - -10.5
     - -1.3
     - 36.6
     - 31.9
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


The tail current spreads 1.56 times over the seven corners, from 15.71 uA at ss_150 to 24.56 uA at tt_m40, against 2.09 times for the first BIASGEN's PMOS with its gate on VSS. At ss_125 and ss_150 the tail lies less than 0.8 uA above the 15 uA limit. BIASGEN's own supply current is at most 13.96 uA, at tt_m40, under the 15 uA of its stretch row. The receiver's power lies between 31.7 uW and 57.1 uW and misses the 30 uW stretch row at every corner on both swings. At the tt corners the tail of 21.3 to 24.6 uA alone draws 26 to 29 uW, and `Sizing`_ explains what MN15 adds. V(NTAIL) at the 0.65 V swing stays under the 100 mV of the stretch row at ss_m40, tt_m40 and ss_27.

Tail spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The biasgen_mismatch bench draws 200 samples from the kit's mismatch sections at each corner, with seeds 1 to 200, and reads the tails of the 10 fF and 65 fF receivers of each swing from an operating point of the rx250 circuit. The mean, standard deviation and lowest below are taken over both receivers of all 200 samples. The bench then runs rx250 again on the five samples of lowest tail of each swing and takes the worst of their logic errors, delays and duty-cycle errors.

.. list-table:: Tail over 200 mismatch samples, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - Mean, 0.85 V (uA)
     - Standard deviation, 0.85 V (uA)
     - Lowest, 0.85 V (uA)
     - Mean, 0.65 V (uA)
     - Standard deviation, 0.65 V (uA)
     - Lowest, 0.65 V (uA)
   * - tt_27
     - 22.93
     - 3.14
     - 14.25
     - 23.06
     - 2.60
     - 16.65
   * - ss_m40
     - 17.04
     - 2.64
     - 9.63
     - 16.60
     - 1.93
     - 11.70
   * - tt_m40
     - 24.59
     - 3.77
     - 14.38
     - 24.65
     - 3.03
     - 17.09
   * - tt_125
     - 21.26
     - 2.42
     - 14.42
     - 21.37
     - 2.04
     - 16.33
   * - ss_27
     - 16.56
     - 2.38
     - 9.92
     - 16.45
     - 1.86
     - 11.77
   * - ss_125
     - 15.82
     - 1.93
     - 10.41
     - 15.86
     - 1.60
     - 11.90
   * - ss_150
     - 15.73
     - 1.83
     - 10.58
     - 15.78
     - 1.53
     - 11.99


.. list-table:: Worst of the five lowest-tail samples at 250 MHz, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - Logic errors, 0.85 V
     - Delay, 0.85 V (ps)
     - Duty-cycle error, 0.85 V (points)
     - Logic errors, 0.65 V
     - Delay, 0.65 V (ps)
     - Duty-cycle error, 0.65 V (points)
   * - tt_27
     - 0
     - 358
     - -0.95
     - 0
     - 487
     - -2.12
   * - ss_m40
     - 0
     - 517
     - -0.96
     - 0
     - 681
     - -1.60
   * - tt_m40
     - 0
     - 342
     - -0.96
     - 0
     - 473
     - -2.00
   * - tt_125
     - 0
     - 384
     - -0.77
     - 0
     - 498
     - -2.09
   * - ss_27
     - 0
     - 538
     - -1.25
     - 0
     - 700
     - -2.31
   * - ss_125
     - 0
     - 564
     - -1.34
     - 0
     - 713
     - -2.72
   * - ss_150
     - 0
     - 568
     - -1.36
     - 0
     - 713
     - -2.83
   * - Limit
     - at most 0
     - at least 0, at most 800
     - at least -5, at most 5
     - at most 0
     - at least 0, at most 800
     - at least -5, at most 5


The spread is largest at tt_m40, with a standard deviation of 3.77 uA on the 0.85 V swing, and the lowest tail of any sample is 9.63 uA, at ss_m40 on the 0.85 V swing. On the five lowest samples of each swing the receiver makes no logic error at any corner. Its longest delay is 713 ps, at ss_125 and ss_150 on the 0.65 V swing, and its largest duty-cycle error is -2.83 points, at ss_150 on the 0.65 V swing.

Receiver, disabled states and VREF range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
     - 335
     - -0.61
     - -0.89
     - 0
     - 101.0
     - -0.89
   * - ss_m40
     - 476
     - -0.23
     - +0.92
     - 0
     - 101.3
     - -1.20
   * - tt_m40
     - 316
     - -0.53
     - -0.87
     - 0
     - 101.1
     - -0.98
   * - tt_125
     - 363
     - -0.51
     - -0.77
     - 0
     - 100.8
     - -0.72
   * - ss_27
     - 498
     - -0.56
     - -1.02
     - 0
     - 101.2
     - -1.09
   * - ss_125
     - 530
     - -0.79
     - -1.11
     - 0
     - 101.0
     - -0.90
   * - ss_150
     - 536
     - -0.84
     - -1.15
     - 0
     - 101.0
     - -0.85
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
     - 443
     - -1.53
     - -2.88
     - 0
     - 101.0
     - -0.88
   * - ss_m40
     - 599
     - -0.34
     - -3.21
     - 0
     - 101.3
     - -1.20
   * - tt_m40
     - 420
     - -1.25
     - -2.73
     - 0
     - 101.1
     - -0.98
   * - tt_125
     - 472
     - -1.68
     - -3.00
     - 0
     - 100.8
     - -0.70
   * - ss_27
     - 630
     - -1.24
     - -3.57
     - 0
     - 101.2
     - -1.09
   * - ss_125
     - 663
     - -2.15
     - -4.04
     - 0
     - 101.0
     - -0.90
   * - ss_150
     - 667
     - -2.30
     - -4.14
     - 0
     - 100.9
     - -0.84
   * - Limit
     - at most 800
     - within 5
     - within 5
     - at most 0
     - at least 95
     - at least -10, at most 5


The receiver meets every binding rx250 row at both swings and all seven corners. The 0.65 V swing comes closest to the limits at ss_150, with an offset duty-cycle error of -4.14 points with VREF moved by +45 mV and a delay of 667 ps with 65 fF.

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
     - 1.26
     - 21130
     - 35.8
     - 3.09
     - 0.626
     - 0.573
   * - ss_m40
     - 0.373
     - 15179
     - 34.2
     - 1.84
     - 0.0686
     - 0.0710
   * - tt_m40
     - 0.257
     - 20877
     - 35.6
     - 0.224
     - 0.107
     - 0.108
   * - tt_125
     - 48.9
     - 21099
     - 36.0
     - 41.9
     - 29.9
     - 26.1
   * - ss_27
     - 0.242
     - 15690
     - 34.4
     - 0.379
     - 0.0465
     - 0.0423
   * - ss_125
     - 9.85
     - 15902
     - 34.6
     - 13.4
     - 4.76
     - 4.09
   * - ss_150
     - 26.4
     - 15972
     - 34.7
     - 24.9
     - 13.2
     - 11.4
   * - Limit
     - at most 1000
     - at most 1000 (stretch)
     -
     - at most 1000
     - at most 1000
     - at most 1000


RXBUF_EN alone meets rx_off_clocked, rx_off_high and rx_off_low at every corner, at most 41.9 nA at tt_125 with IN clocked. At ss_m40 the operating point that starts the rx_off transient converged only through ngspice's transient fallback, and signoff notes that a node may then be unsettled. The disabled domain meets biasgen_off at every corner, at most 48.9 nA at tt_125. The forbidden order draws 15179 nA to 21130 nA, with Y above half of VDD for 34.2 % to 36.0 % of the time. On the schematics the study reads biasgen_off from 0.196 nA at ss_27 to 48.5 nA at tt_125, and biasgen_off_starved from 14670 nA at ss_m40 to 20610 nA at tt_27. The forbidden order misses its stretch row at every corner, because MN15 keeps the starved receiver switching.

.. list-table:: VREF range at 250 MHz with 10 fF and 65 fF on Y, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 12 24 16 24 16

   * - Corner
     - VREF, 0.85 V swing (mV)
     - Width (mV)
     - VREF, 0.65 V swing (mV)
     - Width (mV)
   * - tt_27
     - 390 to 800
     - 410
     - 380 to 610
     - 230
   * - ss_m40
     - 470 to 800
     - 330
     - 470 to 580
     - 110
   * - tt_m40
     - 420 to 800
     - 380
     - 420 to 600
     - 180
   * - tt_125
     - 330 to 800
     - 470
     - 330 to 610
     - 280
   * - ss_27
     - 430 to 800
     - 370
     - 430 to 570
     - 140
   * - ss_125
     - 380 to 800
     - 420
     - 370 to 570
     - 200
   * - ss_150
     - 360 to 800
     - 440
     - 360 to 570
     - 210
   * - Limit
     -
     - at least 150 (stretch)
     -
     - at least 100 (stretch)


The VREF range of a swing is the part that every corner shares. At the CI corners that is 0.47 V to 0.80 V on the 0.85 V swing and 0.47 V to 0.58 V on the 0.65 V swing. Over the seven corners it is 0.47 V to 0.80 V on the 0.85 V swing and 0.47 V to 0.57 V on the 0.65 V swing. The bench steps VREF no higher than 0.80 V on the 0.85 V swing, so the range of that swing may reach further. Both windows meet their stretch rows at every corner, the narrowest being 330 mV and 110 mV at ss_m40.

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
     - 49.7
     - -1.05
     - -1.07
   * - ss_m40
     - 550
     - 0
     - 2
     - 4.1
     - 55.1
     - -1.64
     - -1.38
   * - tt_m40
     - 507
     - 0
     - 0
     - 3.6
     - 49.3
     - -1.06
     - -1.07
   * - tt_125
     - 390
     - 0
     - 0
     - 2.5
     - 47.0
     - -0.99
     - -1.01
   * - ss_27
     - 507
     - 0
     - 0
     - 3.7
     - 56.2
     - -1.53
     - -1.43
   * - ss_125
     - 435
     - 0
     - 0
     - 3.0
     - 54.7
     - -1.64
     - -1.61
   * - ss_150
     - 415
     - 0
     - 0
     - 2.9
     - 53.5
     - -1.64
     - -1.62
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
     - 40.1
     - -1.67
     - -1.71
   * - ss_m40
     - 558
     - 0
     - 3
     - 4.1
     - 34.2
     - -1.45
     - -1.22
   * - tt_m40
     - 512
     - 0
     - 0
     - 3.6
     - 40.5
     - -1.58
     - -1.59
   * - tt_125
     - 393
     - 0
     - 0
     - 2.4
     - 36.5
     - -1.70
     - -1.73
   * - ss_27
     - 512
     - 0
     - 0
     - 3.6
     - 37.4
     - -1.97
     - -1.74
   * - ss_125
     - 439
     - 0
     - 0
     - 2.9
     - 41.2
     - -2.39
     - -2.35
   * - ss_150
     - 419
     - 0
     - 0
     - 2.8
     - 40.9
     - -2.43
     - -2.41
   * - Limit
     -
     -
     -
     -
     -
     -
     -


The new receiver is correct from its first cycle at every corner and both swings. NGATE settles within 2 cycles at ss_m40 on the 0.85 V swing and within 3 cycles on the 0.65 V swing, where VBIAS is highest and MN34 has the least gate drive. At the other corners the study counts 0 cycles. The enable moves the running receiver's duty-cycle error by at most 0.62 points, at tt_m40 on the 0.65 V swing.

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
     - 0.698
     - 2.32e-08
     - 0.912
     - 2.60e-08
   * - Charge drawn from VBIAS (fC)
     - 5.10
     - 4.03
     - 4.94
     - 3.64
   * - VBIAS dip (mV)
     - 53.4
     - 36.2
     - 30.2
     - 29.8
   * - Running receiver, worst duty-cycle error (points)
     - -1.69
     - -1.59
     - -1.65
     - -1.56
   * - Cycles until correct
     - 0
     - 0
     - 0
     - 0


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
     - 32.9
     - 31.5
   * - VBIAS ripple (mV)
     - 0.27
     - 1.90
   * - Charge drawn from VBIAS (fC)
     - 4.03
     - 4.03
   * - Running receiver, worst duty-cycle error (points)
     - -1.59
     - -1.55
   * - Cycles until correct
     - 0
     - 0
   * - Cycles until NGATE settles
     - 2
     - 2


Running receivers hold their MN4 gates on VBIAS through MN34, so six of them add capacitance to the node and the dip is smaller, although the ripple is larger. The disabled case is the worse one for the dip, and both stay well inside the rx_enable_neighbour limit.

Rows the receiver misses
------------------------

On the extracted netlists the present design meets every binding row that its benches measure. It misses only the stretch rows below, which gate nothing. Each of them is also listed in ``signoff/pending``.

.. list-table:: Missed rows, extracted netlists
   :header-rows: 1
   :widths: 28 22 50

   * - Row
     - Run
     - Worst figure
   * - rx_power_RXBUF_EN_s085 and s065 (stretch)
     - both
     - 57.1 uW at tt_m40 on the 0.85 V swing and 48.7 uW at tt_m40 on the 0.65 V swing, above 30 uW at every corner
   * - rx_headroom_RXBUF_EN_s065 (stretch)
     - both
     - 52.1 mV at ss_m40, and under 100 mV also at ss_27 and tt_m40
   * - biasgen_off_starved (stretch)
     - both
     - 21130 nA at tt_27, and above 15000 nA at every corner

The power is what the tail and MN15 cost. At the tt corners the tail of 21.3 to 24.6 uA alone draws 26 to 29 uW, and MN15 carries the mirror's output current for the whole high phase of IN. MN15 is what holds the 0.65 V offset cases at 125 C and above, as `Sizing`_ explains.

V(NTAIL) falls short at the cold corners because, with VREF at 0.52 V on the 0.65 V swing, MN0 carries the tail close to its threshold and leaves little room for NTAIL.

The forbidden order misses because MN15 does not need VBIAS. Its source is on ENB, which the receiver's own enable holds at VSS, so under a disabled BIASGEN it still pulls NOUT and NTAIL down in each high phase of IN, and the starved receiver switches on the mirror's current. You avoid this state by keeping the order that `Enable and enable order`_ gives.

The rx_enable rows have no bench yet, as `Enabling a receiver`_ says.
