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

On a fresh machine the whole set-up is two commands. Run `make` first. It creates `.venv`, installs nuswing with its test dependencies from PyPI and builds every view. Then run the test command of the Testing section below, which builds anything that is out of date, runs the tests and signs the library off.

## Build targets

| Target | What it does |
| --- | --- |
| `make` | creates `.venv`, installs the package, draws the GDS and LEF with `python -m nuswing.build` and extracts the netlists with `signoff extract signoff/nuswing.toml` |
| `make lef` | copies the freshly built `build/lef/*.lef` over the committed `lef/` |
| `make study` | runs the bench decks on the schematics through `signoff sim --schematic`, and the enable study, with `python -m nuswing.study` |
| `make study-extracted` | runs the bench decks on the netlists of `signoff extract`, `python -m nuswing.study --extracted` |
| `make pvt` | runs `signoff run signoff/nuswing_pvt.toml`, the specification at every corner |
| `make clean` | removes `build/` |

Run `make lef` after any change to a generator and commit the result, since a test compares the committed LEF with a fresh build.

## Views

| View | Path | Source |
| --- | --- | --- |
| Schematic | `cells/CELL.cdl` | written by hand |
| Generators | `nuswing/cells/` | Python, drawn from `rules/sg13g2.toml` |
| GDS | `build/gds/CELL.gds` | `python -m nuswing.build`, never committed |
| LEF | `lef/CELL.lef`, `lef/nuswing_site.lef` | `python -m nuswing.build`, copied by `make lef` |
| Extracted netlist | `build/extracted/CELL.spice` | `signoff extract signoff/nuswing.toml` |
| Liberty | `lib/` | ngspice runs on the extracted netlists |
| Verilog | `verilog/CELL.v` | function and delays from the typical Liberty |
| Datasheets | `doc/datasheets/CELL.rst` | Liberty and the bench results |

Committed views are generated files, and each names in its header the command that wrote it. Views that are not built yet stand as rows in `signoff/pending`.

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

This runs the tests with `pytest -v`, then `signoff run signoff/nuswing.toml` and `signoff run signoff/nuswing_rx065.toml`. CI runs `.ci/run`, which installs the apt packages it needs, runs this command and prints `signoff/pending`.
