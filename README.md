# fieldsizer

fieldsizer sizes current-steering weight DACs on the SKY130 open PDK for linearity and dynamic range. The sizing is proved on a 10-bit synapse DAC that fieldsizer sizes, that is drawn by Magic Tcl generators in this repository, and that is signed off after extraction. A neuron that sums four such DACs follows.

## 1. Set-up

The project needs the SKY130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice 45, tclsh with tcllib (`math::special`), and the sign-off command `signoff`, which judges DRC, LVS, extraction and every row of the specification. `signoff` checks no antenna rules, so the project runs Magic's antenna check on the row itself. `.ci/run` installs the Debian packages and checks that the other tools are present.

The make targets are given in the following table. Each time is the wall-clock time of the target in the `.ci/run` of 2026-12-20 on a clean clone of 4bc2fe6 on this machine (8 cores), where `make` ran first and the other targets found the build done.

| Command | What it does | Time |
|---|---|---|
| `make` | fits the mismatch constants, writes the placement order, sizes the DAC, and builds every netlist and layout from source into `build/` | 242 s |
| `make test` | runs the eighteen tcltest suites, among them the abutment tests of every pair of neighbours in the row and the tests of the drawn row | 261 s |
| `make check-gradient` | checks the committed placement order against the specification's gradients | under 1 s |
| `make check-antenna` | runs Magic's antenna check with the kit's rules on the drawn row, `bin/antenna`, and fails on a violation or on a check that does not finish | 43 s |
| `make check-margins` | sets the sizing's σ of each saturation margin beside the bias bench's spread in the table of the last `signoff run`, and fails where they differ by more than 25 % | under 1 s |
| `make signoff` | runs `make`, then `signoff run signoff/synapse_dac.toml`, whose output it keeps in `build/check/signoff.txt` | 274 s |
| `make check` | runs `make test`, `make check-gradient`, `make check-antenna`, `make signoff` and `make check-margins`, prints `signoff/pending`, and repeats the signoff verdict as its last line | 580 s |
| `make clean` | removes `build/` | under 1 s |

`make check` is the project's test command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of open items.

## 2. Layout of the repository

The folders are listed in the following table.

| Path | Contents |
|---|---|
| `fieldsizer/` | Tcl package of the sizing engine |
| `bin/fieldsizer` | command-line front end of the engine |
| `fit/` | ngspice decks of the pair mismatch fit and the fitted constants `mismatch.tcl` of W = 0.42 µm, the families W = 1, 2 and 4 µm in `fit/w1/`, `fit/w2/` and `fit/w4/`, and the check at unused widths in `fit/widths/` with its result `fit/widths.tcl` |
| `design/synapse_dac/` | the sizing specification `dac_spec.tcl`, the generated placement order `order.tcl` and `sizes.tcl`, the device files `latch.tcl` and `bias.tcl`, the netlister `netlist.tcl`, the cell netlists and the row's netlist `synapse_dac.spice` |
| `layout/` | Magic Tcl layout generators, the row generator `row.tcl`, `draw.tcl` with the drawing procedures that they share, and the Magic part of the antenna check, `antenna.tcl` |
| `bin/antenna` | the antenna check's front end, which runs Magic and judges its log |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | configuration, the locked specification and the pending list |
| `doc/` | design review table and study reports |
| `tests/` | tcltest suites, the KLayout macros `pair.py`, which places two blocks side by side, and `row_view.py`, which lists the instances and labels of the drawn row, own inputs in `cases/`, taken files in `fixtures/`, deliberate test bugs in `faults/` |
| `.ci/run` | continuous integration script |

The engine's rules, their units and their proof cases are described in *Sizing rules of fieldsizer*, the mismatch fit in *Mismatch fit of nfet_01v8*, the sizing of the DAC in *Sizing of the synapse DAC*, the latches and the LSB cell in *Latch, drivers and the LSB cell*, the bias blocks and the loads in *Bias blocks and loads of the synapse DAC*, the rails that the blocks share in the row, with the abutment tests of every pair of neighbours, in *Rails and seams of the synapse DAC row*, and the drawn row, its antenna check and its first runs in *Drawn row of the synapse DAC*. `bin/fieldsizer help` lists its commands.

`make` runs five steps in order. `make fit` writes `build/fit/mismatch.tcl`, the `mismatch.tcl` of `build/fit/w1`, `w2` and `w4`, and the width check `build/fit/widths.tcl`. `make order` runs `bin/fieldsizer order` on the specification and writes the placement order `build/order/order.tcl`, whose groups the sizing's Monte Carlo reads. `make size` runs `bin/fieldsizer size` on `design/synapse_dac/dac_spec.tcl` and writes `build/size/sizes.tcl`. `make netlist` writes the netlists of `dac_cell`, its group-end variant `dac_cell_end`, `lsb_cell`, `bias_local`, `bias_global` and `load` into `build/design/`, with the bench parameters `build/design/sizes.spice`, from the sizes, and the row's netlist `synapse_dac.spice` from the sizes and the order. `make layout` draws the same six cells into `build/layout/`, and then the row `synapse_dac` from them in the slots of the order. Every layout generator reads the rails of the row from `draw::rail_plan` in `layout/draw.tcl`. Netlists and layouts take the switch device from the sizes, the sizes of the latch from `design/synapse_dac/latch.tcl` and those of the bias devices and loads from `design/synapse_dac/bias.tcl`. The fit files, the width check, `order.tcl`, `sizes.tcl`, the six cell netlists and the row's netlist are committed as copies, and the sign-off check rebuilt compares each with the file just built, so after a change the new files are copied over the committed ones.

The fit, the width check and the sizing each claim their run folder under `build/` with a lock file, so a second run in the same folder is refused while the first lives. A run whose `make` is stopped stops its ngspice runs and writes nothing, so the next `make` starts clean.

`make check-gradient`, a step of `make check`, runs `bin/fieldsizer gradient` on the committed order. It prints the worst |INL| of a linear and a quadratic gradient over the four sign combinations and two reference models, and fails where that exceeds the specification's budget of 0.2 LSB. `make check-margins`, the step after `make signoff`, runs `bin/fieldsizer margins` on the committed sizes and on `build/signoff/synapse_dac/spec/values.csv`.

`signoff/synapse_dac.limits.toml` and the keys of `signoff/pending` are locked copies of the specification and are never edited here, apart from dropping or narrowing pending rows.
