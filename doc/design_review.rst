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
     - The rx250 rows rx_delay_RXBUF_EN_s065 and rx_duty_RXBUF_EN_s065 and the rx_dc row rx_headroom_RXBUF_EN_s065 at ss_m40 in ``signoff run signoff/nuswing.toml``. With 10 fF on Y the receiver meets the delay and duty rows there. With 65 fF it does not (852 ps), which is finding P1, open in ``nuswing:spec:rx_delay_RXBUF_EN_s065``. NTAIL is 24 mV at ss_m40, a stretch miss listed in ``release1:stretch:rx_headroom_RXBUF_EN_s065``.
   * - R2
     - A receiver that missed R1 by 16 points at ss, -40 C passed CI, which ran tt at 27 C and ss at 125 C.
     - serious
     - CI runs tt_27 and ss_m40. The other five points run in ``make pvt``.
     - The corners of the locked specification, run by ``make check``. ``make pvt`` runs ``signoff/nuswing_pvt.toml`` with every bench at all seven points, and the rows it misses are open in the ``nuswing_pvt:spec`` rows.
   * - R3
     - One BIASGEN of 30 uA gave a tail of 14.1 uA with IN at 0 V and 18.2 uA with IN at 0.65 V, so the 15 uA row depended on an unstated input. A plain mirror ran at a ratio of 0.31 to 0.90.
     - serious
     - BIASGEN is a replica bias with its own VREF input, so each receiver carries the reference current with IN low. The tail row is split by swing, with EN high and IN at 0 V.
     - The biasgen_dc rows biasgen_tail_s085 and biasgen_tail_s065, met at all seven corners of ``signoff run signoff/nuswing_pvt.toml`` (16.96 uA at ss_150 to 35.49 uA at tt_m40).
   * - R4
     - With 1 pF on VBIAS and seven of eight receivers enabled together at ss, -40 C, VBIAS fell from 0.460 to 0.397 V. The running receiver's duty-cycle error reached 18.1 points for 8 cycles, and NGATE took 116 ns to settle.
     - serious
     - The enable is break-before-make. MN34 is sized to settle within 4 cycles at ss_m40, and BIASGEN holds VBIAS by its output impedance and a MOS capacitor. The datasheet states how many receivers may be enabled at once.
     - The rx_enable bench with rx_enable_settle, rx_enable_neighbour and rx_enable_all, open in ``release1:bench:rx_enable``. The datasheet is open in ``release1:datasheets``.
   * - R5
     - A characteriser that wrote the rx065 Liberty files at the 0.85 V swing still ended SIGNOFF PASS, because CI ran only ``signoff/nuswing.toml``.
     - serious
     - ``signoff/nuswing_rx065.toml`` judges those Liberty files on the extracted netlists, with IN from 0 to 0.65 V, VREF at 0.52 V and VBIAS from a BIASGEN fixture.
     - ``signoff run signoff/nuswing_rx065.toml``, which ``make check`` runs. No Liberty exists yet, so its checks are open in ``nuswing_rx065:liberty``, ``nuswing_rx065:logic``, ``nuswing_rx065:arcs`` and ``nuswing_rx065:reference``, and the BIASGEN fixture and the VREF bias are added with the Liberty files.
   * - R6
     - A self-biased reference without start-up met the old row, tail current 5 us after VDD ramps up, at tt_27, ss_m40 and ss_150. Only a core held at zero current stayed off.
     - serious
     - The start-up bench holds the core at zero current with VDD at its full value, releases it and reads the tail 1 us later. If BIASGEN has a start-up circuit, a planted fault removes it.
     - The biasgen_start row biasgen_startup, met at all seven corners. The bench holds VBIAS at VSS through a switch of its own until it releases the core, because today's BIASGEN has no enable. Its reference is a PMOS with its gate on VSS and is not self-biased, so it has no start-up circuit and the fault biasgen_no_startup is not planted.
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
     - The faults check, open in ``release1:fault:rx_in_vref_swap`` and ``release1:fault:rx_tail_cut``.
   * - Liberty corners
     - Committing Liberty for all seven points would force them into CI through the rebuilt check.
     - minor
     - Liberty is committed for the CI corners only.
     - The rebuilt check of ``signoff/nuswing.toml``. No Liberty is built yet.
   * - Tail cut
     - With the tail cut, Y never rises, so crossing measures void the run.
     - minor
     - Levels and logic errors come from sampled values, and expected misses go in the bench's may_fail.
     - rx250 prints levels and logic errors from the extremes and from samples in the middle of each input phase, and a stand-in that never switches fails them in ``tests/test_bench_rx250.py``. The fault rx_tail_cut is planted, and its entry rx_tail_cut_trip is caught by rx_offset_RXBUF_EN_s085. Its rx250 entry is open in ``nuswing:faults:rx_tail_cut``, because the clean receiver already fails rx_high_RXBUF_EN_s085 with 65 fF on Y.
   * - 1 GHz
     - At 1 GHz, ss, -40 C and the 0.65 V swing, Y stays high and its crossing measures fail.
     - minor
     - Those measures are in rx1g's may_fail.
     - The rx1g bench, open in ``release1:study:1ghz``.
   * - rx065 Verilog
     - The Verilog delays come from the rx085 Liberty, which the rx065 configuration would hold out of range.
     - minor
     - The rx065 configuration names no Verilog.
     - ``signoff/nuswing_rx065.toml`` sets no ``verilog``. Its checks are open in the ``nuswing_rx065`` rows until Liberty exists.
   * - CI budget
     - The CI budget was given for 8 cores only.
     - minor
     - The budget is 100 core-minutes in all.
     - The figures that each closing note reports. No test measures it.
   * - 150 C
     - The bias target ran from -40 to 125 C while the specification also holds 150 C.
     - minor
     - The tail target covers every point of the specification.
     - The biasgen_tail rows in ``make pvt``, which runs every bench at all seven corners, ss_150 included. The tail is 16.96 uA at ss_150.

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
     - The NMOS band runs from 0.48 to 1.44 um and the PMOS band up to 3.30 um. RXBUF_EN's fingers hang from 1.44 um, and BIASGEN takes its band from TAPCELL's drawn ties. A device wider than its band takes more fingers, but the widest fingers of today's sizes (0.95 um in MN4, MN34 and BIASGEN's replica of MN4) fit the 0.96 um band, so no device changed.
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
     - rx250 with both loads. The case held: with 65 fF the receiver reaches 90.90 % of VDD at ss_m40, its duty-cycle error is -7.11 points at tt_27 and its delay 918 ps at ss_m40 (0.85 V swing). These rows are open in the ``nuswing:spec`` rows of rx250 until the redesign.
   * - P3
     - BIASGEN drew 33 uA at all times, 39 uW at tt, 27 C with every receiver disabled.
     - BIASGEN gets EN, and biasgen_off bounds the disabled domain at 1000 nA with IN clocked.
     - biasgen_dc's off_idd_na, row biasgen_off. The case held: 32818 nA at tt_27, because BIASGEN has no enable yet. Open in ``nuswing:spec:biasgen_off``.
   * - P4
     - The receiver drew 44 uW at tt, 27 C against 8 to 14 uW in the paper's process.
     - The stretch rows rx_power and biasgen_supply, printed at every run.
     - rx250's power_uw and biasgen_dc's isupply_ua. The case held: 44.6 uW and 32.8 uA at tt_27, listed in ``release1:stretch:rx_power_RXBUF_EN_s085`` and ``release1:stretch:biasgen_supply``.
   * - R10
     - A receiver left enabled with VBIAS at VSS ran on leakage, Y above half of VDD for 59 % of the cycle at tt, 125 C, while biasgen_off with IN at 0 V would still pass.
     - biasgen_off clocks IN, and the stretch row biasgen_off_starved measures the forbidden order.
     - biasgen_dc clocks IN at the 0.85 V swing for both figures. Today's BIASGEN cannot be switched off, so the forbidden state itself is not reached yet; the rows are open in ``nuswing:spec:biasgen_off`` and ``release1:stretch:biasgen_off_starved``.
   * - R13
     - At the 0.65 V swing and ss, -40 C, VREF moved by -45 mV gave +6.75 points.
     - Rows rx_duty_offset at every corner, with the receiver's VREF moved by 45 mV either way.
     - rx250's dcd_offset_pct, rows rx_duty_offset_RXBUF_EN_s085 and rx_duty_offset_RXBUF_EN_s065. With 10 fF the -45 mV run gives +6.73 points at ss_m40 on the 0.65 V swing, so the case held, and with 65 fF the larger error is -10.74 points at tt_27. Open in the ``nuswing:spec:rx_duty_offset`` rows until the redesign.
   * - Faults
     - The specification names two faults, IN and VREF swapped and the tail cut.
     - Both are patches in ``tests/faults/`` that redraw and extract RXBUF_EN alone.
     - ``signoff run signoff/nuswing.toml``, faults check. rx_in_vref_swap_trip and rx_tail_cut_trip are caught by rx_offset_RXBUF_EN_s085. The rx250 entries cannot show yet, because the clean receiver fails their rows with 65 fF; they are open in ``nuswing:faults:rx_in_vref_swap`` and ``nuswing:faults:rx_tail_cut``.
