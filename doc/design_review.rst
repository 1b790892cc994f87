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
     - The rows rx_delay_RXBUF_EN_s065, rx_duty_RXBUF_EN_s065 and rx_headroom_RXBUF_EN_s065 at ss_m40 in ``signoff run signoff/nuswing.toml``. The schematic figures of ``python -m nuswing.study`` are in the receiver design page. No bench runs on the extracted netlist yet, so these rows are open in ``nuswing:spec:rx_delay_RXBUF_EN_s065`` and its neighbours.
   * - R2
     - A receiver that missed R1 by 16 points at ss, -40 C passed CI, which ran tt at 27 C and ss at 125 C.
     - serious
     - CI runs tt_27 and ss_m40. The other five points run in ``make pvt``.
     - The corners of the locked specification, run by ``make check``. ``make pvt`` runs ``signoff/nuswing_pvt.toml`` at all seven points, and its bench rows are open in the ``nuswing_pvt:spec`` rows and ``release1:corners:150C``.
   * - R3
     - One BIASGEN of 30 uA gave a tail of 14.1 uA with IN at 0 V and 18.2 uA with IN at 0.65 V, so the 15 uA row depended on an unstated input. A plain mirror ran at a ratio of 0.31 to 0.90.
     - serious
     - BIASGEN is a replica bias with its own VREF input, so each receiver carries the reference current with IN low. The tail row is split by swing, with EN high and IN at 0 V.
     - The rows biasgen_tail_s085 and biasgen_tail_s065. ``python -m nuswing.study`` reports the schematic tail at all seven points. No biasgen_dc bench runs on the extracted netlists yet, so both rows are open in ``nuswing:spec:biasgen_tail_s085`` and ``nuswing:spec:biasgen_tail_s065``.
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
     - The row biasgen_startup, open in ``nuswing:spec:biasgen_startup``. The reference of BIASGEN is a PMOS with its gate on VSS and is not self-biased, so it has no start-up circuit and the fault biasgen_no_startup is not planted.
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
     - The study writes ``set num_threads=1`` in each run folder, and the Makefile exports ``OMP_NUM_THREADS=1``. The characteriser is not written yet and has no test.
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
     - The measurement tests in ``tests/test_study.py`` and the fault rx_tail_cut, open in ``release1:fault:rx_tail_cut``.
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
     - The all-corner tail of ``python -m nuswing.study``, and the biasgen_tail rows in ``make pvt``, open in ``release1:corners:150C``.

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
