# MULCAS

MULCAS sizes low-noise readout amplifiers for image sensors on SKY130 at 3.3 V. You give it a specification file, and it sizes a column-level open-loop degenerate common-source amplifier with the noise model of the reference thesis (Synchronous and Asynchronous Detection of Ultra-Low Light Levels Using CMOS-Compatible Semiconductor Technologies, chapter 4), writes its schematic and one ngspice deck a bench and corner, prints every prediction beside its ngspice value, draws the layout in Magic with the kit's own device generators, and writes the LEF, a Verilog-A model and a datasheet. The amplifier is judged by `signoff` on the netlist extracted from its layout.

| Instance | Device | Between |
|---|---|---|
| M1 | sky130_fd_pr__nfet_g5v0d10v5 | drain OUT, gate IN, source and bulk S, in a p-well isolated by deep n-well |
| RS | sky130_fd_pr__res_high_po_0p69 units in series | S to VSS |
| RD | sky130_fd_pr__res_high_po_0p69 units in series | VDD to OUT |
| CL | sky130_fd_pr__cap_mim_m3_1 | OUT (top plate) to VSS |

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V, also biases the deep n-well |
| VSS | ground | substrate, guard ring, RS and CL return |
| IN | input | column line from the pixel source follower |
| OUT | output | to the correlated double sampling stage, whose input capacitance adds to CL |

The same tool sizes a second block, the buffer-shaper charge pulse detector of thesis chapter 6, and writes its two cells, the block and the bias cell that an array shares, as schematics of kit devices. The block is drawn, and `signoff` judges it on its extracted netlist with the bias cell's schematic until the bias cell is drawn too (see The buffer-shaper). The figures of the signed-off column amplifier, with its pins and a picture of its layout, are in the datasheet, `doc/column_amp_datasheet.md`. `doc/column_amp_results.md` gives the margins of each row and the study of the supply rejection.

## Two commands

From a fresh clone, with the SKY130 kit under `$PDK_ROOT` and the machine's EDA tools on your path, two commands take you to a signed-off amplifier:

    make         # check the tools, then build every specification in specs/
    make test    # the project's own tests, on what make left in build/

`make` builds each file of `specs/` in turn with the steps of the block that its `block` key names (`make/column_amp.mk`, `make/buffer_shaper.mk`): it sizes, draws and signs off `specs/column_amp.spec` and writes its views, and it sizes `specs/buffer_shaper.spec`, writes its netlists and decks, draws the block, compares its predictions with ngspice and signs it off with `signoff run signoff/buffer_shaper.toml`. `make SPEC=FILE` builds one file. `make` first checks its tools. When a Debian package that the project uses is missing (tcl, tcllib, gnuplot-nox, patch or git), it installs it if you are root, or stops and prints the one `sudo apt-get install -y ...` line to run. The other tools come with the machine and are never installed by the project: `ngspice`, `magic`, `netgen`, `openvaf`, `$PYTHON_EXE` (a Python with the klayout module), the kit under `$PDK_ROOT/sky130A` and `signoff`. A missing one stops `make` with its name.

`signoff` is the sign-off tool of the machine, `/usr/local/bin/signoff`, which runs `/opt/signoff` (read `signoff help`). It builds nothing. `make` runs it as `signoff run signoff/column_amp.toml`, and as `signoff run signoff/buffer_shaper.toml` for the buffer-shaper, whose bias cell is not drawn yet (see The buffer-shaper). It extracts the layout, runs DRC, LVS and the benches at every corner and temperature of the locked limits, plants each fault of `signoff/column_amp.toml` in a copy of the project, and leaves its results in `build/signoff/column_amp/`: `report.json`, the table of rows in `spec/table.md`, every row's figure in `spec/values.csv`, and each bench's deck and log at each point under `spec/BENCH/POINT/`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. The same configuration signs off the build of any other specification (see Your own specification).

`make` then writes the Verilog-A model and the datasheet of that run into `build/column_amp/views/`, and `make test` checks that the committed ones equal them. `.ci/run` runs these two commands, and between them `make SPEC=tests/cases/column_amp_2pf.spec`, which builds and signs off the 2 pF case of the tests. It counts each of the two builds as one test that passed or failed, and prints `signoff/pending`.

From a clean clone, `make` took 7 min 21 s (both blocks), `make SPEC=tests/cases/column_amp_2pf.spec` 4 min 0 s and `make test` 3 min 58 s on 8 cores in the CI run of commit 60990a0 (15 min 19 s in all), and 19 min 58 s, 12 min 7 s and 13 min 28 s on 2 cores (`taskset -c 0,1`) in the CI run of commit d45ff92 (45 min 33 s in all). `make` runs the sign-off again only when one of its inputs has changed.
## The specification file

The file is a list of `key value` lines with SPICE suffixes (`f p n u m k meg`). Its first key, `block`, names the block that the file specifies, and the other keys are that block's. MULCAS reads the file and never writes it. A file whose first key is not `block`, or which names a block that MULCAS does not have, stops every step with the file and line. A key that is missing, unknown, given twice or garbled, a value without the suffix that its unit needs (`cload 1`), a value in two words (`cload 1 pF`) and a value out of range each stop the run with the file, line and key.

| Key | Unit | Suffix | Column amplifier |
|---|---|---|---|
| block | | | column_amp |
| vdd | V | optional | 3.3 |
| current_budget | A | needed | 8u |
| cload | F | needed | 1p |
| tcds | s | needed | 4u |
| n_tau | | none | 4.6 |
| gain | V/V | none | 8 |
| input_range | V | optional | 60m |
| cell_width | m | needed | 20u |
| sf_width | m | needed | 1.8u |
| sf_length | m | needed | 0.5u |
| sf_current | A | needed | 1u |

The buffer-shaper's file has keys of its own:

| Key | Unit | Suffix | Buffer-shaper |
|---|---|---|---|
| block | | | buffer_shaper |
| vdd | V | optional | 3.3 |
| current_budget | A | needed | 2u |
| c_hp | F | needed | 200f |
| c_lp | F | needed | 1p |
| f_hp | Hz | needed | 160k |
| f_lp | Hz | needed | 1.6meg |
| c_sensor | F | needed | 1f |
| c_par_in | F | needed | 2.9f |
| r_reset | Ohm | needed | 1g |
| buffer_length | m | needed | 1u |

In the column amplifier's file, the last three keys describe the pixel source follower that closes the reset loop (an nfet_g5v0d10v5 with its bulk on VSS, sunk by the column bias). Its gate-source drop V_sf is not a sizing result: MULCAS simulates the follower at every corner and temperature, and solves the reset current from the loop OUT − V_sf = IN = V_GS + I·RS. The benches put the same follower in the loop.

## Your own specification

You can size any specification file. The build goes into `build/NAME/`, where NAME is the file's name without `.spec`. For example, the 2 pF case of the tests builds into `build/column_amp_2pf/`:

    make SPEC=tests/cases/column_amp_2pf.spec

For another specification, `make` checks the tools, sizes, writes the netlists and decks, draws the layout and LEF, runs `mulcas measure` and signs the build off with `signoff run signoff/column_amp.toml -D build=NAME`. The results land in `build/signoff/NAME/`, beside those of the default build in `build/signoff/column_amp/`, which stay as they were. `make signoff SPEC=FILE` runs the sign-off alone, and only when one of its inputs has changed. The Verilog-A model and the datasheet are written for `specs/column_amp.spec` only.

The entry `build` of the configuration's `[vars]` names the build that a run judges, `column_amp` unless `-D` gives another. The configuration includes `build/NAME/signoff.toml`, which `mulcas netlist` writes, and which names the specification and the views of that build:

| Judged | `build/column_amp/` | Another build `build/NAME/` |
|---|---|---|
| layout for DRC, LVS and extraction | `build/column_amp/column_amp.gds` | `build/NAME/column_amp.gds` |
| schematic for LVS | `cells/column_amp.spice` | `build/NAME/NAME.spice` |
| LEF | `lef/column_amp.lef` | `build/NAME/column_amp.lef` |
| benches | `benches/*.spice`, with `benches/column_amp.param` | copies in `build/NAME/benches/`, with the build's own parameters as `column_amp.param` |
| layout faults | `make redraw SPEC=specs/column_amp.spec` | `make redraw SPEC=FILE` |
| equation faults | `bin/mulcas measure specs/column_amp.spec` | `bin/mulcas measure FILE` |
| results | `build/signoff/column_amp/` | `build/signoff/NAME/` |

The benches are copied because `signoff` reads the `.include column_amp.param` of a deck from the deck's own folder. Every run also compares the committed views with the default build (`[[rebuilt]]`), so `make SPEC=FILE` builds the schematic, parameters and LEF of `specs/column_amp.spec` first when they are missing. A name that has no build stops the run with `SIGNOFF ERROR`, naming the missing `build/NAME/signoff.toml`. The open items in `signoff/pending` apply to every build, because a row under the configuration's file name, `column_amp`, covers the run of any build.

Every step of `bin/mulcas` takes `--limits FILE`, and `make` takes `LIMITS=FILE`. Without it, the corners and rows come from the column amplifier's locked limits. The layout generator reads the sizes and the cell width of the build that `MULCAS_BUILD` names, so the drawing always follows the file you sized. The build holds `NAME.spice` and `NAME.param` beside the sizes, and the layout `column_amp.gds`, because the cell is called `column_amp` in every build.

The specification gives the design inputs, and the limits file the rows that the specification has no key for. A key that is looser than its row stops the sizing with both named, because the tool never sizes for a target that `signoff` would fail:

| Key | Row | Stops when |
|---|---|---|
| current_budget | current | the budget is above the row's maximum |
| tcds, n_tau | settling | ln(100) × 0.9 × T_cds / n_tau, the settling that the sizing aims at with 10% kept for extraction, is above the row's maximum |
| gain | gain | the target gain is outside the row |

A load whose MIM would need a side above 30 um, the limit of the kit's cap_mim_m3_1 generator, is split into equal units stacked in one column, each as wide as the cell allows. The schematic holds one instance per unit (`XCL1`, `XCL2` and so on). A load that the cell cannot hold in 12 units stops the sizing.

MULCAS writes a design only when its predictions hold every row at every point. After the last round it evaluates, at all 15 points, each row that the model predicts: the gain window, the noise after CDS, the current, the 1% settling ln(100) RD (CL + C_out), the INL and the input capacitance. A design that misses any of them is never written, and `mulcas size` exits with status 1 and leaves `build/NAME/` as it was. The stop names every row that is missed, at its worst point, with the predicted figure, its limit and how many points lie outside, and it names the other causes in the same message: the INL aim that the linearity step could not reach under the input capacitance cap, a budget below the current that the reset loop needs, and an array that cannot hold the resistor units. Where one key of the specification decides a row, MULCAS then sizes changed copies of the specification quietly and names the value that holds the row, and whether that design holds every other row too:

| Row | Key | Value named |
|---|---|---|
| gain, low corner | gain | the smallest target gain whose low corner stays inside the gain row, in steps of 0.05 |
| gain, high corner | gain | the largest target gain whose high corner stays inside the gain row |
| noise | cload | the smallest load whose noise meets its row, from the kT/C scaling and then in steps of 5% |
| INL | input_range | the largest input range whose INL meets its row, in steps of 2 mV |
| current | current_budget | the smallest budget that sizes (see below) |
| RD units per row | gain | the largest target gain whose RD units fit the rows of the cell, in steps of 0.1 |

Each search tries at most 12 values. For example, `gain 6.6` stops with:

    mulcas size: row gain: predicted 6.291 V/V at ss_rc_low_85 is under its minimum of 6.5 V/V (6 of 15 points outside)
    row noise: predicted 45.93 uV at ss_rc_low_85 is over its maximum of 45 uV (2 of 15 points outside)
    row gain: the smallest target gain whose low corner stays inside the gain row is gain 6.85, and the design then holds every row
    row noise: the smallest load whose noise meets its row is cload 1050f, though the design then misses gain

The rounds end when no size moves, or when a round gives the sizes of an earlier round, which is a cycle. Of a cycle MULCAS keeps the first design that holds every row, or else stops and names each design of the cycle with the rows it misses. A 2 us CDS interval cycles between RD 12 / RS 1 and RD 11 / RS 1 units: the first misses the INL aim under the input capacitance cap and the second needs 8.3 uA at ff_rc_low, 85 °C, so MULCAS stops and names both designs with their causes. A 0.5 pF load settles on one design that misses the noise row (57.35 uV at ss_rc_low, 85 °C), and the stop names `cload 820f` as the smallest load that holds it.

A specification that conflicts with the limits (a budget above the current row, T_cds / n_tau beyond the settling row, a gain outside the gain row) stops in `mulcas characterise`, before any simulation.

Some specifications have no solution with this topology. Settling caps RD at τ_max / (CL + C_out) at the slowest point, and the reset loop then fixes the current at every point at (VDD − V_sf − V_GS) / (RD + RS). When the largest of these currents is above `current_budget`, MULCAS stops, names the budget, the current the loop needs and the point where it is needed, and gives the smallest budget that sizes. For example, a 2 pF load with a 3 us CDS interval needs 9.51 uA at ff_rc_low, 85 °C, which is above the 8 uA current row, so no budget sizes it under the locked limits (`tests/cases/column_amp_3us.spec`, test `cli-2.1`).

The specification files in `tests/cases/sweep/` change one or two keys of the default over loads of 0.5 to 4 pF, target gains of 6.6 to 9.4, CDS intervals of 2 to 8 us, input ranges of 30 to 120 mV and budgets of 3 to 8 uA. Test file `sweep.test` sizes all of them at once with the device fits of the default build and checks each outcome: either every predicted row holds at all 15 points, or the stop names the rows that the file is expected to miss. `make sweep` goes further: it sizes every file, draws each one that sizes and judges it with `signoff run signoff/column_amp.toml -D build=NAME --only drc,lvs,pex,spec`, and writes `doc/sweep.md` with the outcome of each file, the worst figure of each row on the extracted layout and the status of each check. A sizing of the default specification takes 7.0 s after characterisation on one core of this machine, and the stops with their searches took 6.8 s (`gain 6.6`) to 13.3 s (`cload 500f`).

## After a change

The committed views must equal what the build makes: `signoff` compares the schematic, the bench parameters and the LEF, and `make test` compares the model and the datasheet with the last sign-off run. After a change, take the steps of each line that applies, in this order, and commit the files it names.

| Change | Run | Commit |
|---|---|---|
| a size moves (sizing code, specification, limits) | `make`, then `make update` | `cells/column_amp.sizes.tcl`, `cells/column_amp.spice`, `benches/column_amp.param`, `lef/column_amp.lef` |
| the layout moves | `signoff run signoff/column_amp.toml --only pex`, then `make wiring` and `make update` | `layout/column_amp.wiring` and the three views above |
| a figure of the sign-off run moves | `make`, then `make datasheet` | `models/column_amp.va`, `models/column_amp.lib`, `doc/column_amp_datasheet.md` and its PNG files |

`make update` copies the built sizes, schematic, bench parameters and LEF over the committed ones. `make check-sizes` compares the built sizes with `cells/column_amp.sizes.tcl` key by key and names each key that differs (test `cli-5.4`), so a change to the code that should move nothing is shown to move no size. `make wiring` keeps the capacitance that extraction found on OUT and IN for the next sizing (see Wiring on OUT). `make datasheet` writes the model and the datasheet of the last sign-off run over the committed ones. Run `make` and `make test` again before you commit.

## How MULCAS sizes

`make` runs these steps, each only when its inputs have changed:

| Step | Command | Result |
|---|---|---|
| characterise | `bin/mulcas characterise specs/column_amp.spec` | EKV fits (n, I_spec, threshold) of nfet_g5v0d10v5 at every candidate length, its gm/I beside ngspice's at IC = 0.1 and 1, its Early voltage, and the follower's drop, at every locked corner and temperature, in `build/column_amp/device.tcl` |
| size | `bin/mulcas size specs/column_amp.spec` | sizes in `build/column_amp/sizes.tcl`, with every term printed as it is computed |
| netlist | `bin/mulcas netlist specs/column_amp.spec` | `build/column_amp/column_amp.spice` and `column_amp.param`, one standalone deck a bench at every corner and temperature in `build/column_amp/decks/POINT/BENCH.spice`, and the views that the sign-off reads in `build/column_amp/signoff.toml` (for another build, also the bench copies in `build/NAME/benches/`) |
| layout | `MULCAS_BUILD=build/column_amp magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column_amp.tcl` | `build/column_amp/column_amp.gds` and `.mag` |
| measure | `bin/mulcas measure specs/column_amp.spec` | every prediction of the equations beside its ngspice value on the schematic, at every point (see below) |
| lef | `MULCAS_BUILD=build/column_amp magic ... layout/lef.tcl` | `build/column_amp/column_amp.lef` |
| sign-off | `signoff run signoff/column_amp.toml`, and for another build `signoff run signoff/column_amp.toml -D build=NAME` | `build/signoff/column_amp/`, and for another build `build/signoff/NAME/` |
| views | `bin/mulcas views specs/column_amp.spec` | the Verilog-A model, its library, the datasheet and its pictures in `build/column_amp/views/` |

Two more targets work on a built layout. `make redraw` draws it again from the sizes already in the build, and `make check-guard` runs the guard-ring rule on it (see below).

The corners and temperatures come from the locked limits, `signoff/column_amp.limits.toml`, and so do the bounds that sizing aims inside: 90% of the INL and noise rows, and a gain 10% above the gain row's minimum when the linearity step lowers RD/RS. The resistor, MIM, overlap and oxide values at each corner are read from the kit's parameter and model files, so the sizing carries no typed process numbers.

Each round of the sizing prints the slowest point, the resistor unit, the reset point at tt, the choice of M1 and RD/RS, each step of the linearity search, the parts of C_out, and a table with every term at every point: current, V_sf, gain, gm RS, the RS, M1 and RD noise terms and their total after CDS, the settling estimate ln(100) RD (CL + C_out), the INL and the input capacitance.

### Linearity

A signal lowers IN, so the current falls and OUT rises from the reset level. The gain falls with the current, which bends the transfer curve most at the cold ss corners, where V_GS is highest and the drop across RD lowest. MULCAS computes the end-point INL at every point from the reset loop and the EKV law of M1, solved at 33 levels over the input range, and prints it with the other terms.

When the worst point is above 90% of the INL row, the sizing first lowers RD/RS by one RD unit at a time, as long as the least gain stays 10% above the row's minimum and the noise stays under 90% of its row. With two RS units this gives half steps, and a half step leaves one spare place in the last row of the array, which is drawn as a dummy tied to the end dummy. When the ratio cannot move, the sizing raises W/L of M1: it first shortens L toward 1 um at the same width, then widens at 1 um in steps of 9%. Each step lowers V_GS, which raises the drop across RD through the reset loop. The step is taken afresh in every round, from the ratio that the target gain asks for and the base M1.

The width is capped where the input capacitance of M1 reaches 1 pF, because the pixel follower must still drive the column line. The sizing counts the whole gate-drain capacitance (overlap and lightly doped overlap) times 1 + G, the bootstrapped gate-source part (overlaps and the weak-inversion channel) divided by 1 + gm RS, and the extracted IN–OUT wiring times 1 + G. A ratio whose input capacitance is over the cap gives way to the next lower ratio of the same shape, as long as the gain and noise aims above still hold, because a lower gain also lowers the Miller part. When INL cannot be met under the cap in the last round, the sizing stops and names the cap, the best INL it found and where. An earlier round carries its best design forward.

### Wiring on OUT

Sizing budgets the capacitance on OUT part by part: the gate-drain overlap of M1, its drain junction, a third of the poly-to-substrate capacitance of RD, and the wiring. The wiring is read from `layout/NAME.wiring` (`layout/column_amp.wiring` for the column amplifier), which `make wiring` writes from the last extracted netlist of `signoff`, and its IN part also enters the input capacitance. Without a file of its own, a build takes the wiring of the default layout, `layout/column_amp.wiring`, because the same generator draws it, and the sizing says so. With neither file the estimate is 5 fF on OUT and none to IN. The wiring of another load differs from the default layout's, so the first sign-off of a new specification can still find the input capacitance over its row. Run `make wiring SPEC=FILE` after that run, then `make SPEC=FILE` again, and commit `layout/NAME.wiring`. The 2 pF case of the tests keeps `layout/column_amp_2pf.wiring` for this reason. After a layout change, take the steps of After a change.

### Predictions against simulation

`mulcas measure` runs the gain and noise decks of `build/column_amp/decks/` at all 15 points, one ngspice process with one thread per run, as many at once as there are cores (set `MULCAS_JOBS` to use fewer). It evaluates the equations at the built sizes, without the wiring, because the schematic holds none, and prints a table for each quantity with the predicted value, the simulated value and their ratio:

| Quantity | Equation | Simulated as | Window |
|---|---|---|---|
| gain | thesis equation 4.1, with the output resistance of M1 from its Early voltage | `gain` of the gain bench | 25% |
| pole | 1 / (2 pi RD (CL + C_out)) | `f3db_khz` | 25% |
| current | reset loop and EKV law | `idd_reset_ua` | 25% |
| load capacitance | CL + C_out of the time constant | `cout_pf` | 10% |
| noise before CDS | thesis equations 4.8 to 4.10 without the CDS factor | `vn_out_uv` / `gain_1k` of the noise bench | 25% |
| noise after CDS | thesis equations 4.8 to 4.10 | `vn_cds_uv` | 25% |
| CDS factor | the square root of 2 | noise after CDS over noise before | 10% |

It also checks that the bench reads the load from the specification's own text (`cload_spec_pf`) as the value MULCAS read. It exits with status 1 on any disagreement, a missing figure or an ngspice error. It judges no row of the specification, which is the task of `signoff`. In the `make` of the CI run of commit 43a8623 the largest disagreements were a gain ratio of 1.016 (ff_rc_high, 85 °C), noise after CDS 1.022 (ss_rc_low, 27 °C), the pole 0.942 (ss_rc_low, 85 °C), the load 1.042 (ss_rc_low, −40 °C) and the CDS factor 1.057 (ff_rc_high, −40 °C). The simulated CDS factor lies near 1.35 rather than 1.414, because the flicker noise of M1, which CDS suppresses, is part of the noise before CDS, and the model counts thermal noise only.

The EKV fit takes n from the steepest weak-inversion slope. BSIM4 gives nfet_g5v0d10v5 a gm/I hump near IC = 0.06, so `mulcas characterise` finds the model's gm/I about 8.6% under ngspice's at IC = 0.1 and 7.4% under at IC = 1, against a 5% aim, and prints the worst ratio for each length. At M1's operating point, IC near 0.011, the model is about 2.6% over ngspice. Test `device-6.1` keeps this as a listed miss.

## Benches

The benches are plain ngspice decks with no `.lib` and no temperature of their own. `signoff` supplies the corner.

| Bench | Figures |
|---|---|
| `benches/gain.spice` | `gain` at 1 kHz, `f3db_khz`, `idd_ua` (larger of both ends of the input range), `cin_pf` (capacitance on IN from its admittance at 1 kHz), `cout_pf` (capacitance on OUT from its admittance with IN held), `cload_spec_pf` (the specification's own load text), and the reset point |
| `benches/inl.spice` | `inl_pct` (largest deviation from the line through both ends, in percent of the output span), `span_v` (the output span), `in_span_mv` (the input range swept) |
| `benches/settle.spice` | `t_settle_us` (the slower edge), `t_rise_us` and `t_fall_us` (1% settling of OUT after an input step of ∓100 mV over `gain_1k`, counted from the middle of a 1 ns edge), `step_rise_mv`, `step_fall_mv` (the OUT steps seen), `window_us` |
| `benches/psrr.spice` | `psrr_db` (gain from IN over gain from VDD at 1 kHz), `psrr_cds_db` (the same after the CDS pair, which passes a 1 kHz ripple scaled by \|2 sin(pi f T_cds)\|), `gain_in`, `gain_vdd`, `tcds_us` |
| `benches/noise.spice` | `vn_cds_uv` (output noise weighted by the CDS transfer \|2 sin(pi f T_cds)\|², integrated from 1 Hz to 1 GHz, over `gain_1k`), `vn_sqrt2_uv` (the thesis form, the square root of 2 times the integrated output noise over the gain), `vn_out_uv` (the integrated output noise at OUT), `gain_1k`, `tcds_us` |

The benches close the reset loop through the pixel follower, find the reset point with `.op`, then hold IN at that level with the loop open for the analyses. IN is held by an ideal source, also during `.noise`, because the kit gives a fully-on nfet_g5v0d10v5 switch negative thermal noise. The INL bench lowers IN from the reset level by the specification's input range in 1 mV steps. The gain bench also prints `vsf_reset` and `cin_pf`, which two rows of the project's own configuration hold at every corner: the follower's drop must lie between 0.5 and 1.5 V, and the input capacitance must stay under 1 pF. It prints `hold_drift_mv`, the move of OUT when the loop opens, for your information only, because IN is held at the level that the bench has just measured. The noise bench integrates in three bands: 200 points a decade up to 1/T_cds, a linear band of 8 points a CDS period over 400 periods, where the CDS weight swings, and 100 points a decade to 1 GHz with the weight at its mean of 2. Doubling every density moves `vn_cds_uv` by 0.003% on the schematic at tt, 27 °C. The bench stops with an error when the gain at 1 kHz is under 1e-3 or T_cds lies outside 100 ns to 1 ms. The settle bench runs two transients of 20 us from the reset point, with a time step of 5 ns, and stops with an error when OUT moves by less than 1 mV, by less than 50 mV the right way, or is still outside 1% past half of the window. The psrr bench puts the ripple on the amplifier's VDD only, not on the pixel follower's supply, and stops when either gain is under 1e-9 or not a number.

## The layout

M1 sits at the bottom of the cell as interdigitated fingers in its isolated p-well, with its own p+ body ring on S, the n-well ring on VDD around the deep n-well, and the VSS guard ring around both. The resistor rows lie above it, with RS in the middle column, RD units on both sides and a dummy at each end of every row, and CL lies on metal 3 and 4 above the array. Each of OUT, S and VDD takes its own metal 3 track in the channel between M1 and the array.

`layout/column_amp.tcl` draws the cell in named steps, as the kit's device generators do: it checks the sizes, then draws the input device, the wells, the guard ring, the resistor array and the capacitor, routes the nets and places the labels. Each step takes the sizes it reads and the positions that the earlier steps return, and reads no global.

The generator prints the matching of the resistor array as it draws it (from `make` in the CI run of commit 80b74ea):

    layout: every unit's body 0.690 x 44.120 um, 30 units
    layout: RS centroid (10.00, 91.14) um, RD centroid (10.31, 90.05) um
    layout: a dummy at both ends of each of 2 row(s), 4 in all

It stops when the resistor bodies differ in size or when a row lacks a dummy at either end. The two centroids lie within one column pitch and one row pitch of each other. They differ here because 23 RD units fill 24 places, so the last place of the second row is a dummy, which moves the RD centroid 0.31 um right and 1.09 um down.

Before it draws, the generator checks the sizes that it reads. It stops on a missing or garbled size, on a gate length, finger width or unit length under the kit's least (0.50, 0.42 and 0.50 um), and on a MiM side outside 2 to 30 um or a load of no units. The kit's devices are made with `magic::gencell_makecell`, which draws whatever it is given without the kit's own parameter check, so a size past these limits would otherwise be drawn as it stands. Test file `layout_sizes.test` runs the generator on a case at each limit and just past it.

### The guard ring

`make check-guard` runs `layout/guard_ring.py` with `$PYTHON_EXE`, a Python that has the klayout module, on the built GDS. The rule passes only when a closed p+ tap ring (tap and psdm) lies wholly outside the deep n-well, encloses the n-well ring, is at least 0.5 um wide everywhere, has licon, li1 and metal 1 over its whole length, and is joined through contacts and metal 1 to the VSS label of the top cell. The body ring of M1 lies inside the deep n-well and is never counted, so a layout with the guard ring deleted fails. The rule prints each fault with its place in um and exits 1. It exits 2 on a missing or unreadable GDS and on a missing layer. On the column amplifier it prints (from `make test` in the same run):

    guard ring: p+ tap 4.025, 3.350 to 15.975, 33.950 um lies inside the deep n-well and is not counted
    guard ring: ring 0.675, 0.000 to 19.325, 37.300 um, closed, outside the deep n-well, encloses the n-well ring
    guard ring: no part of the ring is narrower than 0.50 um
    guard ring: 310 licon contacts on the ring
    guard ring: li1 over the whole ring
    guard ring: met1 over the whole ring
    guard ring: joined to the VSS label at (19.025, 18.850) um
    guard ring: PASS

### Layout faults

Each layout fault of the specification is a patch in `tests/faults/` against `layout/column_amp.tcl`. `signoff run` applies it to a copy of the project, draws the layout of the judged build again with `make redraw SPEC=FILE`, and the check in the last column must then fail.

| Fault | The patch | Must fail |
|---|---|---|
| rd_shortened | draws RD with 60% of its units (14 of 23), split evenly over the rows | `spec:gain` |
| rs_shorted | adds a metal 1 strap up the RS column from its S end to the VSS rail | `lvs` |
| mim_opened | leaves out via 3 and the metal 4 drop to the MIM top plate | `lvs` |
| m1_quartered | draws M1 with a quarter of its fingers, and at least one | `lvs` |
| guard_removed | leaves out the guard ring's tap, li, metal 1 and contacts | `make check-guard` |

In the CI run of commit 80b74ea all five were caught. The shortened RD gave a gain of 5.30 to 5.66 at the 15 points, against the row's 6.5 minimum. LVS found M1 at W = 57.38 um against 229.52 um, one res_high_po where the schematic has two, and a top-plate net of the MIM apart from OUT. The guard-ring rule printed "no closed p+ tap ring outside the deep n-well encloses the n-well ring".

## Views

| View | Made by | Checked by |
|---|---|---|
| `cells/column_amp.sizes.tcl` | `mulcas size`, copied by `make update` | `make check-sizes` (test `cli-5.4`) |
| `cells/column_amp.spice` | `mulcas netlist`, copied by `make update` | LVS and `[[rebuilt]]` in `signoff` |
| `lef/column_amp.lef` | `make lef` (Magic `lef write -pinonly` in `layout/lef.tcl`), copied by `make update` | the `lef` check and `[[rebuilt]]` in `signoff`, `lef.test` |
| `models/column_amp.va` and `models/column_amp.lib` | `make datasheet` (`mulcas views`), from the last sign-off run | `make check-views` (test `cli-3.1`), `make check-model` (test `vamodel-7.1`) |
| `doc/column_amp_datasheet.md` and its four PNG files | `make datasheet`, from the last sign-off run | `make check-views` (test `cli-3.1`) |

The LEF holds VDD, VSS, IN and OUT as pins on the metal they are labelled on (metal 2, and metal 1 for VSS), with direction and use, and every other shape under OBS. Its SIZE is the bounding box of the GDS, 19.460 by 142.765 um, because the hvi layer that GDS output adds reaches 0.185 um below the cell's own box in Magic. `layout/lef.tcl` reads that box with `layout/gds_box.py` (so `make lef` needs `$PYTHON_EXE`) and sets Magic's `FIXED_BBOX` to it before `lef write`, and a comment line of the LEF header names the box.

The Verilog-A model is a behavioural view for system simulation. RD runs from VDD to OUT, and a drain current from OUT to an internal source node over RS follows the weak-inversion law I = i0 exp((V(IN) − V(S) − vgs0) / nut), anchored at the reset point. A capacitance and a white current noise sit on OUT. Its parameters at each locked point are in `models/column_amp.lib`, one `.lib` section a point. `mulcas views` takes them from the sign-off run's values: i0 is the reset current, rd the RD of the sizes, vin0 follows from the follower's drop, nut and rs are fitted so that the gain and the INL of the law equal the measured ones, cout comes from the 1% settling time, and the noise density is sized so that the output noise after CDS equals the noise row. OpenVAF compiles it, and ngspice loads it with `pre_osdi`. The model has no input capacitance, its supply coupling is exactly 1, and its noise is white, so it does not stand in for the cell in Cin, PSRR or flicker-noise studies.

`make check-model` compiles the committed model and runs the gain, noise and INL benches on it and on the extracted netlist at tt, 27 °C, ss_rc_low, 85 °C and ff_rc_high, −40 °C. Each ratio of gain, −3 dB frequency, noise after CDS and INL must lie within 10%. In the CI run of commit a047b8d, every ratio lay between 0.994 and 1.000. Gain, noise and INL are fitted to the same run, so only the −3 dB frequency is a prediction, and it is 0.5% low.

The datasheet is written for the designer who places the cell. It gives the ports, the pins with their layer and rectangle from the LEF, the sizes, the corners with their supply and temperatures, and every row beside its limit, with the minimum, the typical figure at tt, 27 °C and the maximum over the 15 points with their units, where the extremes fall, the margin and the status. A table of characteristics gives the −3 dB bandwidth, the load as specified and the capacitance on OUT, T_cds, the levels of IN and OUT at reset, and the noise band, read from the bench logs of the same sign-off run. It lists the unmet stretch rows with their reason from `signoff/pending`. Its pictures are the layout with a scale bar and M1, RD, RS, CL, the dummies, the guard ring and the pins labelled, the gain and the noise at every point, and the noise density at tt, 27 °C referred to IN (the output density over the gain at each frequency), with the first lobe of the CDS weight up to 1/T_cds and the −3 dB frequency marked. It names the run by its command and verdict, the SHA-256 of the schematic and of the noise bench that the run saw, and the commit that the views were made from. `make` writes them from its own sign-off run into `build/column_amp/views/`. Test `cli-3.1` (`mulcas views --check`, as `make check-views` runs it) regenerates the model, its library and the datasheet text from the last sign-off run and fails on any line that differs from the committed files, except the line that names the commit, which is always that of an earlier commit and which the check prints as left out, and test `vamodel-7.1` runs that model against the extracted netlist as `make check-model` does.

## The buffer-shaper

The buffer-shaper turns a charge pulse on the sensing node IN into a shaped voltage pulse on OUT (thesis chapter 6). A source follower MSF buffers IN onto BUF, a CR high-pass (CHP, RHP) feeds the gate of a second follower MLP, and MLP with its load CLP sets the low-pass corner. A weak-inversion pfet MR resets IN slowly. Its gate comes from a diode device MD of K copies of MR, fed by a PTAT reference current I_ref = eta U_T ln N / R from a pair of pnp_05v5 devices (1 and N = 8) and a res_xhigh_po resistor R, so the reset resistance R_r = rho K U_T / I_ref = rho K R / (eta ln N) holds over temperature. The two sinks MK1 and MK2 are mirrored from the same reference.

| Instance | Device | Between |
|---|---|---|
| MSF | nfet_g5v0d10v5, length `buffer_length` | drain VDD, gate IN, source BUF, bulk VSS |
| MK1, MK2 | nfet_g5v0d10v5, 0.5/8 um | BUF and OUT to VSS, gate NB |
| CHP | cap_mim_m3_1 | BUF to HP |
| RHP | res_xhigh_po_0p35 units in series | HP to VDD |
| MLP | nfet_g5v0d10v5 | drain VDD, gate HP, source OUT, bulk VSS |
| CLP | cap_mim_m3_1 | OUT to VSS |
| MR | pfet_g5v0d10v5, 0.42/2 um | source and n-well VDD, drain IN, gate PR |
| MD | K copies of MR | diode from VDD to PR, sinks I_ref |

`mulcas characterise` simulates, at every corner of `signoff/buffer_shaper.limits.toml` and at −40, 27 and 85 °C (the temperatures of the project's own current row in `signoff/buffer_shaper.rows.toml`), a table of each kit device that the sizing needs: nfet followers with their bulk on VSS over widths, lengths and sink currents (gm, gmb, gds, the gate and junction capacitances and the source voltage), the long sink at its drain voltages, pfet fits, the reset pair, the pnp pair and one res_xhigh_po unit. `mulcas size` then takes these steps, prints every term as it computes it, and writes `build/NAME/sizes.tcl`:

1. It sets the branch current from the budget at the hottest point. The sinks follow the PTAT reference, so the current rises with temperature, and on silicon it also rises as res_xhigh_po falls (tc1 −2.47e-3/K, tc2 2.7e-6/K², which the kit's ngspice model leaves out of the resistor's body). MULCAS prints the current at each point as simulated and with that drift computed by hand, budgets the larger, and rounds the branch down to whole nA.
2. It sizes MLP for f_lp on its whole output conductance (gm + gmb + gds, and the sink's gds), at the buffer's length where it can. The conductance saturates as MLP widens, so a load or corner that needs more than the widest MLP reaches stops the sizing with both conductances and the c_lp that would hold the row.
3. It sets RHP in whole units of equal length for f_hp, with the HP node's own capacitance (MLP's gate and the resistor string's capacitance to the substrate).
4. It sets MSF's width from thesis equation 6.16, at least the kit's least width, and prints the ENC without the reset term against width around the optimum.
5. It sets R in whole units and K in whole copies for `r_reset`, with rho, the ratio that MD's own drain bias adds, read from the reset pair's table. It then picks the pfet copies of I_ref and the NB diodes that carry the sinks' current (the nearest ratio that does not pass it, at most 100 copies into 1 to 4 diodes), and the NB filter: one cap_mim_m3_1 of the largest side and RF in whole units near 16 kHz. A reset resistance so high that no such mirror lifts its I_ref to the sinks' current stops the sizing, naming the largest `r_reset` that fits, found by trial in steps of 2%.
6. It predicts f_hp, f_lp, the parasitic pole, C_in, the follower gains, R_r, I_ref, the conversion gain at the band-pass peak and each ENC term. The reset term is thesis equation 6.10 integrated over frequency with the reset pole, and equation 6.11 is printed beside it. Each ENC term is also printed referred to IN through its gains and over the signal at the band-pass peak, as `mulcas measure` compares it. It then checks the high-pass, low-pass and current rows at tt, 27 °C and the own current row at all nine points, simulated and drifted, and writes nothing when one is missed.

The sizes of the default file are committed as `cells/buffer_shaper.sizes.tcl`, and `make SPEC=specs/buffer_shaper.spec check-sizes` compares a build with them. A specification whose f_hp or f_lp lies outside its row, or whose budget is above the current row, stops in `mulcas characterise` before any simulation. A sizing took 2.3 s after characterisation in the CI run of commit 78e4efc.

The follower figures between two tabulated widths are interpolated on log W, so the widths hold every bin edge of the kit's nfet_g5v0d10v5 within their range (0.75, 1, 3, 5, 7, 15 and 20 um) and a width just under each. In test `tables-5.5` of the CI run of commit 78e4efc, a table of 0.5 and 1 um without the 0.75 um edge gives gds 4.4% low at 0.6 um, and the characterisation names every edge that the widths skip. The pfet fits meet ngspice's gm/I within 10% except at −40 °C, where the 2 um fit is 11.5% low at IC = 0.1 (test `tables-7.1`, a listed miss). The kit's ngspice model of res_xhigh_po drifts with temperature only in its two heads, so a 135 um unit moves by about 16 Ohm in 1 MOhm between 27 and 85 °C (test `tables-6.1`). `::mulcas::kit::xhigh_resistor` gives that value and, as `drifted`, the value with the temperature coefficients of the body's model card applied too.

### Netlists and benches

`mulcas netlist` writes the two cells from the sizes into `build/NAME/` (`make SPEC=specs/buffer_shaper.spec update` copies them over the committed `cells/buffer_shaper.spice`, `cells/shaper_bias.spice` and `benches/buffer_shaper/buffer_shaper.param`), and one standalone deck a bench at each of the nine points under `build/NAME/decks/`. Every element of both cells is a kit device.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V, follower drains, reset level, high-pass bias |
| VSS | ground | substrate, sinks, MIM returns |
| IN | input | sensing node (block only) |
| OUT | output | shaped pulse (block only) |
| PR | bias | reset pfet gate, from `shaper_bias` |
| NB | bias | sink gates, from `shaper_bias` |

`shaper_bias` holds the delta V_BE core: Q1 and QN (pnp_05v5_W3p40L3p40, 1 and N), R in res_xhigh_po_0p35 units from S2 to QN's emitter, the nfet pair MN1 and MN2 (4/8 um) and the pfet mirror MP1 and MP2 (2/8 um). The kit's pfet_g5v0d10v5 moves about 5% a volt of V_SD at 28 nA whatever its length, so every pfet copy (MP1 to MP4) sits under a cascode (MQ1 to MQ4) on one gate PC, set by the long diode MB on a copy of I_ref, and all of them see the mirror's own V_SD. MC1 (40/0.5 um, a diode) and MC2 hold the pair's two drains level in the same way. With both, the voltage across R stays within 0.3% of the pnp pair's delta V_BE at every corner from −40 to 85 °C (`core_pct` of the bias bench), which is what the prediction of I_ref takes. MQ3 feeds I_ref into MT3 and MN3, MN4 mirrors it under the cascode MC4 into MD, which sets PR. MQ4 (copies of MQ2) feeds the NB diodes MNB (copies of the 0.5/8 um sinks), and RF and CF filter NB near 16 kHz. MULCAS picks the copies and diodes whose ratio comes nearest the sinks' current, never above it. The start-up leg MS1 to MS5 senses a copy of the core current: MS3, a mirror of MN3, holds J low once the core runs. Until then the weak pull-up MS1 and MS2 (gated by NB) lifts J, so MS4 and MS5 pull the mirror's gate PG and the cascode gate PC down. Once the core runs, MS4 and MS5 carry picoamperes, while the pull-up keeps drawing a weak current.

The benches in `benches/buffer_shaper/` are plain ngspice decks that instantiate both cells, with the sensing device and the wiring outside the block as bench capacitors of `c_sensor` and `c_par_in` and the charge as a bench current source. Each stops with an error line on a dead chain, a node that is missing or a figure that is no number.

| Bench | Figures |
|---|---|
| shaper | `f_hp_khz` (BUF to HP, where the phase lead falls to 45 degrees, because RHP's own capacitance keeps lifting the section's gain far above the corner, so it has no flat plateau), `f_lp_khz` (HP to OUT at −3 dB), `idd_ua` (the block's own supply), `bias_ua` (the bias cell's), the band-pass `peak_khz`, `peak_gain` and edges, `conversion_uv_e` (OUT per electron at the peak of 2 pi f times the transimpedance), `cin_ff` and `a_sf` at the peak |
| pulse | 100 electrons in 0.5 us and in 10 ns: `peak_uv`, `conversion_uv_e`, `overshoot_uv`, `peak_us` and the same with `fast_` |
| noise | output noise `vn_out_uv` from 1 kHz to 100 MHz, `enc_e` over the conversion gain at the peak, each device's share and ENC, the flicker share, and `enc_thermal_e`, the thermal parts of MSF, MLP and the reset alone |
| bias | `iref_na` at gmin 1e-12 and `iref_low_na` at 1e-15, `iref_gmin_pct`, `core_pct` (R's voltage against the pnp pair's delta V_BE), `r_reset_gohm`, `startup_us` from a supply ramp of 10 us from 0 V |

The noise bench replaces MR by a resistor of MR's own resistance from the same deck and holds MR off, because the kit's pfet_g5v0d10v5 at zero drain bias gives about 0.69 of the Nyquist noise of its conductance. Both the noise and the bias bench take MR's resistance as the chord over a tenth of U_T either side of IN's level, with a tight solver tolerance: BSIM4's conductance at zero drain bias differs on the two sides of it, and IN, held by a gigaohm, otherwise settles a millivolt off, where the derivative at the operating point moved by a quarter between two ways of finding it. The bias bench reads I_ref from the core's resistor voltage across one unit of the same kit resistor at the same voltages. Every bench starts its operating points with gmin stepping (`.option noopiter`), because a direct first Newton step could put a large voltage across a res_xhigh_po body, whose voltage coefficient then overflows and ngspice prints an error.

### Predictions beside simulation

`mulcas measure` evaluates the equations at the committed sizes, runs the shaper, noise, bias and pulse decks at tt, 27 °C and prints each prediction beside its ngspice value: f_hp and f_lp within 10%, the current, C_in, A_sf, R_r and I_ref within 10%, and the conversion gain and the ENC within 25%. It fails when one lies outside its window, which is how `signoff` catches the two planted faults of the equations (f_lp without gmb, and R_r taken as I_ref / U_T as thesis section 6.3.2 prints it).

The ENC is compared as ngspice gives it: each thesis term is referred to IN through the gains from its own node to OUT and set over the signal at the band-pass peak, f_lp / (f_lp + f_hp). The thesis's terms take unity gains, which reads about 10% low for the buffer and the reset and 40% low for the low-pass follower. The model has no flicker noise and leaves out the sinks and the bias cell, so the comparison takes the thermal parts of MSF, MLP and the reset from the noise bench, and `mulcas measure` prints the whole simulated ENC beside it. The kit's ngspice model of res_xhigh_po has a noiseless body, so RHP's noise is a hand term (equation 6.13 referred to IN in the same way) that `mulcas measure` prints apart and that no simulated figure contains. The same holds at f_hp 80 kHz (`tests/cases/buffer_shaper_80k.spec`, with a limits file whose high-pass row is moved to 80 kHz), where the reset pole lies nearest the high-pass corner.

### Layout

`layout/buffer_shaper.tcl` draws the block `buffer_shaper` in Magic from `build/NAME/sizes.tcl` with the kit's generators (`make SPEC=specs/buffer_shaper.spec layout lef`, or `redraw` from the sizes already built). RHP's units lie side by side along the cell as bars of res_xhigh_po_0p35 with a dummy at each end, joined in series at alternate ends from HP at the left. A VSS tap rail runs under them and the row's tap rail over them. MLP, MK2, MK1 and MSF stand in one row of nfets with their gate contacts below, inside a p+ tap ring whose lower side is that rail, and MR stands in the same ring beside MSF, in an n-well tied by an n+ tap beyond its source. MR's drain stripe lies level with MSF's gate contact, so IN is 2.54 um of straight metal 1 (the floorplan's `in_route`, which the generator checks against what it draws) and lies under no MiM. Each stripe rises on metal 1 to a metal 2 track over the row (VSS, NB, BUF, OUT, PR and VDD from the lowest), and CHP and CLP lie over the row and the strip on metal 3 and 4. NB, PR and VDD end at the cell's right edge, VSS is the lower rail and OUT ends at the stack up to CLP. The generator stops naming the size when one cannot be drawn: a device under the kit's least length or width, an RHP unit that is not 0.35 um wide or shorter than the kit's least, a MiM side outside 2 to 30 um, or a MiM count other than one. The cell of the default file is 130.70 um by 22.91 um.

Every transistor line of both netlists carries AD, AS, PD and PS as the kit's generator draws one finger (a 0.29 um diffusion each side of the gate), so the schematic holds MR's drain junction. The sizing's C_in adds the parts that only the layout holds, each printed: MR's drain metal, MSF's gate head and the IN route, from the tech file's extraction coefficients and the generator's shapes. It also counts the capacitance that Magic's extraction puts between each MiM's plates beside the device (10.2 fF across CHP and 46.2 fF across CLP), so the corners are sized for the drawn block and the schematic alone reads about 5% higher. `mulcas measure` compares the schematic's predictions with the schematic and prints the drawn block's beside them.

### Sign-off

`signoff/buffer_shaper.toml` includes the locked limits and the project's own rows in `signoff/buffer_shaper.rows.toml`: the current at most 2 uA at every corner and at −40, 27 and 85 °C, the core's first crossing of 90% of its settled current within 20 us of the bias bench's supply ramp and I_ref within 2% between the two gmin values, both also at every corner and temperature, and C_in at most 5.4 fF at tt. The block `buffer_shaper` is drawn, and `signoff` checks its DRC, LVS, extraction and LEF and runs the benches on its extracted netlist with the bias cell's schematic. `shaper_bias` is not drawn yet, so `signoff` fails every row for want of its layout and holds the schematic to each row in an item of its own. Those items must pass, and the rows stand in `signoff/pending` until the bias cell is drawn, so the run ends `SIGNOFF OPEN`. The fault `rhp_unit_shorted` draws the block again with one RHP unit shorted by metal 1, which LVS cannot see, and `spec:highpass` must fail. `make SPEC=FILE` signs off any other buffer-shaper build with `-D build=NAME`, as for the column amplifier. `doc/buffer_shaper_results.md` gives every row at every point, with the ENC against thesis Table 6.3.

## The code

The library is split by block, so that a second block adds a folder. The files in `lib/mulcas/` are shared and name no block: the specification reader, the kit and corner readers, the device characterisation and device tables, the ngspice runner, the deck writer, the table of predictions beside simulations, the results reader, the shared parts of the datasheet writer and the command line. `lib/mulcas/column_amp/` holds the column amplifier: its specification keys (`block.tcl`), model, sizing, array plan, floorplan, drawing helpers, netlists, benches' predictions, wiring, Verilog-A fit, sweep, datasheet text and steps. `lib/mulcas/buffer_shaper/` holds the buffer-shaper's keys, model (the thesis equations), floorplan rules, sizing, netlists of both cells and predictions beside simulation. The Magic drawing helpers that both generators use are shared, in `lib/mulcas/draw.tcl`. The command line reads the `block` key of the file it is given and runs that block's step. Kit facts that both the sizing and the drawing need, such as the width of a res_high_po_0p69 unit, the side limits of cap_mim_m3_1 and the cut sizes, are kept once, in `lib/mulcas/kit.tcl`.

When you change the code without meaning to change the design, show that nothing moved: `make check-sizes` compares the sizes, `signoff` compares the schematic, the parameters and the LEF with the committed ones, and `$PYTHON_EXE layout/gds_xor.py NEW.gds OLD.gds` compares your GDS with one built from the commit before your change, layer by layer and label by label (the GDS is never committed). It prints every layer and ends with PASS, or FAIL with the count of layers that differ.

`make` redoes a step only when a file that step reads has changed: a change to the datasheet code rewrites the views but neither sizes nor draws again, and a change to the drawing helpers draws again without sizing.

## Tests

`make test` runs `tests/all.tcl`. It runs the `tests/*.test` files in parallel, each in its own `tclsh`, as many at once as `MULCAS_JOBS` says or as there are cores, and every ngspice run on one thread. Each file keeps its scratch files in `build/tests/FILE/` and its runs in `build/runs/FILE/`. The runner prints each file's output when the file ends, then the time of each file, and ends with `N passed, N failed`. A listed miss (a line `MISS NAME`) is named at the end and not counted as a failure.

The tests read the build and the sign-off run that `make` leaves, so run `make` first. A test that checks a figure of the cell reads it from the sign-off run's bench logs in `build/signoff/column_amp/spec/`, rather than simulating the cell again. The bench tests run their own stand-in cells, and each kind of figure that `signoff` does not judge is compared once with a hand calculation or a second simulation. The buffer-shaper's benches run on stand-in cells of ideal elements (`tests/cases/shaper_*.spice`), whose corners, gains, input capacitance, conversion gain, I_ref, start-up time and pulse response are known by hand, and on stand-ins that are dead, hold IN, lack a node or never start, each of which must stop the bench. Test inputs are in `tests/cases/`. The guard-ring tests need `$PYTHON_EXE`, and their small GDS files are not committed: `tests/cases/guard_ring_cases.py` writes them into `build/tests/guard_ring/` each time the tests run.

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not built yet, each with its reason. CI prints it.
