Receiver design
===============

This page describes the schematics of RXBUF_EN and BIASGEN with their sizes, the study that you run while you change them, and the figures of the present design. Every figure on this page comes from the bench decks under ``benches/`` or from the enable runs of the study. Sign-off runs the bench decks on the extracted netlists and judges the specification. The study runs the same decks on the schematics or on the extracted netlists and judges nothing. Each table names the command that made its figures.

The present receiver meets its trip-point, mismatch and off-state rows, and BIASGEN meets its tail and start-up rows. With 10 fF on Y the receiver also keeps every binding 250 MHz figure of the 0.85 V swing inside its limit at all seven corners. With the 65 fF load that the rx250 bench now also puts on Y, it misses most of its 250 MHz rows. `Rows the present receiver misses`_ lists them, and a redesign of the receiver in a later issue is meant to meet them.

Circuit
-------

RXBUF_EN compares IN with VREF in an NMOS pair, MN5 on IN and MN0 on VREF. A PMOS mirror loads the pair. MP1 is diode-connected on the VREF side, and MP2 drives NOUT. When IN is above VREF, MN5 takes the tail current, NOUT falls and the output inverter drives Y high. When IN is below VREF, the mirror pulls NOUT up and Y falls.

The tail device MN4 takes its gate voltage NGATE from VBIAS through the switch MN34. When EN is low, MN35 holds NGATE at VSS and MP6 parks NOUT at VDD, so Y is low. The two switches are driven by a cross-coupled pair of NOR gates, NGON = NOR(ENB, NGOFF) on MN34 and NGOFF = NOR(EN, NGON) on MN35. Neither gate output can rise until the other has fallen, so MN35 releases NGATE before MN34 connects it to VBIAS, and the reverse on disable.

NMOS bodies are on VSS and PMOS bodies on VDD. W is the total width over all fingers.

.. list-table:: RXBUF_EN devices
   :header-rows: 1
   :widths: 8 14 8 8 8 8 8 8 30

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
     - 4.80
     - 0.50
     - 6
     - reference side of the pair
   * - MN5
     - sg13_lv_nmos
     - IN
     - NOUT
     - NTAIL
     - 4.80
     - 0.50
     - 6
     - input side of the pair
   * - MP1
     - sg13_lv_pmos
     - ND
     - ND
     - VDD
     - 0.60
     - 0.30
     - 1
     - mirror, diode side
   * - MP2
     - sg13_lv_pmos
     - ND
     - NOUT
     - VDD
     - 0.70
     - 0.30
     - 1
     - mirror, output side
   * - MN4
     - sg13_lv_nmos
     - NGATE
     - NTAIL
     - VSS
     - 5.70
     - 0.50
     - 6
     - tail current source
   * - MN34
     - sg13_lv_nmos
     - NGON
     - NGATE
     - VBIAS
     - 0.95
     - 0.50
     - 1
     - connects NGATE to VBIAS while enabled
   * - MN35
     - sg13_lv_nmos
     - NGOFF
     - NGATE
     - VSS
     - 0.50
     - 0.13
     - 1
     - holds NGATE at VSS while disabled
   * - MP6
     - sg13_lv_pmos
     - EN
     - NOUT
     - VDD
     - 0.70
     - 0.13
     - 1
     - parks NOUT high while disabled
   * - MP7, MN7
     - inverter
     - EN
     - ENB
     -
     - 0.60, 0.30
     - 0.13
     - 1
     - enable inverter
   * - MP9, MP10, MN9, MN10
     - NOR
     - EN, NGON
     - NGOFF
     -
     - 0.60, 0.60, 0.30, 0.30
     - 0.13
     - 1
     - NGOFF gate, MP9 and MP10 in series through NOFF
   * - MP11, MP12, MN11, MN12
     - NOR
     - ENB, NGOFF
     - NGON
     -
     - 0.60, 0.60, 0.30, 0.30
     - 0.13
     - 1
     - NGON gate, MP11 and MP12 in series through NON
   * - MP8, MN8
     - inverter
     - NOUT
     - Y
     -
     - 0.60, 0.60
     - 0.13
     - 1
     - output inverter

BIASGEN is a replica bias. MP0, with its gate on VSS, sets a reference current into VBIAS. That current flows through a copy of the receiver's reference branch, MN0 with its gate on VREF above MN4. The loop sets the gate of the copy of MN4, which is VBIAS, so that the copy carries the reference current. A receiver with IN low then carries nearly the same current in MN0 and MN4, whether MN4 is saturated or in triode. The reference is not self-biased, so BIASGEN has no start-up circuit. MN9 is a MOS capacitor on VBIAS that keeps VBIAS steady while a receiver is enabled.

.. list-table:: BIASGEN devices
   :header-rows: 1
   :widths: 8 14 8 8 8 8 8 8 30

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MP0
     - sg13_lv_pmos
     - VSS
     - VBIAS
     - VDD
     - 2.20
     - 2.00
     - 2
     - reference current
   * - MN0
     - sg13_lv_nmos
     - VREF
     - VBIAS
     - NTAIL
     - 4.80
     - 0.50
     - 6
     - replica of the receiver's MN0
   * - MN4
     - sg13_lv_nmos
     - VBIAS
     - NTAIL
     - VSS
     - 5.70
     - 0.50
     - 6
     - replica of the receiver's MN4
   * - MN9
     - sg13_lv_nmos
     - VBIAS
     - VSS
     - VSS
     - 7.20
     - 1.90
     - 8
     - MOS capacitor on VBIAS, source, drain and body on VSS

Sizing
------

The sizes were chosen at ss_m40, the design corner, with 10 fF on Y. The runs on this page check them at all seven corners of the specification. Each size keeps to the limits that ``python -m nuswing.study`` checks before it simulates. W per finger lies between 0.30 um and 0.95 um for sg13_lv_nmos and 1.10 um for sg13_lv_pmos, W per finger and L sit on a 0.01 um grid, no L is shorter than 0.13 um, and the pair runs at L from 0.30 um to 0.50 um.

The RXBUF_EN layout sets two rules on these sizes. Devices that share a diffusion strip must be equally wide, because the gate end cap of the narrower one would otherwise run 0.04 um beside the active area of the wider one, closer than the 0.07 um that Gat.d requires (SG13G2 Layout Rules Rev. 0.4, section 5.8). MN7 is therefore 0.30 um wide like MN9, and MP6 is as wide as MP2. The two gate rows of RXBUF_EN sit between its NMOS and PMOS bands, and tap cells in the rows above and below bound the bands from outside, so a finger in RXBUF_EN is at most 0.96 um wide for sg13_lv_nmos and 0.70 um for sg13_lv_pmos. The study checks only the limits given above, so it does not catch a PMOS finger between 0.70 um and 1.10 um in RXBUF_EN. The layout draws MN0, MN5 and MN4 in six fingers each, as the CDL gives them. BIASGEN draws its own bands and keeps only the limits given above.

The pair uses the longest channel allowed, 0.50 um. At ss_m40 the threshold of the shorter devices is higher, so the longest channel leaves the most room for NTAIL with IN low. The replica pair in BIASGEN has the same size as the receiver's pair, and its MN4 the same size as the receiver's MN4.

The duty-cycle error moves in opposite directions with temperature. With 10 fF on Y, the fall of Y, which follows the rise of NOUT, is the slower edge at ss_m40, and the rise of Y is the slower edge at 125 C and 150 C. MP2 was first as wide as MP1, 0.60 um, with MN8 at 0.70 um. The extracted netlist adds the drain and source junctions and the wiring on NOUT and ND. These delay the fall of Y, which follows the rise of NOUT, and they move the duty-cycle error most at ss_m40, as `Results after extraction`_ shows. MP2 is now 0.70 um against 0.60 um for MP1, so the output side of the mirror charges NOUT faster and the systematic offset of the pair shrinks. MN8 at 0.60 um then centres the hot and the cold corners. MP2 and MP6 are at the 0.70 um limit of the PMOS band.

The output inverter was sized for 10 fF. With 65 fF on Y the rise of Y through MP8 is the slower edge at every corner, and the receiver misses most of its 250 MHz rows.

MN9 has 13.68 um2 of gate in eight fingers of 0.90 um by 1.90 um, which lay out more compactly than a few long fingers.

Running the study
-----------------

Run the study from the top of the checkout.

.. code-block:: shell

   PYTHONPATH=. .venv/bin/python -m nuswing.study

``make study`` runs the same study. The study first checks the sizes in both CDL files against the limits given in Sizing and stops if a size lies outside them. It then runs each of the five bench decks with ``signoff sim signoff/nuswing.toml BENCH --schematic``, which simulates the schematics at tt_27 and ss_m40. The signoff sim command shortens long lines and prints a figure that a deck measures more than once as a range, so the study reads every figure of each bench from the run log that signoff sim keeps for each corner. It checks each figure that signoff sim prints against that log. It also runs the enable study on the schematics with ngspice decks of its own, because those runs probe MN34 and MN35 by name. The study runs at most four jobs at a time, a job being one bench or one enable run, and ``--workers`` lowers that number. Each ngspice process is held to one thread.

Add ``--pvt`` to run the benches with ``signoff/nuswing_pvt.toml`` and the enable study at all seven corners of the specification. Add ``--extracted`` to run the benches on the netlists extracted from the drawn layouts instead of the schematics. That mode needs the GDS that ``make`` draws, runs no enable runs, and writes to ``build/study_extracted/`` instead of ``build/study/``. ``make study-extracted`` runs it at tt_27 and ss_m40. While you work on one bench, ``signoff sim signoff/nuswing.toml BENCH --schematic`` prints its figures alone.

The study prints ``name = value`` for each figure as its job finishes and writes all of them to ``figures.txt`` in its folder. A bench figure is named CORNER.BENCH.NAME in lower case, for example ``tt_27.rx250.rxbuf_en_s085_dcd_65f_pct``, and the spread over the mismatch samples at tt_27 appears as NAME_sigma. The run logs also hold the intermediate measures of the decks. A name that ends in _least or _greatest holds the least or the greatest value of a measure that a deck repeats in a loop, such as the crossing times ``yrise`` and ``yfall`` of rx250, and is not a figure to report. An enable figure is named CORNER.enable.SWING.GATING.EDGE.OTHERS.NAME, for example ``ss_m40.enable.s085.original.500ps.none.through_charge_fc``. Each enable run keeps its deck and its waveforms in a folder of its own under ``build/study/``.

The study judges nothing. It prints no verdict, and it counts a run as failed only when signoff sim stops with a status other than 0 or 1, when the study cannot read its output or the run log of a corner, when a figure that signoff sim prints is missing from the run log or differs from it, or when an enable run cannot be measured. Status 1 from signoff sim means a missed row, and the study keeps the figures of that run. The study then exits with status 1 if any run failed. To judge the specification, run ``signoff run signoff/nuswing.toml`` at the CI corners or ``make pvt`` at all seven corners.

On four workers, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt`` took 204 s and ``PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt`` took 221 s. Neither run counted a failed run, and each wrote figures of all five benches at all seven corners to its ``figures.txt``.

The study runs these benches.

.. list-table:: Study benches
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - What it measures
   * - biasgen_dc
     - One RXBUF_EN on its own BIASGEN at each swing, EN high and IN at 0 V. The tail current is the supply current of the receiver, and the BIASGEN supply current is the larger of the two swings. With IN clocked at the 0.85 V swing, the bench also measures the supply current of a BIASGEN and a receiver whose EN is low, and of the same pair with the receiver's EN high. BIASGEN has no enable input yet, so it runs in both cases.
   * - biasgen_start
     - VBIAS held at VSS by a switch until 10 ns and then released. The tail current of a receiver with IN at 0 V, 1 us after the release.
   * - rx_dc
     - V(NTAIL) with EN high and IN at 0 V. A sweep of IN over VREF plus and minus 100 mV gives the trip point at which Y rises through half of VDD, and a sweep in which Y crosses more than once gives none. At tt_27 the specification also draws 30 mismatch samples.
   * - rx250
     - IN at 250 MHz with a duty cycle of 37.5 % at VREF and 50 ps straight ramps. Each swing has one BIASGEN and six receivers, with 10 fF and with 65 fF on Y at the nominal VREF, and with the same two loads while the receiver's VREF is moved by +45 mV and by -45 mV. BIASGEN stays on the nominal VREF. The 65 fF stand for the inputs of four kit sg13g2_inv_4 cells and 20 fF of wire. The bench measures 10 cycles after 2 cycles of settling.
   * - rx_off
     - The supply current of RXBUF_EN with EN low on the 0.85 V swing, with IN clocked over 10 cycles, with IN held at 0.85 V and with IN held at 0 V.
   * - enable
     - Run by the study alone, on the schematics. One BIASGEN, one running receiver and one receiver whose EN starts to rise at 25.5 ns, 1 ns into a high phase of IN, with 10 fF on each Y. Optionally six more receivers on the same VBIAS, either disabled or running in phase.

The figures follow the definitions of the specification. A delay runs from IN crossing VREF to Y crossing half of VDD, and each delay figure is the largest over the measured cycles. The delay row takes the larger of the rise and the fall delay. The duty-cycle error is the fall delay minus the rise delay, averaged over the cycles, in percent of the period, which equals the high fraction of Y at half of VDD minus that of IN at VREF, in points. A logic error is a cycle in which Y, sampled in the middle of the high and of the low phase of IN, is on the wrong side of half of VDD. The levels are the extremes of Y in percent of VDD. The power is VDD times the average supply current of the receiver with 10 fF on Y, without BIASGEN. The level, logic, delay and duty-cycle rows take the worse of the 10 fF and the 65 fF figure, and the rx_duty_offset rows take the figure of the four shifted runs that is largest in magnitude. Where Y does not rise through half of VDD within the high phase of IN and fall within the low phase, exactly once each way in every cycle, the bench prints no duty-cycle error for that run.

Results at tt_27 and ss_m40
---------------------------

These figures come from ``signoff run signoff/nuswing.toml``, which runs the bench decks on the extracted netlists at the two CI corners and judges every row. ``signoff run signoff/nuswing_pvt.toml`` gives the same figures at these two corners. The DC figures at these corners are in `Bias at all seven corners`_, and the off-state currents and the schematic 250 MHz figures are in `Results after extraction`_.

.. list-table:: RXBUF_EN on BIASGEN at 250 MHz, 0.85 V swing, extracted netlists, ``signoff run signoff/nuswing.toml``
   :header-rows: 1
   :widths: 30 13 13 13 13 18

   * - Figure (row)
     - tt_27, 10 fF
     - tt_27, 65 fF
     - ss_m40, 10 fF
     - ss_m40, 65 fF
     - Limit
   * - Rise delay, ps (rx_delay)
     - 318
     - 757
     - 341
     - 918
     - at least 0, at most 800 ps
   * - Fall delay, ps (rx_delay)
     - 302
     - 473
     - 429
     - 641
     - at least 0, at most 800 ps
   * - Duty-cycle error (rx_duty)
     - -0.41
     - -7.11
     - +2.20
     - -6.95
     - at least -5, at most 5 points
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -0.79
     - -8.64
     - +1.10
     - -10.70
     - at least -5, at most 5 points
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - +0.37
     - -5.45
     - +4.92
     - -2.11
     - at least -5, at most 5 points
   * - Logic errors (rx_logic)
     - 0
     - 10
     - 0
     - 10
     - at most 0
   * - Y high (rx_high)
     - 101.1
     - 97.4
     - 101.8
     - 90.9
     - at least 95 % of VDD
   * - Y low (rx_low)
     - -0.69
     - -0.32
     - -2.13
     - -0.52
     - at least -10, at most 5 % of VDD
   * - Power, uW (rx_power, stretch)
     - 44.6
     -
     - 32.4
     -
     - at least 0, at most 30 uW

.. list-table:: RXBUF_EN on BIASGEN at 250 MHz, 0.65 V swing, extracted netlists, ``signoff run signoff/nuswing.toml``
   :header-rows: 1
   :widths: 30 13 13 13 13 18

   * - Figure (row)
     - tt_27, 10 fF
     - tt_27, 65 fF
     - ss_m40, 10 fF
     - ss_m40, 65 fF
     - Limit
   * - Rise delay, ps (rx_delay)
     - 347
     - 753
     - 316
     - 852
     - at least 0, at most 800 ps
   * - Fall delay, ps (rx_delay)
     - 316
     - 490
     - 469
     - 696
     - at least 0, at most 800 ps
   * - Duty-cycle error (rx_duty)
     - -0.79
     - -6.56
     - +3.81
     - -3.90
     - at least -5, at most 5 points
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -3.16
     - -10.74
     - +0.52
     - -10.15
     - at least -5, at most 5 points
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - +1.46
     - -3.14
     - +9.84
     - +4.38
     - at least -5, at most 5 points
   * - Logic errors (rx_logic)
     - 0
     - 10
     - 0
     - 10
     - at most 0
   * - Y high (rx_high)
     - 100.9
     - 97.5
     - 101.6
     - 93.3
     - at least 95 % of VDD
   * - Y low (rx_low)
     - -0.45
     - -0.26
     - -1.85
     - -0.49
     - at least -10, at most 5 % of VDD
   * - Power, uW (rx_power, stretch)
     - 46.0
     -
     - 33.2
     -
     - at least 0, at most 30 uW

The power is measured with 10 fF only. At these two corners the run meets rx_low at both swings. It misses rx_high, rx_logic, rx_duty, rx_duty_offset and rx_delay at both swings, and the stretch row rx_power. With 10 fF alone, only the duty-cycle error at ss_m40 on the 0.65 V swing with VREF moved by -45 mV and the power, a stretch row, lie outside their limits. All other misses come from the 65 fF load.

With 65 fF at tt_27, Y rises later than the middle of the input's high phase, which lies 750 ps after IN crosses VREF. Every one of the 10 cycles therefore counts as a logic error, although the delay at tt_27 stays inside its limit.

Bias at all seven corners
-------------------------

The tail target covers every corner of the specification. The figures below come from ``signoff run signoff/nuswing_pvt.toml`` on the extracted netlists. ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt`` prints the same tail currents, BIASGEN supply currents, V(NTAIL) and trip points on the schematics to the digits it shows. The start-up tail differs slightly and is compared in `Results after extraction`_.

.. list-table:: Bias and trip point, EN high, IN at 0 V, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 10 10 10 10 12 10 10 14 14

   * - Corner
     - Tail, 0.85 V (uA)
     - Tail, 0.65 V (uA)
     - Tail 1 us after start-up (uA)
     - BIASGEN supply (uA)
     - V(NTAIL), 0.85 V (mV)
     - V(NTAIL), 0.65 V (mV)
     - Trip point minus VREF, 0.85 V (mV)
     - Trip point minus VREF, 0.65 V (mV)
   * - tt_27
     - 31.05
     - 30.63
     - 31.08
     - 32.81
     - 92.1
     - 71.1
     - -1.8
     - -2.3
   * - ss_m40
     - 22.32
     - 20.93
     - 22.53
     - 25.46
     - 43.9
     - 24.1
     - -6.4
     - -6.7
   * - tt_m40
     - 35.49
     - 34.39
     - 35.34
     - 38.16
     - 66.3
     - 44.5
     - -3.4
     - -4.0
   * - tt_125
     - 26.68
     - 26.62
     - 26.71
     - 27.90
     - 129.3
     - 110.6
     - +1.3
     - +1.2
   * - ss_27
     - 19.77
     - 19.33
     - 19.81
     - 21.80
     - 70.1
     - 50.6
     - -5.6
     - -5.9
   * - ss_125
     - 17.37
     - 17.29
     - 17.35
     - 18.81
     - 107.0
     - 90.5
     - -4.0
     - -3.7
   * - ss_150
     - 17.00
     - 16.96
     - 16.98
     - 18.38
     - 116.1
     - 100.4
     - -3.7
     - -3.0
   * - Limit
     - at least 15, at most 45
     - at least 15, at most 45
     - at least 15, at most 45
     - at most 15 (stretch)
     -
     - at least 100 (stretch)
     - at least -30, at most 30
     - at least -30, at most 30

The tail currents, the start-up tail and the trip points meet their rows at every corner. Over 30 mismatch samples at tt_27 the run puts the three-sigma bounds of the trip point at -13.0 mV and +11.4 mV on the 0.85 V swing, which meets rx_mismatch_RXBUF_EN_s085.

V(NTAIL) at the 0.65 V swing stays under 100 mV at every corner except tt_125 and ss_150, so the stretch row rx_headroom_RXBUF_EN_s065 is missed at the other five. MN0 must carry the whole tail with VREF at 0.52 V, close to its threshold at ss_m40. A wider pair or a smaller tail raises V(NTAIL) only slowly, and both cost speed or tail current at the hot corners.

BIASGEN runs its replica at the full tail current, so its own supply current exceeds the stretch row biasgen_supply at every corner. BIASGEN has no enable input yet and keeps running while the receivers' EN is low, so biasgen_dc also misses biasgen_off and the stretch row biasgen_off_starved at every corner. `Rows the present receiver misses`_ gives their figures.

Enabling a receiver
-------------------

In the enable runs the second receiver's EN rises in 50 ps. The study counts the input cycles after EN crosses half of VDD until every later cycle of that receiver is correct with its duty-cycle error within the limit of rx_duty_RXBUF_EN_s085. It also reports the number of cycles until the cycle average of NGATE stays within 5 mV of its final value, the charge that the new receiver draws from VBIAS over the 10 cycles from the enable, the VBIAS dip below its average over the three cycles before the enable, and the worst duty-cycle error of the running receiver over the 10 cycles from the one in which EN rises. VBIAS in the tables is that average. The study measures all of these from the waveforms itself.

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
     - 441
     - 0
     - 0
     - 5.2
     - 17.4
     - -1.52
     - -1.47
   * - ss_m40
     - 526
     - 0
     - 0
     - 7.7
     - 22.4
     - +0.36
     - +0.35
   * - tt_m40
     - 487
     - 0
     - 0
     - 6.5
     - 19.8
     - -0.66
     - -0.60
   * - tt_125
     - 377
     - 0
     - 0
     - 4.0
     - 14.7
     - -2.24
     - -2.16
   * - ss_27
     - 468
     - 0
     - 0
     - 6.1
     - 20.3
     - -2.45
     - -2.08
   * - ss_125
     - 398
     - 0
     - 0
     - 4.7
     - 17.8
     - -3.92
     - -3.57
   * - ss_150
     - 380
     - 0
     - 0
     - 4.4
     - 16.9
     - -4.06
     - -3.71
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
     - 456
     - 0
     - 0
     - 5.7
     - 18.4
     - -1.33
     - -1.22
   * - ss_m40
     - 581
     - 0
     - 1
     - 9.8
     - 28.6
     - +2.26
     - +2.25
   * - tt_m40
     - 519
     - 0
     - 0
     - 7.7
     - 23.5
     - +0.41
     - +0.26
   * - tt_125
     - 386
     - 0
     - 0
     - 4.0
     - 14.1
     - -3.16
     - -3.06
   * - ss_27
     - 488
     - 0
     - 0
     - 6.8
     - 21.6
     - -0.82
     - -0.40
   * - ss_125
     - 406
     - 0
     - 0
     - 4.8
     - 17.1
     - -3.91
     - -3.53
   * - ss_150
     - 387
     - 0
     - 0
     - 4.4
     - 16.0
     - -4.45
     - -4.08

The new receiver is correct from its first cycle at every corner and both swings, and NGATE settles within one cycle. The enable moves the running receiver's duty-cycle error by at most 0.49 points, at ss_m40 on the 0.85 V swing, so the worst error of the running receiver mostly follows its own error before the enable, which is largest at ss_150.

These runs use two receivers, not the eight of the rx_enable bench, which is not written yet. The rx_enable rows apply to the 0.85 V swing only, and the 0.65 V figures are for information. The study judges neither row, but every 0.85 V figure lies inside the limits that the specification sets for them.

Make-before-break enable (issue 4, case 1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The original plan gated MN34 from EN and MN35 from ENB, so that both conducted for an inverter delay at each EN edge. The study builds that variant from the same CDL with only the two gates moved, and runs it against the NOR gating at ss_m40 on the 0.85 V swing, with EN edges of 500 ps and 2 ns. The charge through MN34 and MN35 together counts, at each instant, the smaller of the two drain currents, so that it holds only current that passes through both switches from VBIAS to VSS. The charge drawn from VBIAS also holds the charge of the MN4 gate.

.. list-table:: Enable gating at ss_m40, 0.85 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - EN to MN34, 500 ps
     - NOR pair, 500 ps
     - EN to MN34, 2 ns
     - NOR pair, 2 ns
   * - Charge through MN34 and MN35 together (fC)
     - 3.23
     - 1e-07
     - 6.15
     - 3e-07
   * - Charge drawn from VBIAS (fC)
     - 11.4
     - 7.7
     - 13.9
     - 7.2
   * - VBIAS dip (mV)
     - 34.3
     - 21.6
     - 33.7
     - 19.8
   * - Running receiver, worst duty-cycle error (points)
     - -0.37
     - +0.35
     - -1.24
     - -0.65
   * - Largest change from its value before the enable (points)
     - -0.72
     - -0.60
     - -1.59
     - -1.00
   * - Cycles until the new receiver is correct
     - 0
     - 0
     - 0
     - 0

The case held. With the original gating, VBIAS is shorted to VSS through both switches during the EN edge, and the charge through them grows with the edge time. The NOR pair removes that path and lowers the VBIAS dip at both edges. With two receivers on the present BIASGEN, the NOR pair also moves the running receiver's duty-cycle error less than the original gating at both edges.

Enable beside six other receivers (issue 4, case 3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight receivers share one BIASGEN at ss_m40 on the 0.85 V swing, and one of them is enabled with a 500 ps EN edge beside a running one. The other six are either disabled or running in phase on the same IN.

.. list-table:: One enable among eight receivers, ss_m40, 0.85 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Six disabled
     - Six running in phase
   * - VBIAS ripple before the enable (mV)
     - 1.3
     - 7.3
   * - VBIAS dip (mV)
     - 21.2
     - 18.1
   * - Running receiver, worst duty-cycle error (points)
     - +0.35
     - +0.31
   * - Largest change from its value before the enable (points)
     - -0.60
     - -0.48

Running receivers hold their MN4 gates on VBIAS through MN34, so six of them add capacitance to the node and the dip is smaller, although the ripple is larger. In these runs the disabled case is the worse one for the dip, as the case predicted. Both stay well inside the rx_enable_neighbour limit.

Transient figures at every corner
---------------------------------

``signoff run signoff/nuswing_pvt.toml`` runs the same decks on the extracted netlists at all seven corners. Its figures at tt_27 and ss_m40 equal those in `Results at tt_27 and ss_m40`_, so the tables below give the five other corners against the same limits. The delay is the larger of the rise and the fall delay. The schematic figures at the same corners follow the extracted ones, and `Results after extraction`_ compares the two.

.. list-table:: 250 MHz figures at the other five corners, 0.85 V swing, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 11 12 12 13 13 13 12 12

   * - Corner
     - Delay, 10 fF (ps)
     - Delay, 65 fF (ps)
     - Duty-cycle error, 10 fF (points)
     - Duty-cycle error, 65 fF (points)
     - Y high, 65 fF (% of VDD)
     - Logic errors, 65 fF
     - Power, 10 fF (uW)
   * - tt_m40
     - 274
     - 629
     - +0.45
     - -4.70
     - 99.2
     - 0
     - 52.0
   * - tt_125
     - 388
     - 903
     - -1.19
     - -9.61
     - 93.7
     - 10
     - 38.6
   * - ss_27
     - 472
     - 1172
     - -0.23
     - -13.72
     - 81.2
     - 10
     - 27.4
   * - ss_125
     - 578
     - 1420
     - -1.84
     - -19.98
     - 72.5
     - 10
     - 23.8
   * - ss_150
     - 593
     - 1462
     - -2.04
     - -21.00
     - 71.2
     - 10
     - 23.4

.. list-table:: 250 MHz figures at the other five corners, 0.65 V swing, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 11 12 12 13 13 13 12 12

   * - Corner
     - Delay, 10 fF (ps)
     - Delay, 65 fF (ps)
     - Duty-cycle error, 10 fF (points)
     - Duty-cycle error, 65 fF (points)
     - Y high, 65 fF (% of VDD)
     - Logic errors, 65 fF
     - Power, 10 fF (uW)
   * - tt_m40
     - 294
     - 603
     - +0.93
     - -3.47
     - 99.4
     - 0
     - 54.1
   * - tt_125
     - 466
     - 952
     - -3.03
     - -10.78
     - 92.1
     - 10
     - 39.4
   * - ss_27
     - 484
     - 1100
     - +0.70
     - -11.00
     - 83.2
     - 10
     - 28.4
   * - ss_125
     - 633
     - 1421
     - -3.05
     - -20.38
     - 69.3
     - 10
     - 24.3
   * - ss_150
     - 664
     - 1484
     - -3.73
     - -22.29
     - 66.8
     - 10
     - 23.8

.. list-table:: Duty-cycle error with VREF moved, other five corners, extracted netlists, ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 11 11 11 11 11 11 11 11 12

   * - Corner
     - 0.85 V, +45 mV, 10 fF
     - 0.85 V, +45 mV, 65 fF
     - 0.85 V, -45 mV, 10 fF
     - 0.85 V, -45 mV, 65 fF
     - 0.65 V, +45 mV, 10 fF
     - 0.65 V, +45 mV, 65 fF
     - 0.65 V, -45 mV, 10 fF
     - 0.65 V, -45 mV, 65 fF
   * - tt_m40
     - -0.09
     - -6.21
     - +1.56
     - -2.80
     - -1.19
     - -6.86
     - +3.53
     - +0.10
   * - tt_125
     - -1.49
     - -11.29
     - -0.68
     - -8.10
     - -5.88
     - -16.35
     - -0.90
     - -7.08
   * - ss_27
     - -0.82
     - -17.75
     - +1.34
     - -9.46
     - -2.52
     - -18.95
     - +4.71
     - -3.80
   * - ss_125
     - -2.02
     - none
     - -1.22
     - -16.44
     - -6.39
     - none
     - -0.19
     - -13.21
   * - ss_150
     - -2.18
     - none
     - -1.56
     - -17.58
     - -7.09
     - none
     - -1.02
     - -15.06

With 10 fF on Y no logic error occurs at any corner, Y high reaches at least 100.7 % of VDD, and the delays and the duty-cycle errors at the nominal VREF stay inside their limits. The low level of Y stays inside its limit at every corner and load. With 65 fF the rise of Y is the slow edge at every corner, and the slow corners suffer most. At ss_125 and ss_150, in the +45 mV run with 65 fF, Y rises through half of VDD only after IN has fallen back through VREF, so the bench prints no duty-cycle error for that run (none in the table). The seven-corner run therefore reports rx_duty_offset_RXBUF_EN_s085 and rx_duty_offset_RXBUF_EN_s065 as not measured. The CI run judges both rows at tt_27 and ss_m40.

On the schematics, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt`` gives the figures below at the same five corners.

.. list-table:: 250 MHz figures at the other five corners, 0.85 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 11 12 12 13 13 13 12 12

   * - Corner
     - Delay, 10 fF (ps)
     - Delay, 65 fF (ps)
     - Duty-cycle error, 10 fF (points)
     - Duty-cycle error, 65 fF (points)
     - Y high, 65 fF (% of VDD)
     - Logic errors, 65 fF
     - Power, 10 fF (uW)
   * - tt_m40
     - 241
     - 612
     - -0.54
     - -5.91
     - 99.3
     - 0
     - 51.8
   * - tt_125
     - 363
     - 872
     - -2.09
     - -10.77
     - 93.7
     - 10
     - 38.4
   * - ss_27
     - 444
     - 1140
     - -2.01
     - -15.84
     - 80.9
     - 10
     - 27.1
   * - ss_125
     - 543
     - 1378
     - -3.45
     - -21.90
     - 72.0
     - 10
     - 23.6
   * - ss_150
     - 557
     - 1418
     - -3.61
     - -22.86
     - 70.7
     - 10
     - 23.2

.. list-table:: 250 MHz figures at the other five corners, 0.65 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 11 12 12 13 13 13 12 12

   * - Corner
     - Delay, 10 fF (ps)
     - Delay, 65 fF (ps)
     - Duty-cycle error, 10 fF (points)
     - Duty-cycle error, 65 fF (points)
     - Y high, 65 fF (% of VDD)
     - Logic errors, 65 fF
     - Power, 10 fF (uW)
   * - tt_m40
     - 237
     - 573
     - +0.25
     - -4.43
     - 99.6
     - 0
     - 53.8
   * - tt_125
     - 407
     - 890
     - -3.01
     - -11.05
     - 93.0
     - 10
     - 39.1
   * - ss_27
     - 403
     - 1047
     - -0.45
     - -12.44
     - 84.0
     - 10
     - 28.1
   * - ss_125
     - 556
     - 1343
     - -3.51
     - -20.89
     - 70.9
     - 10
     - 24.1
   * - ss_150
     - 583
     - 1401
     - -4.05
     - -22.57
     - 68.6
     - 10
     - 23.6

.. list-table:: Duty-cycle error with VREF moved, other five corners, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 11 11 11 11 11 11 11 11 12

   * - Corner
     - 0.85 V, +45 mV, 10 fF
     - 0.85 V, +45 mV, 65 fF
     - 0.85 V, -45 mV, 10 fF
     - 0.85 V, -45 mV, 65 fF
     - 0.65 V, +45 mV, 10 fF
     - 0.65 V, +45 mV, 65 fF
     - 0.65 V, -45 mV, 10 fF
     - 0.65 V, -45 mV, 65 fF
   * - tt_m40
     - -0.87
     - -7.19
     - +0.14
     - -4.49
     - -1.35
     - -7.23
     - +2.17
     - -1.65
   * - tt_125
     - -2.21
     - -12.32
     - -1.80
     - -9.46
     - -5.25
     - -15.81
     - -1.42
     - -7.97
   * - ss_27
     - -2.29
     - -19.51
     - -1.10
     - -12.33
     - -2.86
     - -19.28
     - +2.43
     - -6.64
   * - ss_125
     - -3.41
     - -25.61
     - -3.18
     - -18.70
     - -6.10
     - none
     - -1.44
     - -14.82
   * - ss_150
     - -3.53
     - none
     - -3.43
     - -19.73
     - -6.68
     - none
     - -2.07
     - -16.40

On the schematics too, no logic error occurs with 10 fF on Y at any corner, and the low level of Y stays inside its limit at every corner and load. The bench prints no duty-cycle error for the +45 mV run with 65 fF at ss_150 on the 0.85 V swing and at ss_125 and ss_150 on the 0.65 V swing (none in the table). At ss_125 on the 0.85 V swing it prints one on the schematic, unlike on the extracted netlist.

Rows the present receiver misses
--------------------------------

The present design misses the rows below in ``signoff run signoff/nuswing.toml`` and ``signoff run signoff/nuswing_pvt.toml``, on the extracted netlists. A redesign of the receiver in a later issue is meant to meet the receiver rows. BIASGEN has no enable input yet and runs its replica at the full tail current, and a redesign of BIASGEN is meant to meet its three rows.

.. list-table:: Missed rows, extracted netlists, ``signoff run signoff/nuswing.toml`` and ``signoff run signoff/nuswing_pvt.toml``
   :header-rows: 1
   :widths: 30 36 34

   * - Row
     - Corners at which it is missed
     - Worst figure
   * - rx_high_RXBUF_EN_s085
     - ss_m40, tt_125, ss_27, ss_125, ss_150
     - 71.2 % of VDD at ss_150, 65 fF
   * - rx_high_RXBUF_EN_s065
     - ss_m40, tt_125, ss_27, ss_125, ss_150
     - 66.8 % of VDD at ss_150, 65 fF
   * - rx_logic_RXBUF_EN_s085
     - every corner except tt_m40
     - 10 errors, 65 fF
   * - rx_logic_RXBUF_EN_s065
     - every corner except tt_m40
     - 10 errors, 65 fF
   * - rx_duty_RXBUF_EN_s085
     - every corner except tt_m40
     - -21.00 points at ss_150, 65 fF
   * - rx_duty_RXBUF_EN_s065
     - tt_27, tt_125, ss_27, ss_125, ss_150
     - -22.29 points at ss_150, 65 fF
   * - rx_duty_offset_RXBUF_EN_s085
     - tt_27, ss_m40, tt_m40, tt_125, ss_27, not measured at ss_125 and ss_150
     - -17.75 points at ss_27, 65 fF, VREF +45 mV
   * - rx_duty_offset_RXBUF_EN_s065
     - tt_27, ss_m40, tt_m40, tt_125, ss_27, not measured at ss_125 and ss_150
     - -18.95 points at ss_27, 65 fF, VREF +45 mV
   * - rx_delay_RXBUF_EN_s085
     - ss_m40, tt_125, ss_27, ss_125, ss_150
     - 1462 ps at ss_150, 65 fF
   * - rx_delay_RXBUF_EN_s065
     - ss_m40, tt_125, ss_27, ss_125, ss_150
     - 1484 ps at ss_150, 65 fF
   * - rx_power_RXBUF_EN_s085 (stretch)
     - tt_27, ss_m40, tt_m40, tt_125
     - 52.0 uW at tt_m40, 10 fF
   * - rx_power_RXBUF_EN_s065 (stretch)
     - tt_27, ss_m40, tt_m40, tt_125
     - 54.1 uW at tt_m40, 10 fF
   * - rx_headroom_RXBUF_EN_s065 (stretch)
     - tt_27, ss_m40, tt_m40, ss_27, ss_125
     - 24.1 mV at ss_m40
   * - biasgen_supply (stretch)
     - every corner
     - 38.16 uA at tt_m40
   * - biasgen_off
     - every corner
     - 38165 nA at tt_m40
   * - biasgen_off_starved (stretch)
     - every corner
     - 78224 nA at tt_m40

The rx_duty_offset rows are missed with 10 fF as well. On the 0.65 V swing the duty-cycle error with 10 fF leaves its limit at ss_m40 with VREF moved by -45 mV and at tt_125, ss_125 and ss_150 with VREF moved by +45 mV. Every other row of RXBUF_EN and BIASGEN that these runs judge is met. They are the tail and start-up rows of BIASGEN, the trip-point and mismatch rows, rx_low at both swings and the three off-state rows.

Results after extraction
------------------------

Sign-off judges the netlists that it extracts from the drawn layouts. These netlists carry the drain and source junctions and the wiring capacitance, and no wiring resistance. To see what extraction changes, compare the two study runs, which simulate the same decks on the schematics and on the extracted netlists.

.. code-block:: shell

   PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt
   PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt

Since the extracted netlists add no resistance, the two runs print the same tail currents, BIASGEN supply currents, V(NTAIL) and trip points, and these equal the figures of ``signoff run signoff/nuswing_pvt.toml`` in `Bias at all seven corners`_. The start-up tail and the off-state currents differ, as the table below shows with the digits that the study prints. The extracted figures in it equal those of ``signoff run signoff/nuswing_pvt.toml``.

.. list-table:: Start-up tail and off-state supply current, schematic from ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``, extracted from ``PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt``
   :header-rows: 1
   :widths: 10 11 11 11 11 11 11 12 12

   * - Corner
     - Tail 1 us after start-up, schematic (uA)
     - Tail 1 us after start-up, extracted (uA)
     - EN low, IN clocked, schematic (nA)
     - EN low, IN clocked, extracted (nA)
     - EN low, IN at 0.85 V, schematic (nA)
     - EN low, IN at 0.85 V, extracted (nA)
     - EN low, IN at 0 V, schematic (nA)
     - EN low, IN at 0 V, extracted (nA)
   * - tt_27
     - 31.25
     - 31.08
     - 5.613
     - 11.73
     - 1.194
     - 1.187
     - 0.9958
     - 0.9868
   * - ss_m40
     - 22.10
     - 22.53
     - 0.04324
     - 0.2022
     - 0.01001
     - 0.009201
     - 0.0101
     - 0.009186
   * - tt_m40
     - 35.34
     - 35.34
     - 0.3279
     - 1.593
     - 0.06725
     - 0.06302
     - 0.06632
     - 0.06142
   * - tt_125
     - 26.79
     - 26.71
     - 61.62
     - 67.84
     - 61.43
     - 61.41
     - 50.81
     - 50.79
   * - ss_27
     - 19.74
     - 19.81
     - 1.553
     - 4.573
     - 0.1725
     - 0.171
     - 0.1427
     - 0.141
   * - ss_125
     - 17.30
     - 17.35
     - 22.81
     - 29.68
     - 14.67
     - 14.66
     - 12.02
     - 12.01
   * - ss_150
     - 16.97
     - 16.98
     - 40.45
     - 47.36
     - 35.42
     - 35.41
     - 29.15
     - 29.14
   * - Limit
     - at least 15, at most 45
     - at least 15, at most 45
     - at least 0, at most 1000
     - at least 0, at most 1000
     - at least 0, at most 1000
     - at least 0, at most 1000
     - at least 0, at most 1000
     - at least 0, at most 1000

Extraction raises the supply current with IN clocked at every corner and leaves the currents with IN held nearly unchanged. All of them stay far inside the rx_off rows. Over the 30 mismatch samples at tt_27, the trip point has a sigma of 3.92 mV on the schematic and 4.08 mV on the extracted netlist at the 0.85 V swing, and 3.98 mV and 4.13 mV at the 0.65 V swing.

Both study runs also give the 250 MHz figures at all seven corners. The extracted figures of ``PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt`` equal those in the rx250 run logs of ``signoff run signoff/nuswing.toml`` and ``signoff run signoff/nuswing_pvt.toml`` to the four digits that the study prints, so the extracted tables in `Results at tt_27 and ss_m40`_ and `Transient figures at every corner`_ serve for the comparison. The schematic figures at tt_27 and ss_m40 are below, and those at the five other corners are in `Transient figures at every corner`_.

.. list-table:: RXBUF_EN on BIASGEN at 250 MHz, 0.85 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (row)
     - tt_27, 10 fF
     - tt_27, 65 fF
     - ss_m40, 10 fF
     - ss_m40, 65 fF
   * - Rise delay, ps (rx_delay)
     - 299
     - 734
     - 321
     - 898
   * - Fall delay, ps (rx_delay)
     - 244
     - 401
     - 333
     - 530
   * - Duty-cycle error (rx_duty)
     - -1.38
     - -8.31
     - +0.31
     - -9.19
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -1.58
     - -9.68
     - -0.35
     - -12.44
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - -0.90
     - -6.97
     - +1.99
     - -5.54
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 10
   * - Y high, % of VDD (rx_high)
     - 101.8
     - 97.4
     - 102.9
     - 90.7
   * - Y low, % of VDD (rx_low)
     - -0.93
     - -0.41
     - -2.79
     - -0.65
   * - Power, uW (rx_power, stretch)
     - 44.4
     -
     - 32.1
     -

.. list-table:: RXBUF_EN on BIASGEN at 250 MHz, 0.65 V swing, schematic, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (row)
     - tt_27, 10 fF
     - tt_27, 65 fF
     - ss_m40, 10 fF
     - ss_m40, 65 fF
   * - Rise delay, ps (rx_delay)
     - 304
     - 709
     - 282
     - 819
   * - Fall delay, ps (rx_delay)
     - 257
     - 418
     - 371
     - 586
   * - Duty-cycle error (rx_duty)
     - -1.20
     - -7.28
     - +2.23
     - -5.81
   * - Duty-cycle error, VREF +45 mV (rx_duty_offset)
     - -3.02
     - -10.81
     - -0.23
     - -11.04
   * - Duty-cycle error, VREF -45 mV (rx_duty_offset)
     - +0.45
     - -4.55
     - +6.73
     - +0.67
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 10
   * - Y high, % of VDD (rx_high)
     - 101.6
     - 97.8
     - 102.6
     - 93.4
   * - Y low, % of VDD (rx_low)
     - -0.68
     - -0.36
     - -2.56
     - -0.63
   * - Power, uW (rx_power, stretch)
     - 45.8
     -
     - 32.8
     -

The next two tables give the change from the schematic to the extracted netlist at every corner. Each entry is the figure of the extracted run minus that of the schematic run.

.. list-table:: Extracted minus schematic at 250 MHz, 0.85 V swing, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt`` minus ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 10 11 11 11 11 12 12 11 11

   * - Corner
     - Rise delay, 10 fF (ps)
     - Rise delay, 65 fF (ps)
     - Fall delay, 10 fF (ps)
     - Fall delay, 65 fF (ps)
     - Duty-cycle error, 10 fF (points)
     - Duty-cycle error, 65 fF (points)
     - Y high, 65 fF (points of VDD)
     - Power, 10 fF (uW)
   * - tt_27
     - +19
     - +23
     - +58
     - +71
     - +0.97
     - +1.20
     - -0.1
     - +0.24
   * - ss_m40
     - +20
     - +21
     - +95
     - +110
     - +1.89
     - +2.24
     - +0.2
     - +0.30
   * - tt_m40
     - +15
     - +17
     - +54
     - +66
     - +0.99
     - +1.21
     - -0.1
     - +0.25
   * - tt_125
     - +25
     - +31
     - +61
     - +77
     - +0.91
     - +1.16
     - 0.0
     - +0.27
   * - ss_27
     - +28
     - +32
     - +99
     - +117
     - +1.79
     - +2.12
     - +0.4
     - +0.23
   * - ss_125
     - +35
     - +42
     - +100
     - +118
     - +1.61
     - +1.92
     - +0.5
     - +0.20
   * - ss_150
     - +36
     - +44
     - +99
     - +118
     - +1.56
     - +1.86
     - +0.5
     - +0.20

.. list-table:: Extracted minus schematic at 250 MHz, 0.65 V swing, ``PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt`` minus ``PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt``
   :header-rows: 1
   :widths: 10 11 11 11 11 12 12 11 11

   * - Corner
     - Rise delay, 10 fF (ps)
     - Rise delay, 65 fF (ps)
     - Fall delay, 10 fF (ps)
     - Fall delay, 65 fF (ps)
     - Duty-cycle error, 10 fF (points)
     - Duty-cycle error, 65 fF (points)
     - Y high, 65 fF (points of VDD)
     - Power, 10 fF (uW)
   * - tt_27
     - +43
     - +44
     - +59
     - +72
     - +0.41
     - +0.72
     - -0.3
     - +0.23
   * - ss_m40
     - +35
     - +34
     - +98
     - +110
     - +1.58
     - +1.92
     - -0.2
     - +0.39
   * - tt_m40
     - +30
     - +30
     - +57
     - +68
     - +0.68
     - +0.96
     - -0.2
     - +0.31
   * - tt_125
     - +60
     - +62
     - +59
     - +73
     - -0.02
     - +0.27
     - -0.9
     - +0.25
   * - ss_27
     - +53
     - +53
     - +99
     - +111
     - +1.15
     - +1.44
     - -0.8
     - +0.24
   * - ss_125
     - +77
     - +78
     - +95
     - +98
     - +0.46
     - +0.51
     - -1.7
     - +0.17
   * - ss_150
     - +81
     - +83
     - +94
     - +93
     - +0.32
     - +0.28
     - -1.8
     - +0.18

Extraction delays both edges of Y at every corner. On the 0.85 V swing it delays the fall of Y, which follows the rise of NOUT, at least twice as much as the rise of Y. On the 0.65 V swing the rise of Y is delayed more than on the 0.85 V swing, most at ss_125 and ss_150, so the two edges move by more similar amounts. The fall of Y is delayed most at the ss corners.

Since the fall of Y is the edge that moves more, extraction raises the duty-cycle error at every corner and load except tt_125 on the 0.65 V swing with 10 fF, and it raises it most at ss_m40. At the nominal VREF with 65 fF the error is negative, so the extracted figures lie closer to zero than the schematic ones. At the nominal VREF with 10 fF at ss_m40 the error is positive, and extraction moves it away from zero. Y high with 65 fF changes by at most half a point of VDD on the 0.85 V swing, and on the 0.65 V swing extraction lowers it most at ss_125 and ss_150. The power rises by less than 0.4 uW.

The logic errors with 65 fF are the same in both runs except at tt_27 on both swings, where the schematic shows none and the extracted netlist shows one in every cycle. At tt_27 with 65 fF the rise of Y on the schematic comes just before the middle of the input's high phase, and on the extracted netlist just after it.

Against the limits of the specification, the schematic figures lie outside the limits of rx_high, rx_delay and the stretch row rx_power at the same corners as the extracted ones. The schematic logic errors stay inside the rx_logic limit at tt_27 on both swings. Its duty-cycle error lies outside the rx_duty limit at tt_m40 on the 0.85 V swing and at ss_m40 on the 0.65 V swing as well. On the 0.85 V swing the schematic gives the rx_duty_offset figure at ss_125, and it lies outside the limit. With 10 fF alone, the schematic figures lie outside their limits in the same four offset runs on the 0.65 V swing as the extracted ones, which `Rows the present receiver misses`_ names. The schematic figures therefore lie outside the limits of the same 250 MHz rows as the extracted ones, so extraction is not what makes the present receiver miss them.

What the study does not cover
-----------------------------

No run on this page measures the following.

- The rx_enable bench is not written yet, so sign-off judges neither rx_enable_settle nor rx_enable_neighbour. The enable runs of the study stand in for them on the schematics only, with 10 fF on Y and EN edges from 50 ps to 2 ns. The bench is also to run the slowest EN edge of the Liberty grid. No run enables seven receivers at once, so the stretch row rx_enable_all is not measured either.
- The VREF window. The rx_vref bench steps VREF in 10 mV steps with BIASGEN on the same VREF. In ``signoff run signoff/nuswing.toml`` its window is 0 mV at both swings at tt_27 and ss_m40, because with 65 fF on Y the present receiver is already wrong at the nominal VREF. The study does not report this bench beyond the figures it prints.
- The 1 GHz bench is not written yet, so the stretch rows rx1g_logic and rx1g_duty are not measured at either swing.
- The off-state comparison of an NMOS and a PMOS switch, the stretch row offstate_pmos_over_nmos, is not run.
- No Liberty files exist yet, so no timing arc of RXBUF_EN is characterised at either swing.
- The duty-cycle error of the +45 mV run with 65 fF at ss_150 on both swings and at ss_125 on the 0.65 V swing is not measured on the schematic or on the extracted netlist. In those runs Y does not rise through half of VDD within the high phase of IN and fall within the low phase, exactly once each way in every cycle, so the rx250 bench prints no duty-cycle error. On the extracted netlist the same holds at ss_125 on the 0.85 V swing.
