Design review findings
======================

This page lists the findings of the design review of the nuswing plan. For each one it gives the case that failed, how serious it is, what changed, and the test or run that holds the fix. Where that test does not exist yet, the row of ``signoff/pending`` that keeps it open is named instead. The figures of the failing cases come from schematic runs without parasitics, so they show direction and not final values. No limit of the specification was eased by any fix.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the 0.65 V swing with VREF at 0.45 V and ss, -40 C, NTAIL sat at 25 mV and the tail was deep in triode. The slow edge took 0.83 to 0.87 ns against 0.8 ns, and the duty-cycle error was 16 to 24 points against 5.
     - serious
     - VREF for the 0.65 V swing is 0.52 V, so the rx065 input thresholds are 80 %. The input pair uses a channel of 0.3 to 0.5 um, and the rx_dc bench reports V(NTAIL) with IN low.
     - The rx250 rows rx_delay_RXBUF_EN_s065 and rx_duty_RXBUF_EN_s065 and the rx_dc row rx_headroom_RXBUF_EN_s065 at ss_m40 in ``signoff run signoff/nuswing.toml``. The redrawn receiver meets the delay and duty rows there with 65 fF on Y, at 599 ps and -0.34 points. NTAIL is 52.1 mV at ss_m40, a stretch miss listed in ``release1:stretch:rx_headroom_RXBUF_EN_s065``.
   * - R2
     - A receiver that missed R1 by 16 points at ss, -40 C passed CI, which ran tt at 27 C and ss at 125 C.
     - serious
     - CI runs tt_27 and ss_m40. The other five points run in ``make pvt``.
     - The corners of the locked specification, run by ``make check``. ``make pvt`` runs ``signoff/nuswing_pvt.toml`` with every bench at all seven points, and the rows it misses are open in the ``nuswing_pvt:spec`` rows.
   * - R3
     - One BIASGEN of 30 uA gave a tail of 14.1 uA with IN at 0 V and 18.2 uA with IN at 0.65 V, so the 15 uA row depended on an unstated input. A plain mirror ran at a ratio of 0.31 to 0.90.
     - serious
     - BIASGEN is a replica bias with its own VREF input, so each receiver carries the reference current with IN low. The tail row is split by swing, with EN high and IN at 0 V.
     - The biasgen_dc rows biasgen_tail_s085 and biasgen_tail_s065, met at all seven corners of ``signoff run signoff/nuswing_pvt.toml`` (15.71 uA at ss_150 to 24.56 uA at tt_m40).
   * - R4
     - With 1 pF on VBIAS and seven of eight receivers enabled together at ss, -40 C, VBIAS fell from 0.460 to 0.397 V. The running receiver's duty-cycle error reached 18.1 points for 8 cycles, and NGATE took 116 ns to settle.
     - serious
     - The enable is break-before-make. MN34 is sized to settle within 4 cycles at ss_m40, and BIASGEN holds VBIAS by its output impedance and a MOS capacitor. The datasheet states how many receivers may be enabled at once.
     - The rx_enable bench with rx_enable_settle, rx_enable_neighbour and rx_enable_all, open in ``release1:bench:rx_enable``. The datasheet is open in ``release1:datasheets``.
   * - R5
     - A characteriser that wrote the rx065 Liberty files at the 0.85 V swing still ended SIGNOFF PASS, because CI ran only ``signoff/nuswing.toml``.
     - serious
     - ``signoff/nuswing_rx065.toml`` judges those Liberty files on the extracted netlists, with IN from 0 to 0.65 V, VREF at 0.52 V and VBIAS from a BIASGEN fixture.
     - ``signoff run signoff/nuswing_rx065.toml``, which ``make check`` runs, with lib/nuswing_rx065_tt_27.lib and lib/nuswing_rx065_ss_m40.lib. Its logic, liberty and arcs checks pass for RXBUF_EN at both corners, with IN from 0 to 0.65 V, VREF at 0.52 V and the BIASGEN fixture. The reference check has nothing to compare, since the kit ships no cell at either corner, and signoff prints that as a note.
   * - R6
     - A self-biased reference without start-up met the old row, tail current 5 us after VDD ramps up, at tt_27, ss_m40 and ss_150. Only a core held at zero current stayed off.
     - serious
     - The start-up bench holds the core at zero current with VDD at its full value, releases it and reads the tail 1 us later. If BIASGEN has a start-up circuit, a planted fault removes it.
     - The biasgen_start row biasgen_startup, met at all seven corners of ``signoff run signoff/nuswing_pvt.toml`` (15.80 to 24.32 uA). The bench holds BIASGEN's EN low until 10 ns and then raises it. The fault biasgen_no_startup removes the start-up device MN10 from the generator and the CDL, and the faults check of ``signoff run signoff/nuswing.toml`` catches it by biasgen_startup, which then reads 0.0008 uA at tt_27 and 0.06 uA at ss_m40.
   * - R7
     - The specification holds rows of release-2 cells, so the best verdict with release 1 finished is SIGNOFF OPEN. A pending row such as ``nuswing:spec:*RXBUF*`` would also hide the failures of RXBUF_EN.
     - serious
     - Release 1 is complete when its runs leave open only rows that name release-2 or release-3 items. A wildcard row may not match a release-1 name.
     - ``tests/test_pending.py`` and ``python -m nuswing.release``.
   * - R8
     - Timing-driven global placement printed RSZ-0026 and removed the BUF_X2 in front of an output pin, so the block no longer used every row cell.
     - serious
     - Every instance and the VREF and VBIAS nets are set dont_touch before global placement.
     - The routed check of signoff on the block, open in ``release1:block``.
   * - R9
     - The platform's config.mk sets PLACE_SITE, the tie cells, the minimum buffer and the ABC driver after the design config, so CoreSite stayed in force and floorplanning stopped with IFP-0018.
     - serious
     - The project's Makefile passes these settings on the make command line.
     - The block flow and the routed check, open in ``release1:block``.
   * - Tracks
     - The platform's make_tracks.tcl puts 0.48 um on the horizontal layers and 0.42 um on the vertical ones.
     - minor
     - The block uses the project's own track plan.
     - The routed check, open in ``release1:block``.
   * - Taps
     - OpenROAD places same-row taps twice the given distance apart, and a row end more than 18 um from a tap breaks the tap policy.
     - minor
     - The tapcell script passes 18 um, and TAPCELL closes both ends of every row.
     - The routed check, open in ``release1:block``.
   * - Threads
     - ngspice starts two threads per process here, so one worker per core loads each core twice.
     - minor
     - Each ngspice process is held to one thread by ``num_threads`` and ``OMP_NUM_THREADS``.
     - ``signoff`` runs the bench decks one thread each, the study's enable runs write ``set num_threads=1`` in each run folder, ``tests/decks.py`` does the same for the stand-in runs, and the Makefile exports ``OMP_NUM_THREADS=1``. The characteriser is not written yet and has no test.
   * - Fault builds
     - A fault built with ``make`` would redo characterisation and the block for each copy.
     - minor
     - Each fault's build redraws only the GDS and CDL that it touches.
     - The faults check of ``signoff run signoff/nuswing.toml``, whose three faults each redraw and extract one cell.
   * - Liberty corners
     - Committing Liberty for all seven points would force them into CI through the rebuilt check.
     - minor
     - Liberty is committed for the CI corners only.
     - The rebuilt check of ``signoff/nuswing.toml``, which compares lib/*.lib with the files that CI characterises again. ``make pvt`` characterises the other five corners into build/pvt/lib/.
   * - Tail cut
     - With the tail cut, Y never rises, so crossing measures void the run.
     - minor
     - Levels and logic errors come from sampled values, and expected misses go in the bench's may_fail.
     - rx250 prints levels and logic errors from the extremes and from samples in the middle of each input phase, and a stand-in that never switches fails them in ``tests/test_bench_rx250.py``. The fault rx_tail_cut is planted and caught by rx_high_RXBUF_EN_s085 in ``signoff run signoff/nuswing.toml``, where Y reaches 0.003 % of VDD, and its entry rx_tail_cut_trip by rx_offset_RXBUF_EN_s085.
   * - 1 GHz
     - At 1 GHz, ss, -40 C and the 0.65 V swing, Y stays high and its crossing measures fail.
     - minor
     - Those measures are in rx1g's may_fail.
     - The rx1g bench, open in ``release1:study:1ghz``.
   * - rx065 Verilog
     - The Verilog delays come from the rx085 Liberty, which the rx065 configuration would hold out of range.
     - minor
     - The rx065 configuration names no Verilog.
     - ``signoff/nuswing_rx065.toml`` sets no ``verilog``, and its liberty check passes without one. verilog/RXBUF_EN.v takes its delays from lib/nuswing_rx085_tt_27.lib.
   * - CI budget
     - The CI budget was given for 8 cores only.
     - minor
     - The budget is 100 core-minutes in all.
     - The figures that each closing note reports. No test measures it.
   * - 150 C
     - The bias target ran from -40 to 125 C while the specification also holds 150 C.
     - minor
     - The tail target covers every point of the specification.
     - The biasgen_tail rows in ``make pvt``, which runs every bench at all seven corners, ss_150 included. The tail is 18.80 uA at ss_150.

Issue 4 cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With MN34 gated by EN and MN35 by ENB, both conduct during an EN edge and short VBIAS to VSS, so the enable is make-before-break.
     - A cross-coupled pair of NOR gates drives MN34 and MN35, so they never conduct together.
     - The case held. In the enable study of ``python -m nuswing.study`` on the receiver design page, the original gating passed charge from VBIAS to VSS through MN34 and MN35 at both EN edges, and the NOR pair passed none. The slowest EN edge of the Liberty grid is a rule of the rx_enable bench, open in ``release1:bench:rx_enable``.
   * - 2
     - Release 1 could be completed without passing five of the seven corners.
     - The completion rule also needs ``signoff run signoff/nuswing_pvt.toml`` on the release commit.
     - ``tests/test_pending.py`` and ``python -m nuswing.release``.
   * - 3
     - The bench did not say what the other six receivers do. Running receivers help to charge the new tail gate, so a bench with them running could pass while a lightly loaded BIASGEN fails.
     - rx_enable_neighbour is the worse of two runs, one with the other six disabled and one with them running in phase.
     - A rule of the rx_enable bench, open in ``release1:bench:rx_enable`` and ``nuswing:spec:rx_enable_neighbour``. The enable study on the receiver design page runs both cases in the schematic, and the VBIAS dip is the larger with the other six disabled.

Probes of the first layouts
---------------------------

The first layouts of TAPCELL, BIASGEN and RXBUF_EN were placed and routed among the kit's cells. The findings below come from that probe and from the review of the change that followed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P2
     - Rows that mix nuswing cells with the kit's sg13g2_stdcell cells gave 203 markers in the kit's DRC (Cnt.b 70, Act.b 64, pSD.b 44, NW.b 25), all where a nuswing cell meets a kit cell. TAPCELL's rail contacts sat on its sides, its tie Activ and pSD stopped short of them, and the nuswing NWell started 0.05 um above the kit's.
     - NWell starts at y = 1.75 um, the pSD band runs from 1.76 to 3.60 um and 0.07 um past each side, and TAPCELL's ties run side to side with a contact on every vertical track and the ptap's pSD ending at 0.18 um, all as in the kit's cells.
     - The abutment check of ``signoff run signoff/nuswing.toml`` with thirteen kit cells in ``library.abuts`` of ``signoff/library.toml``, every pair in every flip. The same check on the layouts before the fix failed eight rules (Act.b 220, Cnt.b 113, pSD.b 109, NW.b 61, pSD.k 9, pSD.j 5, pSD.d 3 and pSD.c1 1). ``edge_problems`` in ``tests/test_template.py`` holds every cell to the kit's edges.
   * - R11
     - With NWell at 1.75 um, N+ Activ may reach only 1.44 um (NW.d), but the NMOS fingers of RXBUF_EN ended at 1.46 um, and BIASGEN's 0.95 um fingers no longer fitted above the tie's pSD.
     - The NMOS band runs from 0.48 to 1.44 um and the PMOS band up to 3.30 um. RXBUF_EN's fingers hang from 1.44 um, and BIASGEN takes its band from TAPCELL's drawn ties. A device wider than its band takes more fingers. The redrawn cells use the whole 0.96 um NMOS band in the pair, the tail and MN34 of RXBUF_EN and in four devices of BIASGEN, and the study takes its widest finger from the template's bands.
     - The drc and abutment checks of ``signoff run signoff/nuswing.toml``, and ``edge_problems`` in ``tests/test_template.py``, which refuses N+ Activ outside the band.

Receiver benches
----------------

The bench decks under ``benches/`` now judge the receiver and the bias on the extracted netlists. These findings of the review are covered by their rows. Each figure names its run, ``signoff run signoff/nuswing.toml`` at the CI corners or ``signoff run signoff/nuswing_pvt.toml`` at all seven.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P1
     - Y into 65 fF, four kit sg13g2_inv_4 inputs and 20 fF of wire, reached 88 % of VDD at ss, -40 C, and the duty-cycle error was -7.4 points at tt, 27 C.
     - The rx250 rows take the worse of 10 fF and 65 fF. A sharpening inverter and an output driver come with the receiver redesign.
     - rx250 with both loads. The case held on the first receiver. The redrawn receiver, with a sharpening inverter, a second inverter and an output driver, meets the 65 fF case at the CI corners of ``signoff run signoff/nuswing.toml``: Y reaches 101.31 % of VDD at ss_m40, and the duty-cycle error is -0.61 points at tt_27 and -0.23 points at ss_m40 on the 0.85 V swing. It meets rx_delay and rx_logic at every corner of ``signoff run signoff/nuswing_pvt.toml``, with a delay of at most 667 ps at ss_150 on the 0.65 V swing.
   * - P3
     - BIASGEN drew 33 uA at all times, 39 uW at tt, 27 C with every receiver disabled.
     - BIASGEN gets EN, and biasgen_off bounds the disabled domain at 1000 nA with IN clocked.
     - biasgen_dc's off_idd_na, row biasgen_off. The case held on the first BIASGEN, at 32818 nA. The redrawn BIASGEN meets the row at every corner of ``signoff run signoff/nuswing_pvt.toml``, at most 48.9 nA at tt_125 and 1.26 nA at tt_27.
   * - P4
     - The receiver drew 44 uW at tt, 27 C against 8 to 14 uW in the paper's process.
     - The stretch rows rx_power and biasgen_supply, printed at every run.
     - rx250's power_uw and biasgen_dc's isupply_ua. The case held on the first design. The redrawn receiver draws 55.4 uW at tt_27 and at most 57.1 uW at tt_m40 in ``signoff run signoff/nuswing_pvt.toml``, still a stretch miss listed in ``release1:stretch:rx_power_RXBUF_EN_s085`` and ``release1:stretch:rx_power_RXBUF_EN_s065``. BIASGEN's replica runs at one third of the tail, and its supply current of at most 13.96 uA meets the stretch row biasgen_supply.
   * - R10
     - A receiver left enabled with VBIAS at VSS ran on leakage, Y above half of VDD for 59 % of the cycle at tt, 125 C, while biasgen_off with IN at 0 V would still pass.
     - biasgen_off clocks IN, and the stretch row biasgen_off_starved measures the forbidden order.
     - biasgen_dc clocks IN at the 0.85 V swing for both figures and counts each over 50 cycles, the disabled pair from 2 us on and the forbidden state from 0.1 us on. BIASGEN's EN now switches it off. biasgen_off is met at every corner, and the forbidden state of biasgen_off_starved reads 15179 nA at ss_m40 to 21130 nA at tt_27, with Y above half of VDD for 34.2 % to 36.0 % of the time, in ``signoff run signoff/nuswing_pvt.toml``. The README states the enable order, and the miss stands in ``release1:stretch:biasgen_off_starved``.
   * - R13
     - At the 0.65 V swing and ss, -40 C, VREF moved by -45 mV gave +6.75 points.
     - Rows rx_duty_offset at every corner, with the receiver's VREF moved by 45 mV either way. The helper MN15 on IN pulls NOUT down from outside the tail, and the mirror runs at a ratio of 1.94.
     - rx250's dcd_offset_pct, rows rx_duty_offset_RXBUF_EN_s085 and rx_duty_offset_RXBUF_EN_s065, met at every corner of ``signoff run signoff/nuswing_pvt.toml``. The worst 0.65 V figures are +2.85 points at ss_m40 with VREF moved by -45 mV and -4.14 points at ss_150 with +45 mV. Before MN15 the redrawn receiver gave +7.92 points at ss_m40 and -7.85 points at ss_150.
   * - Faults
     - The specification names two faults, IN and VREF swapped and the tail cut, and the plan a third, the start-up circuit removed, for a self-biased BIASGEN.
     - All three are patches in ``tests/faults/`` that redraw and extract the one cell they touch.
     - ``signoff run signoff/nuswing.toml``, faults check. rx_in_vref_swap is caught by rx_logic_RXBUF_EN_s085, rx_tail_cut by rx_logic_RXBUF_EN_s065, and their entries rx_in_vref_swap_trip and rx_tail_cut_trip by rx_offset_RXBUF_EN_s085. Without its tail, the receiver with MN15 still follows the 0.85 V swing, so the tail cut is caught on the 0.65 V swing, where it gives 10 logic errors at ss_m40. The third fault, biasgen_no_startup, is caught by biasgen_startup.
   * - Tail mismatch
     - On BIASGEN's five lowest-tail mismatch samples of 200, receivers failed every cycle at ss_m40 and ss_27, 0.65 V swing.
     - MN1 stacked two by two, MN3B, MN5 on RESISTOR, replica one third.
     - biasgen_mismatch rows, ``make pvt``.

Receiver redesign
-----------------

The receiver and BIASGEN were redrawn for real loads, lower power and an enable on BIASGEN. These rows hold the cases of that change and the findings of the plan's review of it. Each figure names its run, ``signoff run signoff/nuswing.toml`` at the CI corners or ``signoff run signoff/nuswing_pvt.toml`` at all seven, both on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - Load
     - Y into four kit sg13g2_inv_4 inputs and 20 fF of wire at tt, 27 C on the 0.85 V swing: duty-cycle error -7.4 points and a Y rise of 1.15 ns.
     - A sharpening inverter, a second inverter and an output driver of 2.10 um PMOS and 1.20 um NMOS after NOUT.
     - rx_duty_RXBUF_EN_s085 with 65 fF: -0.61 points at tt_27 in ``signoff run signoff/nuswing.toml``, and within 0.85 points at all seven corners in ``signoff run signoff/nuswing_pvt.toml``.
   * - Level
     - The same load at ss, -40 C: Y peaked at 88 % of VDD.
     - The same output stage.
     - rx_high_RXBUF_EN_s085 with 65 fF: 101.3 % of VDD at ss_m40 in ``signoff run signoff/nuswing.toml``, at least 100.8 % at all seven corners in ``signoff run signoff/nuswing_pvt.toml``.
   * - Power
     - The receiver drew 44.4 uW at 250 MHz with 10 fF at tt, 27 C.
     - A self-biased reference that spreads 1.56 times over the seven corners, and a tail of 15.7 to 24.6 uA, near the bottom of the 15 to 45 uA window.
     - rx_power rows: 55.4 uW on the 0.85 V swing and 47.5 uW on the 0.65 V swing at tt_27 in ``signoff run signoff/nuswing.toml``, at most 57.1 uW at tt_m40 in ``signoff run signoff/nuswing_pvt.toml``. Before the helper MN15 the redrawn receiver drew 38.4 uW at tt_27. The 30 uW stretch row stays missed, listed in ``release1:stretch:rx_power_RXBUF_EN_s085`` and ``_s065``.
   * - BIASGEN supply
     - BIASGEN drew 33 uA at all times and could not be switched off.
     - A replica at one third of the receiver's devices, and an enable input.
     - biasgen_supply: at most 13.96 uA at tt_m40 in ``signoff run signoff/nuswing_pvt.toml``, which meets the 15 uA stretch row.
   * - Disabled domain
     - BIASGEN alone drew 39 uW with every receiver disabled.
     - BIASGEN's EN low stops the reference and holds VBIAS at VSS.
     - biasgen_off: at most 48.9 nA at tt_125 in ``signoff run signoff/nuswing_pvt.toml``, against 1000 nA.
   * - Enable order
     - The order of BIASGEN's and the receiver's enables was unstated.
     - The README states that BIASGEN's EN rises before and falls after the enables of its receivers, and the receiver design page gives the figures of each order.
     - biasgen_start raises BIASGEN's EN under an enabled receiver and reads 15.80 to 24.32 uA 1 us later in ``signoff run signoff/nuswing_pvt.toml``. biasgen_off_starved measures the forbidden state, a stretch miss at every corner.
   * - R12
     - The plan moved the mirror's diode to the input side so that two inverters give Y. With the diode there, IN at 0 V stops the tail, so the locked rows biasgen_tail_s085, biasgen_tail_s065 and biasgen_startup read at most 0.25 uA in a schematic study of a scratch copy.
     - The diode stays on the VREF side and three inverters follow NOUT, with MP6 parking NOUT high so that Y is low while EN is low. The review's 138 ps for three inverters was measured on the first comparator.
     - The tail rows, met at all seven corners, and rx_delay: 476 ps and 599 ps at ss_m40 on the two swings in ``signoff run signoff/nuswing.toml``, and at most 536 ps and 667 ps, both at ss_150, in ``signoff run signoff/nuswing_pvt.toml``.
   * - R14
     - The 30 uW stretch row needs a reference that spreads at most about 1.2 times and an output chain of at most about 8 uW at 10 fF.
     - The self-biased reference spreads 1.56 times.
     - rx_power at every corner of ``signoff run signoff/nuswing_pvt.toml``. The tail of 21.3 to 24.6 uA at the tt corners alone draws 26 to 29 uW, and MN15 added about 17 uW at tt_27 on the 0.85 V swing with the previous BIASGEN, so the row stays missed, listed in ``release1:stretch:rx_power_RXBUF_EN_s085``.
   * - P5
     - Below a VREF of about 0.44 V the replica starved and the VREF range was unstated.
     - The README states the VREF range of each swing from the rx_vref bench.
     - rx_vref_window_s085 and rx_vref_window_s065: 330 mV and 110 mV at ss_m40 in ``signoff run signoff/nuswing.toml``, the least of the seven corners in ``signoff run signoff/nuswing_pvt.toml``, both met.
   * - Helper
     - After extraction no pair or mirror that fits 105.2 um2 met rx_duty_offset_RXBUF_EN_s065 at both ss_m40 with -45 mV and ss_150 with +45 mV, and the 0.65 V delay reached 830 ps at ss_150.
     - MN15, 0.75 um by 0.25 um with its gate on IN, pulls NOUT down from outside the tail. The pair shortened to 0.47 um and MN4 shares its last drain strip with the pair, so the cell keeps its width.
     - rx_duty_offset_RXBUF_EN_s065, rx_logic_RXBUF_EN_s065 and rx_delay_RXBUF_EN_s065, met at every corner of ``signoff run signoff/nuswing_pvt.toml``.
   * - Helper while disabled
     - A helper with its source on VSS would pull against MP6 whenever IN is high while EN is low, and leave Y undefined.
     - MN15's source is on ENB, which is at VDD while EN is low.
     - rx_off_high and rx_off_clocked: at most 29.9 nA and 41.9 nA, both at tt_125, in ``signoff run signoff/nuswing_pvt.toml``. test_helper_stops_while_disabled in tests/test_study.py holds the connection.
   * - Helper mismatch
     - MN15 conducts at the trip point, so its threshold mismatch adds to the offset. In edited copies of the extracted netlist, which are not committed, 30 samples at tt_27 gave a standard deviation of 5.3 mV without MN15 and 13.3 mV with it.
     - MP1 at 0.72 um centres the mean offset, so that mean and spread together stay under the limit.
     - rx_mismatch_RXBUF_EN_s085: 18.33 mV against 45 mV in ``signoff run signoff/nuswing_pvt.toml``, with the two three-sigma values at -25.32 mV and +18.33 mV. With MP1 at 0.77 um, an earlier run of the same configuration read -45.2 mV.
   * - Held supplies of rx_off
     - With the helper, the separate operating point of rx_off failed every stepping method at ss_m40 and fell back to a transient operating point, which read -16.6 nA with IN held at 0 V.
     - rx_off reads the held supplies at the end of its transient, from the same run as the clocked one.
     - rx_off_low: 0.071 nA at ss_m40 in ``signoff run signoff/nuswing.toml``. signoff does not void a run whose operating point fell back, so the bench no longer depends on a separate one.
   * - Time step of biasgen_dc
     - With the helper, the transient of the receiver left enabled under a disabled BIASGEN stopped on too small a time step at tt_27 with abstol at 1e-15.
     - biasgen_dc runs at abstol 1e-14. In scratch runs at tt_27, abstol 1e-14, and abstol 1e-15 with method gear or with trtol 1, gave 0.943, 0.944 and 0.942 nA for the disabled domain and 21053, 21053 and 21005 nA for the forbidden order.
     - biasgen_off and biasgen_off_starved at every corner of ``signoff run signoff/nuswing_pvt.toml`` on the extracted netlists.


Characterisation
----------------

These rows hold the findings of the plan's review that concern the Liberty and Verilog views. Each figure names its run. The characteriser's comparisons are the tests of ``tests/test_models.py``, which simulate the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R15
     - A BIASGEN on the receiver's VDD in the Liberty fixture raises the static current with EN high and IN low from 22.92 to 31.69 uA at tt_27, 1.38 times, past the arcs check's 1.35, and the leakage with EN low from 0.57 nA to about 8.77 uA. IN's charge over the swing is 24.8 fF with EN high and 10.7 fF with EN low, so a side state chosen apart from signoff's also fails.
     - The fixture's BIASGEN has a supply and a VREF source of its own at the corner's levels, in the characteriser and in the fixtures of ``signoff/library.toml`` and ``signoff/nuswing_rx065.toml``. Leakage is taken in all four input states, and IN's capacitance is the larger over both edges and both states of EN.
     - The arcs items of RXBUF_EN at tt_27 and ss_m40 in ``signoff run signoff/nuswing.toml --only liberty,arcs,rebuilt`` and ``signoff run signoff/nuswing_rx065.toml``. At tt_27 on the 0.85 V swing the leakage states read 697.3 pW to 7.304e+07 pW in Liberty and in ngspice alike, and IN's 24.83 fF lies in signoff's range of 10.67 to 24.79 fF. test_leakage_with_en_low_against_rx_off gives 0.5811 nA in Liberty against 0.5728 nA in rx_off with IN at 0 V, and 0.6340 nA against 0.6258 nA with IN high. EN's energy with IN at 0 V at ss_m40, which an earlier run of nuswing.toml left open, now passes in both configurations.
   * - R12 as drawn
     - The input-side diode of the plan turns the mirror and the tail off with IN at 0 V, so the tail rows read about 0 uA by construction.
     - The drawn receiver keeps the diode on the VREF side, three inverters follow NOUT, and MN15 pulls NOUT down while IN is high. Liberty and Verilog state Y = IN & EN.
     - signoff's logic check, which simulates every input state of the extracted RXBUF_EN against the Liberty function and the Verilog model at tt_27 and ss_m40, passes in both configurations. The tail rows and rx_delay are met, and test_delay_against_rx250 gives 338.8 ps and 310.7 ps for the rise and fall of Y with 65 fF at tt_27 on the 0.85 V swing, against 335.4 ps and 311.1 ps in rx250.
   * - R16
     - CI used 45 to 57 core-minutes in 21 to 22 minutes on 8 cores, because single processes set the pace. One run of biasgen_dc took 10 to 15 processor-minutes, and the tests took 4.3 minutes in one process.
     - biasgen_dc counts the forbidden state over a short transient from 0.1 us on and the disabled pair over a quiet second transient from 2 us on, which takes a run from 10.1 to 12.9 processor-minutes down to 3.8 to 4.2 at the seven corners. Both windows agree within 0.4 % with the earlier 2 us window at every corner. The tests run with ``pytest -n auto --dist loadfile``, and the characteriser runs one ngspice process per arc on every available core.
     - Clean clones of 13b6a5a with an empty HOME. On 8 cores ``bash .ci/run`` took 9 min 52 s and 39.0 core-minutes, with characterisation at 3.7 and 3.8 processor-minutes for ss_m40 and tt_27 and 58 s of wall time. Under ``taskset -c 0,1`` it took 24 min 38 s and 48.4 core-minutes, with 260 s of characterisation and 3 min 37 s of tests. ``make pvt`` took 10 min 37 s and 80 core-minutes on 8 cores.
