Receiver design
===============

This page describes the schematics of RXBUF_EN and BIASGEN with their sizes, and the study that set those sizes. The figures on this page come from ngspice runs with the kit's models, on ``cells/RXBUF_EN.cdl`` and ``cells/BIASGEN.cdl`` without parasitics, and on the netlists that ``signoff extract`` writes from the drawn layouts. Sign-off judges the extracted netlists with benches of its own, which are not built yet, so these runs show where the design stands and sign nothing off.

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

The sizes were chosen at ss_m40, the design corner, and checked at tt_27 and at the five other corners of the specification. Each size keeps to the limits that ``python -m nuswing.study`` checks before it simulates. W per finger lies between 0.30 um and 0.95 um for sg13_lv_nmos and 1.10 um for sg13_lv_pmos, W per finger and L sit on a 0.01 um grid, and the pair runs at L from 0.30 um to 0.50 um.

The RXBUF_EN layout sets two rules on these sizes. Devices that share a diffusion strip must be equally wide, because the gate end cap of the narrower one would otherwise run 0.04 um beside the active area of the wider one, closer than the 0.07 um that Gat.d requires (SG13G2 Layout Rules Rev. 0.4, section 5.8). MN7 is therefore 0.30 um wide like MN9, and MP6 is as wide as MP2. The two gate rows of RXBUF_EN sit between its NMOS and PMOS bands, and tap cells in the rows above and below bound the bands from outside, so a finger in RXBUF_EN is at most 0.96 um wide for sg13_lv_nmos and 0.70 um for sg13_lv_pmos. The study checks only the limits given above, so it does not catch a PMOS finger between 0.70 um and 1.10 um in RXBUF_EN. The layout draws MN0, MN5 and MN4 in six fingers each, as the CDL gives them. BIASGEN draws its own bands and keeps only the limits given above.

The pair uses the longest channel allowed, 0.50 um. At ss_m40 the threshold of the shorter devices is higher, so the longest channel leaves the most room for NTAIL with IN low. The replica pair in BIASGEN has the same size as the receiver's pair, and its MN4 the same size as the receiver's MN4.

The duty-cycle error moves in opposite directions with temperature. At ss_m40 the fall of Y, which follows the rise of NOUT, is the slower edge, and at 125 C and 150 C the rise of Y is. The first sizes, with MP2 at 0.60 um and MN8 at 0.70 um, met the limits in the schematic but gave +5.06 points at ss_m40 on the 0.65 V swing in an ``--extracted --pvt`` run of the earlier layout, just past the limit. That run is not repeated on this page. The extracted netlist adds the drain and source junctions and the wiring, about 2.8 fF on NOUT and 2.2 fF on ND, and these slow the rise of NOUT most at ss_m40. MP2 is now 0.70 um against 0.60 um for MP1, so the output side of the mirror charges NOUT faster, and the systematic offset shrinks from about -15 mV to within about 7 mV. MN8 at 0.60 um then centres the hot and the cold corners. Changing the output inverter alone moved the hot corners about twice as fast as ss_m40, so it could not do this by itself. MP2 and MP6 are at the 0.70 um limit of the PMOS band.

MN9 is sized for about 150 fF in eight fingers of 0.90 um by 1.90 um, which lay out more compactly than a few long fingers. The dc bench puts 144 fF to 189 fF on the whole VBIAS node over the seven corners and both swings, MN9 together with the gate of the replica MN4 and the drains on that node.

Running the study
-----------------

Run the study from the top of the checkout:

.. code-block:: shell

   PYTHONPATH=. .venv/bin/python -m nuswing.study

``make study`` runs the same command. It checks the sizes in both CDL files, writes one run folder per job under ``build/study/``, and runs at most four ngspice processes at a time, each held to one thread. It prints ``name = value`` for each figure as its job finishes, then one verdict line for each row of ``signoff/nuswing.limits.toml`` that it can judge, and it writes all of these lines to ``build/study/figures.txt``. It exits with status 1 when a job fails or a row that is not a stretch row fails.

By default the study runs the DC benches at all seven corners and everything else at tt_27 and ss_m40. Add ``--pvt`` to run every bench at all seven corners of ``signoff/nuswing_pvt.limits.toml``. On four workers the default run takes about 45 s and the ``--pvt`` run about 75 s.

The study runs these benches.

.. list-table:: Study benches
   :header-rows: 1
   :widths: 12 88

   * - Bench
     - What it measures
   * - dc
     - With EN high and IN at 0 V, the tail current in MN4, V(NTAIL), VBIAS and the supply currents of BIASGEN and RXBUF_EN. A sweep of IN over VREF plus and minus 100 mV gives the trip point at which Y crosses half of VDD. With EN low, the supply current of RXBUF_EN with IN at 0 V and at the top of the swing. An AC current into VBIAS gives the resistance of the node at 1 kHz and its capacitance at 10 MHz.
   * - tran
     - RXBUF_EN on BIASGEN at 250 MHz, duty cycle 37.5 % at VREF, 50 ps straight ramps and 10 fF on Y, over 10 cycles after 2 cycles of settling.
   * - off
     - The supply current of RXBUF_EN with EN low and IN clocked at the 0.85 V swing, averaged over 10 cycles with tightened tolerances.
   * - enable
     - One BIASGEN, one running receiver and one receiver whose EN starts to rise at 25.5 ns, 1 ns into a high phase of IN. Optionally six more receivers on the same VBIAS, either disabled or running in phase.

The figures follow the definitions of the specification. A delay runs from IN crossing VREF to Y crossing half of VDD, and the larger of the two is the delay figure. The duty-cycle error is the high fraction of Y, taken at half of VDD, minus that of IN, taken at VREF, in points, averaged over the measured cycles. A logic error is a cycle in which Y, sampled in the middle of the high and of the low phase of IN, is on the wrong side of half of VDD. The levels are the extremes of Y in percent of VDD. The power is VDD times the average supply current of RXBUF_EN alone, without BIASGEN.

Results at tt_27 and ss_m40
---------------------------

These are the schematic figures of the default run, ``PYTHONPATH=. .venv/bin/python -m nuswing.study``.

.. list-table:: RXBUF_EN on BIASGEN, schematic, default run
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (row)
     - tt_27, 0.85 V
     - tt_27, 0.65 V
     - ss_m40, 0.85 V
     - ss_m40, 0.65 V
     - Limit
   * - Rise delay (ps)
     - 303
     - 306
     - 320
     - 281
     -
   * - Fall delay (ps)
     - 244
     - 258
     - 334
     - 371
     -
   * - Delay (rx_delay)
     - 303
     - 306
     - 334
     - 371
     - 0 to 800 ps
   * - Duty-cycle error (rx_duty)
     - -1.47
     - -1.22
     - +0.35
     - +2.25
     - -5 to 5 points
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Y high (rx_high)
     - 101.8
     - 101.6
     - 102.9
     - 102.6
     - at least 95 % of VDD
   * - Y low (rx_low)
     - -0.9
     - -0.7
     - -2.8
     - -2.6
     - -10 to 5 % of VDD
   * - Power (rx_power, stretch)
     - 44.1
     - 45.6
     - 32.0
     - 32.8
     - 0 to 60 uW
   * - Trip point minus VREF (rx_offset)
     - -1.8
     - -2.3
     - -6.4
     - -6.7
     - -30 to 30 mV
   * - Tail current, IN at 0 V (biasgen_tail)
     - 31.1
     - 30.6
     - 22.3
     - 20.9
     - 15 to 45 uA
   * - V(NTAIL), IN at 0 V (rx_headroom at 0.65 V, stretch)
     - 92
     - 71
     - 44
     - 24
     - at least 100 mV
   * - BIASGEN supply current (biasgen_supply, stretch)
     - 32.8
     - 32.7
     - 25.5
     - 25.1
     - at most 40 uA
   * - VBIAS (mV)
     - 441
     - 456
     - 526
     - 581
     -
   * - Supply current, EN low, IN at 0 V (rx_off_low, nA)
     - 0.996
     - 0.975
     - 0.010
     - 0.010
     - 0 to 1000 nA
   * - Supply current, EN low, IN at the swing (rx_off_high, nA)
     - 1.194
     - 1.064
     - 0.010
     - 0.010
     - 0 to 1000 nA
   * - Supply current, EN low, IN clocked (rx_off_clocked, nA)
     - 5.612
     -
     - 0.043
     -
     - 0 to 1000 nA

Every row of the specification that these runs reach passes at both corners except rx_headroom_RXBUF_EN_s065, a stretch row. V(NTAIL) at the 0.65 V swing reaches 71 mV at tt_27 and 24 mV at ss_m40. MN0 must carry the whole tail with VREF at 0.52 V, close to its threshold at ss_m40. A wider pair or a smaller tail raises V(NTAIL) only slowly, and both cost speed or tail current at the hot corners. The clocked off current is measured on the 0.85 V swing only.

Bias at all seven corners
-------------------------

The tail target covers every corner of the specification. The dc bench runs at all seven corners in the default run.

.. list-table:: Tail current and bias, EN high, IN at 0 V, default run
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Tail, 0.85 V (uA)
     - Tail, 0.65 V (uA)
     - BIASGEN supply (uA)
     - V(NTAIL), 0.85 V (mV)
     - V(NTAIL), 0.65 V (mV)
     - VBIAS, 0.85 V (mV)
     - VBIAS node (fF)
     - VBIAS node at 1 kHz (kOhm)
   * - tt_27
     - 31.05
     - 30.63
     - 32.81
     - 92
     - 71
     - 441
     - 165
     - 3.9
   * - ss_m40
     - 22.32
     - 20.93
     - 25.46
     - 44
     - 24
     - 526
     - 176
     - 6.5
   * - tt_m40
     - 35.49
     - 34.39
     - 38.16
     - 66
     - 44
     - 487
     - 178
     - 3.9
   * - tt_125
     - 26.68
     - 26.61
     - 27.90
     - 129
     - 111
     - 377
     - 155
     - 4.7
   * - ss_27
     - 19.77
     - 19.33
     - 21.80
     - 70
     - 51
     - 468
     - 159
     - 5.4
   * - ss_125
     - 17.37
     - 17.29
     - 18.81
     - 107
     - 91
     - 398
     - 146
     - 6.0
   * - ss_150
     - 17.00
     - 16.96
     - 18.38
     - 116
     - 100
     - 380
     - 144
     - 6.3

The tail stays between 16.96 uA (ss_150, 0.65 V) and 35.49 uA (tt_m40, 0.85 V). The BIASGEN supply current is the larger of the two swings. The VBIAS node figures are those at the 0.85 V swing with EN low on the receiver.

V(NTAIL) at the 0.65 V swing stays under 100 mV at every corner except tt_125 and ss_150, so the stretch row rx_headroom_RXBUF_EN_s065 fails at the other five.

Enabling a receiver
-------------------

In the enable bench the second receiver's EN rises in 50 ps, and the study counts the input cycles after EN crosses half of VDD until every later cycle of that receiver is correct with its duty-cycle error within the limit. It also reports the number of cycles until the cycle average of NGATE stays within 5 mV of its final value, the VBIAS dip below its average over the three cycles before the enable, and the worst duty-cycle error of the running receiver over the 10 cycles from the one in which EN rises.

.. list-table:: Enable with one running receiver, EN edge 50 ps, schematic, default run
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (row)
     - tt_27, 0.85 V
     - tt_27, 0.65 V
     - ss_m40, 0.85 V
     - ss_m40, 0.65 V
     - Limit
   * - Cycles until correct (rx_enable_settle)
     - 0
     - 0
     - 0
     - 0
     - 0 to 4 cycles
   * - Cycles until NGATE settles
     - 0
     - 0
     - 0
     - 1
     -
   * - Charge drawn from VBIAS (fC)
     - 5.2
     - 5.7
     - 7.7
     - 9.8
     -
   * - VBIAS dip (mV)
     - 17.4
     - 18.4
     - 22.4
     - 28.6
     -
   * - Running receiver, worst duty-cycle error (rx_enable_neighbour)
     - -1.52
     - -1.33
     - +0.36
     - +2.26
     - -5 to 5 points
   * - Running receiver before the enable (points)
     - -1.47
     - -1.22
     - +0.35
     - +2.25
     -

These runs use two receivers, not the eight of the rx_enable bench, which is not built yet. The rx_enable rows are judged here on the 0.85 V swing only, as the specification defines them, and the 0.65 V columns are for information.

Make-before-break enable (issue 4, case 1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The original plan gated MN34 from EN and MN35 from ENB, so that both conducted for an inverter delay at each EN edge. The study builds that variant from the same CDL with only the two gates moved, and runs it against the NOR gating at ss_m40 on the 0.85 V swing, with EN edges of 500 ps and 2 ns. The charge through MN34 and MN35 together counts, at each instant, the smaller of the two drain currents, so that it holds only current that passes through both switches from VBIAS to VSS. The charge drawn from VBIAS also holds the charge of the MN4 gate.

.. list-table:: Enable gating at ss_m40, 0.85 V swing, schematic, default run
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

The case held. With the original gating, VBIAS is shorted to VSS through both switches during the EN edge, and the charge grows with the edge time, from 3.2 fC at 500 ps to 6.2 fC at 2 ns. The NOR pair removes that path and lowers the VBIAS dip from 34.3 mV to 21.6 mV at 500 ps. With two receivers on the present BIASGEN, the NOR pair moves the running receiver's duty-cycle error by at most 1.00 points, and the original gating by 1.59 points with the 2 ns edge.

Enable beside six other receivers (issue 4, case 3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight receivers share one BIASGEN at ss_m40 on the 0.85 V swing, and one of them is enabled with a 500 ps EN edge beside a running one. The other six are either disabled or running in phase on the same IN.

.. list-table:: One enable among eight receivers, ss_m40, 0.85 V swing, schematic, default run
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

The ``--pvt`` run repeats the tran, off and enable benches at all seven corners. Its figures at tt_27 and ss_m40 equal those of the default run.

.. code-block:: shell

   PYTHONPATH=. .venv/bin/python -m nuswing.study --pvt

.. list-table:: 250 MHz figures at every corner, schematic, --pvt run
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Delay, 0.85 V (ps)
     - Duty error, 0.85 V (points)
     - Delay, 0.65 V (ps)
     - Duty error, 0.65 V (points)
     - Trip point minus VREF, 0.85 V (mV)
     - EN low, IN clocked (nA)
   * - tt_27
     - 303
     - -1.47
     - 306
     - -1.22
     - -1.8
     - 5.612
   * - ss_m40
     - 334
     - +0.35
     - 371
     - +2.25
     - -6.4
     - 0.043
   * - tt_m40
     - 244
     - -0.60
     - 237
     - +0.26
     - -3.4
     - 0.328
   * - tt_125
     - 366
     - -2.16
     - 410
     - -3.05
     - 1.3
     - 61.560
   * - ss_27
     - 448
     - -2.08
     - 403
     - -0.41
     - -5.6
     - 1.552
   * - ss_125
     - 548
     - -3.57
     - 558
     - -3.53
     - -4.0
     - 22.780
   * - ss_150
     - 562
     - -3.71
     - 586
     - -4.08
     - -3.7
     - 40.410
   * - Limit
     - 0 to 800
     - -5 to 5
     - 0 to 800
     - -5 to 5
     - -30 to 30
     - 0 to 1000

No logic error occurs at any corner, and every binding row that the study judges passes at all seven corners. Over all seven corners and both swings the duty-cycle error stays between -4.08 and +2.25 points and the delay at most 586 ps.

Results after extraction
------------------------

With ``--extracted`` the study simulates ``build/extracted/RXBUF_EN.spice`` and ``build/extracted/BIASGEN.spice``, the netlists that ``signoff extract signoff/nuswing.toml`` writes from the drawn layouts, with their junctions and wiring capacitance. The figures below come from the layouts drawn on the kit's cell edges, with NWell from 1.75 um and the NMOS fingers hanging from 1.44 um. Against the layouts before that change the delays moved by at most 1 ps, the duty-cycle errors by at most 0.01 points and the off-state currents by under 1 %. It runs the dc, tran and off benches but not the enable benches, which probe MN34 and MN35 by name, a name that extracted devices lose. In this mode the DC tail figure is the receiver's supply current with IN at 0 V, which equals the MN4 current, and a test compares the two at tt_27. These runs are the project's own check of the layout. Sign-off judges the same netlists with its own benches, which are not built yet.

.. code-block:: shell

   signoff extract signoff/nuswing.toml
   PYTHONPATH=. .venv/bin/python -m nuswing.study --extracted --pvt

.. list-table:: RXBUF_EN on BIASGEN, extracted netlists, --extracted --pvt run
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (row)
     - tt_27, 0.85 V
     - tt_27, 0.65 V
     - ss_m40, 0.85 V
     - ss_m40, 0.65 V
     - Limit
   * - Rise delay (ps)
     - 322
     - 350
     - 340
     - 316
     -
   * - Fall delay (ps)
     - 302
     - 316
     - 429
     - 469
     -
   * - Delay (rx_delay)
     - 322
     - 350
     - 429
     - 469
     - 0 to 800 ps
   * - Duty-cycle error (rx_duty)
     - -0.50
     - -0.83
     - +2.23
     - +3.83
     - -5 to 5 points
   * - Logic errors (rx_logic)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Y high (rx_high)
     - 101.1
     - 100.9
     - 101.8
     - 101.6
     - at least 95 % of VDD
   * - Y low (rx_low)
     - -0.7
     - -0.4
     - -2.1
     - -1.9
     - -10 to 5 % of VDD
   * - Power (rx_power, stretch)
     - 44.4
     - 45.9
     - 32.3
     - 33.2
     - 0 to 60 uW
   * - Trip point minus VREF (rx_offset)
     - -1.8
     - -2.3
     - -6.4
     - -6.7
     - -30 to 30 mV
   * - Supply current, EN low, IN at 0 V (rx_off_low, nA)
     - 0.987
     - 0.966
     - 0.009
     - 0.009
     - 0 to 1000 nA
   * - Supply current, EN low, IN at the swing (rx_off_high, nA)
     - 1.187
     - 1.057
     - 0.009
     - 0.009
     - 0 to 1000 nA

.. list-table:: 250 MHz figures at every corner, extracted netlists, --extracted --pvt run
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Delay, 0.85 V (ps)
     - Duty error, 0.85 V (points)
     - Delay, 0.65 V (ps)
     - Duty error, 0.65 V (points)
     - Trip point minus VREF, 0.85 V (mV)
     - EN low, IN clocked (nA)
   * - tt_27
     - 322
     - -0.50
     - 350
     - -0.83
     - -1.8
     - 11.72
   * - ss_m40
     - 429
     - +2.23
     - 469
     - +3.83
     - -6.4
     - 0.200
   * - tt_m40
     - 274
     - +0.39
     - 294
     - +0.92
     - -3.4
     - 1.591
   * - tt_125
     - 391
     - -1.25
     - 470
     - -3.10
     - 1.3
     - 67.78
   * - ss_27
     - 475
     - -0.30
     - 485
     - +0.72
     - -5.6
     - 4.570
   * - ss_125
     - 583
     - -1.95
     - 636
     - -3.09
     - -4.0
     - 29.65
   * - ss_150
     - 597
     - -2.13
     - 667
     - -3.78
     - -3.7
     - 47.32
   * - Limit
     - 0 to 800
     - -5 to 5
     - 0 to 800
     - -5 to 5
     - -30 to 30
     - 0 to 1000

Every binding row that the study judges passes at all seven corners on the extracted netlists, and no logic error occurs. The duty-cycle error stays between -3.78 and +3.83 points and the delay at most 667 ps. Against the schematic, extraction slows the fall of Y at ss_m40 most, which moves the cold corner up and the hot corners less.

What the study does not cover
-----------------------------

The study does not run the mismatch models, so rx_mismatch_RXBUF_EN_s085 is not judged here. It does not run the 1 GHz bench, the VREF window, the start-up bench or the off-state comparison of an NMOS and a PMOS switch. The enable runs use the schematics only and stop at eight receivers with one being enabled, and the case of seven enabled at once (rx_enable_all) is not run.
