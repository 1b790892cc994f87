# nuswing

nuswing is a standard-cell library for IHP SG13G2. It is built around RXBUF_EN, a receiver that restores reduced-swing clocks and strobes to full 1.2 V logic. The receiver compares its input IN with a reference VREF in an NMOS pair with a PMOS mirror load, and a small helper transistor on IN pulls the comparator's output down beside the pair. A small sharpening inverter, a second inverter and an output driver for 65 fF follow the comparator. Its tail current comes from VBIAS, and EN switches the tail, so Y is low while EN is low. One BIASGEN on the same VREF feeds VBIAS to up to eight receivers, and its own EN switches the whole low-swing domain off.

Every cell is drawn by Python code from a table of the kit's layout rules, checked with the kit's DRC and LVS, characterised with ngspice on the extracted netlist and placed and routed in a small OpenROAD block. You use the library like any other. Place RXBUF_EN at the edge of a low-swing domain, feed its VREF from the domain's reference and its VBIAS from a BIASGEN on that VREF, and let the router connect the logic cells.

## Cells

| Cell | Release | Function | Signal pins |
| --- | --- | --- | --- |
| RXBUF_EN | 1 | Y = IN & EN | IN, VREF, VBIAS, EN, Y |
| BIASGEN | 1 | bias for up to 8 receivers on one VREF, off while EN is low | VREF, EN, VBIAS |
| INV_X1 | 1 | Y = !A | A, Y |
| BUF_X2 | 1 | Y = A | A, Y |
| TAPCELL | 1 | ties NWell to VDD and the substrate to VSS | none |
| TIE_X1 | 1 | HI = 1, LO = 0 | HI, LO |
| FILL_X1, FILL_X2, FILL_X4, FILL_X8 | 1 | rails and wells only | none |
| RXBUF | 2 | Y = IN, without the enable | IN, VREF, VBIAS, Y |
| INV_X4, BUF_X8 | 2 | Y = !A, Y = A | A, Y |
| CKBUF_X4, CKBUF_X12 | 2 | Y = A with equal rise and fall delay | A, Y |
| RXBUF_PSW, RXBUF_LP | 3 | Y = IN & EN, with a PMOS switch or a stacked low-power receiver | as RXBUF_EN |
| VREFGEN | 3 | programmable VREF ladder | VREF, SEL[n] |

Every cell also has VDD and VSS. The receivers work at two input swings, 0 to 0.85 V with VREF at 0.55 V and 0 to 0.65 V with VREF at 0.52 V.

The receiver needs VREF well above mid-swing, because its NMOS pair needs gate drive. The rx_vref bench measures the VREF range of each swing. With 10 fF or 65 fF on Y, RXBUF_EN stays free of logic errors with its duty-cycle error within 5 points for VREF from 0.47 V to 0.80 V on the 0.85 V swing, where 0.80 V is the top of the sweep, and from 0.47 V to 0.58 V on the 0.65 V swing, at both CI corners on the extracted netlists (`signoff run signoff/nuswing.toml`). At all seven corners (`make pvt`) the range of the 0.65 V swing narrows to 0.47 V to 0.57 V, and that of the 0.85 V swing stays 0.47 V to 0.80 V.

All cells share the row site NuswingSite, 0.48 um by 3.78 um. The rails are on Metal1, signal pins are on Metal1 over the routing tracks, and the bias pins VBIAS and VREF run on Metal3 at y = 1.47 um and y = 2.31 um. Logic cells have no taps, so you place TAPCELL at both ends of every row and every 36 um between.

The cells also abut the kit's sg13g2_stdcell cells in the same rows, because NWell, pSD and the rail ties stop where the kit's cells stop theirs. NWell starts at y = 1.75 um, pSD over the PMOS devices runs from 1.76 to 3.60 um and 0.07 um past each side, and TAPCELL's ties run from side to side with a contact on every vertical track. The abutment check of sign-off places every nuswing cell beside sg13g2_inv_1, sg13g2_inv_16, sg13g2_buf_1, sg13g2_buf_16, sg13g2_tiehi, sg13g2_tielo, sg13g2_dfrbp_1, sg13g2_sdfbbp_1, sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8 and sg13g2_antennanp in every flip. The check passes with all of them, so no kit cell was left out for markers of its own.

## Enable order

BIASGEN and each RXBUF_EN have an enable input. With BIASGEN's EN low, its reference current stops and VBIAS is held at VSS. With a receiver's EN low, its tail is off and Y is low. With both low and IN clocked, the domain draws only leakage.

Raise BIASGEN's EN before the enable of any receiver on its VBIAS, and lower it only after every one of those receivers is disabled. A receiver whose EN is high while BIASGEN is off runs on leakage and its Y is not defined. The stretch row biasgen_off_starved measures that forbidden state. doc/design/receiver.rst gives its figures, and the tail current 1 us after BIASGEN's EN rises.

## Set-up

You need Python 3.11 or later, make and the venv module of Python. You also need `signoff`, the sign-off tool that judges what the project builds. The project does not ship it. On this machine it is on PATH, and it finds ngspice, KLayout, Magic, Netgen and the PDK under `$PDK_ROOT/ihp-sg13g2` by itself.

On a fresh machine the whole set-up is two commands. Run `make` first. It creates `.venv`, installs nuswing with its test dependencies from PyPI, draws and extracts every cell, characterises the Liberty of the CI corners into `build/lib/` and writes the Verilog into `build/verilog/`. Characterisation takes about 8 processor-minutes, spread over every core that the process may use. Then run the test command of the Testing section below, which builds anything that is out of date, runs the tests and signs the library off.

## Build targets

| Target | What it does |
| --- | --- |
| `make` | creates `.venv`, installs the package, draws the GDS and LEF with `python -m nuswing.build`, extracts the netlists with `signoff extract signoff/nuswing.toml`, characterises the CI corners with `python -m nuswing.characterise` and writes the Verilog with `python -m nuswing.verilog` |
| `make views` | the same up to the extracted netlists |
| `make models` | the Liberty of the CI corners in `build/lib/` and the Verilog in `build/verilog/` |
| `make lef` | copies the freshly built `build/lef/*.lef` over the committed `lef/` |
| `make lib` | copies the freshly characterised `build/lib/*.lib` over the committed `lib/` and writes `verilog/` from them |
| `make study` | runs the bench decks on the schematics through `signoff sim --schematic`, and the enable study, with `python -m nuswing.study` |
| `make study-extracted` | runs the bench decks on the netlists of `signoff extract`, `python -m nuswing.study --extracted` |
| `make pvt` | characterises the other five corners into `build/pvt/lib/` and runs `signoff run signoff/nuswing_pvt.toml`, the specification at every corner |
| `make clean` | removes `build/` |

Run `make lef` after any change to a generator and commit the result, since a test compares the committed LEF with a fresh build. In the same way run `make lib` after any change that moves a netlist or the characteriser, and commit `lib/` and `verilog/`.

## Views

| View | Path | Source |
| --- | --- | --- |
| Schematic | `cells/CELL.cdl` | written by hand |
| Generators | `nuswing/cells/` | Python, drawn from `rules/sg13g2.toml` |
| GDS | `build/gds/CELL.gds` | `python -m nuswing.build`, never committed |
| LEF | `lef/CELL.lef`, `lef/nuswing_site.lef` | `python -m nuswing.build`, copied by `make lef` |
| Extracted netlist | `build/extracted/CELL.spice` | `signoff extract signoff/nuswing.toml` |
| Liberty | `lib/nuswing_CORNER.lib`, `lib/nuswing_rx085_CORNER.lib`, `lib/nuswing_rx065_CORNER.lib` | `python -m nuswing.characterise` on the extracted netlists, copied by `make lib` for tt_27 and ss_m40 |
| Verilog | `verilog/CELL.v` | `python -m nuswing.verilog`, function and delays from the committed typical Liberty |
| Datasheets | `doc/datasheets/CELL.rst` | Liberty and the bench results |

Committed views are generated files, and each names in its header the command that wrote it. Views that are not built yet stand as rows in `signoff/pending`.

## Characterisation

`python -m nuswing.characterise` runs ngspice on `build/extracted/CELL.spice` with the kit's models, at the corner's temperature and supply. One ngspice process sweeps the whole grid of one timing arc, or the leakage states and pin charges of one cell, at one corner, and a pool with one worker per available core shares the processes. Each process runs on one thread. A missing crossing, a failed measurement or an ngspice error stops the run and names the cell, the arc, the corner and the grid point. The same netlists give the same files, byte for byte.

After a change to a layout, a schematic or the characteriser, run `make lib` and commit `lib/` and `verilog/`. CI characterises every landing again, and signoff's rebuilt check fails while a committed table differs from the fresh one by more than 1 % or 0.5 ps.

| File | Cells | Input swing and thresholds |
| --- | --- | --- |
| `lib/nuswing_CORNER.lib` | BIASGEN, TAPCELL | inputs from 0 V to VDD, thresholds at 50 % of VDD |
| `lib/nuswing_rx085_CORNER.lib` | RXBUF_EN | IN from 0 to 0.85 V with VREF at 0.55 V, thresholds at 64.7 % |
| `lib/nuswing_rx065_CORNER.lib` | RXBUF_EN | IN from 0 to 0.65 V with VREF at 0.52 V, thresholds at 80 % |

A threshold applies to each input's own swing, so IN's delays run from VREF. Liberty holds one input threshold for a whole library, so EN's delays in the receiver files run from 64.7 % or 80 % of VDD and not from 50 %. At an EN slew of 1 ns, whose ramp takes 1.67 ns, that moves a delay by 0.245 ns (rx085) or 0.5 ns (rx065) against a 50 % reference, shorter for a rising EN and longer for a falling one. Output thresholds are at 50 % of VDD, and slews run from 20 % to 80 %, as in the kit's libraries. Inputs are straight ramps, and a slew of the index is 60 % of the ramp's time.

The receiver files hold the IN to Y and EN to Y arcs, each at the slowest state of the other input that lets it move Y, which for Y = IN & EN is the other input high. The grid has input slews from 0.015 ns to 1 ns and loads from 2 fF to 150 fF. It holds rx250's 50 ps edge as the slew of 0.03 ns and its loads of 10 fF and 65 fF. max_capacitance is 0.1 pF, the largest load of the grid at which every rx250 row holds at both CI corners and both swings. At 0.15 pF the 0.65 V swing makes 10 logic errors at ss_m40, because Y is still below half of VDD in the middle of IN's high phase. VREF and VBIAS are analog pins with no arcs, and every receiver cell is `dont_use`, so synthesis never maps logic onto it.

VBIAS comes from a BIASGEN on a VREF source of the same level, with EN high. That BIASGEN has a supply of its own at the corner's VDD, in the characteriser and in the fixture of `signoff/library.toml` and `signoff/nuswing_rx065.toml`, so its current enters neither the receiver's leakage nor its energy.

| Figure | How it is measured |
| --- | --- |
| delay, slew | from the input's threshold to Y at 50 % of VDD, and from 20 % to 80 % of VDD, in runs that start from the operating point and last 3 ns past the input's ramp |
| pin capacitance | charge that the input's source delivers over a 50 ps slew, over the swing, the larger of the two edges and of every state of the other inputs |
| analog pin capacitance | charge over a 50 mV step of VREF, or of VBIAS in series with the fixture, in every input state; BIASGEN's VBIAS from its admittance at 100 MHz |
| leakage | power from every source but the fixture's at the operating point of each input state, the larger of the default gmin and 1e-15 |
| energy | supply energy of the same run less the load's C V squared on a rising output, less the first state's static power up to the input's threshold and the power at the run's end after it |

The receiver's tail takes up to 16 ns to settle after EN rises, longer than a run. The energy therefore reads the second state's static power at the end of the run, so that this settling does not count as energy. Energies of a single edge can be negative, because the static power of the two states differs by up to 45 uA, and only the sum of a rise and a fall is a physical figure.

BIASGEN appears with its area, its pins, EN's capacitance and its leakage with EN low. Its current with EN high is the bias current that `biasgen_dc` states, and it has no arcs. TAPCELL appears with its area alone.

## Benches

Each figure of the specification is measured once, in a plain ngspice deck under `benches/`. `signoff/benches.toml` names the decks, and both `signoff/nuswing.toml` and `signoff/nuswing_pvt.toml` include it, so CI and `make pvt` run the same decks on the extracted netlists.

| Bench | What it measures |
| --- | --- |
| `biasgen_dc` | tail current of one RXBUF_EN fed by BIASGEN at each swing's VREF, BIASGEN's own supply current, the supply current with both enables low and IN clocked, and the same with the receiver enabled under a disabled BIASGEN |
| `biasgen_start` | the tail current 1 us after BIASGEN's EN rises, which releases the bias core from zero current |
| `rx_dc` | trip point minus VREF and V(NTAIL) with IN low, at both swings, and over mismatch at tt_27 |
| `rx250` | levels, logic errors, delay and duty-cycle error at 250 MHz with 10 fF and 65 fF on Y, the duty-cycle error with the receiver's VREF moved by 45 mV either way, and power at 10 fF |
| `rx_off` | RXBUF_EN supply current with EN low, IN clocked, held high and held low |
| `rx_vref` | the width of the VREF range, stepped by 10 mV with BIASGEN on the same VREF, over which RXBUF_EN stays correct at 250 MHz with 10 fF and with 65 fF on Y |
| `biasgen_mismatch` | BIASGEN and its receivers on the kit's mismatch sections: the tail's mean, standard deviation and lowest over 200 samples at each swing, and `rx250` run again on the five samples of lowest tail, judged on logic errors, delay and duty-cycle error |

`biasgen_mismatch` is a script, `nuswing/mismatch.py`, and not a deck. It draws each sample from the kit's mismatch sections with its own seed, 1 to 200, takes the tail of both loaded receivers from an operating point of the `rx250` circuit, and runs `rx250.sp` on the chosen seeds with its measurements unchanged. Two added lines print the tails at the start of that run, which must equal the sample's, so both runs drew the same devices. A corner took 30 to 33 processor-minutes on the extracted netlists in `make pvt`, so only `signoff/nuswing_pvt.toml` includes `signoff/biasgen_mismatch.toml`, and `make pvt` runs it at all seven corners.

While you design, `signoff sim signoff/nuswing.toml BENCH` prints every figure of one bench at the CI corners. Add `--schematic` to simulate `cells/*.cdl` instead of the extracted netlists, and use `signoff/nuswing_pvt.toml` for all seven corners. `make study` runs every bench this way and writes the figures to `build/study/figures.txt`. It judges nothing, since only `signoff run` does.

Three planted faults sit in `tests/faults/`. `rx_in_vref_swap.patch` swaps IN and VREF and `rx_tail_cut.patch` cuts the tail node of RXBUF_EN, and `biasgen_no_startup.patch` removes the start-up device of BIASGEN. The faults check of `signoff/nuswing.toml` applies each to a copy, redraws and extracts the one cell it touches, and expects a row to fail.

## Sign-off

`signoff run signoff/nuswing.toml` judges the library. Only a last line of SIGNOFF PASS signs it off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and SIGNOFF FAIL means that something failed that is not. The run writes its logs and `report.json` to a folder under `build/signoff/` that bears the configuration's name.

## Open items

`signoff/pending` lists every open item with its reason, one row a line, and CI prints it. A row's key names the item in full.

| Key | Covers |
| --- | --- |
| `NAME:CHECK` | a whole check of the configuration `signoff/NAME.toml` |
| `NAME:CHECK:ITEM` | one item of that check, such as `nuswing:lvs:RXBUF` |
| `NAME:*` | the whole configuration, allowed only while `signoff/NAME.toml` does not exist |
| `release1:KIND:ITEM` | the project's own work for a release, such as `release1:bench:rx_enable` |

A `*` in an item may never match a name of release 1. The names of release 1 are its cells, the items of every `release1:` row, and the benches and specification rows of its cells. `RXBUF*` is refused because it matches RXBUF_EN, while `CKBUF_X*` is allowed. You can check the list with `python -m nuswing.release --pending-only`, which also prints what keeps release 1 open.

## Release 1

Release 1 is complete when three runs on the release commit leave open only rows that name items of release 2 or release 3. The runs are `signoff run signoff/nuswing.toml`, `signoff run signoff/nuswing_rx065.toml` for the receiver views at the 0.65 V swing, and `signoff run signoff/nuswing_pvt.toml` for every corner. CI runs the first two at the two corners tt_27 and ss_m40, so the corner run is part of the release and not of CI.

After the three runs, `python -m nuswing.release` reads `signoff/pending` and the three reports. It lists each row or failed item that blocks release 1 and exits non-zero while any remain. A report also blocks when a file that the run read has changed since.

## Testing

```
make check
```

This builds what is out of date, the Liberty of the CI corners included, and runs the tests with `pytest -v -n auto --dist loadfile`, which spreads the test files over every available core. Then it runs `signoff run signoff/nuswing.toml` and `signoff run signoff/nuswing_rx065.toml`. The tests in `tests/test_models.py` simulate the extracted netlists and run rx_off and rx250 through `signoff sim`, so they need the views that `make` builds. CI runs `.ci/run`, which installs the apt packages it needs, runs this command and prints `signoff/pending`.
