# azuslope

azuslope is a Rust sizing tool built as a typed generator. From one specification it sizes an
analog block on IHP SG13G2 by design equations, minimises its area, writes its SPICE netlist and
ngspice benches, draws its layout with gds21 and writes its LEF with lef21. The project's sign-off
is the machine's `signoff` command, and azuslope does not repeat what that command checks. The one
exception is the pair of layout rules that the specification asks the project to measure itself
(LU.b and the wide-line spacing, `make rules`), whose figures and margins go into the datasheet,
although the kit's DRC deck that signoff runs also checks them. The first block is the ramp
generator of a column-parallel single-slope ADC with self-test (`rampgen`); the second is the
column comparator that compares each column line with the ramp (`comparator`).

## On a fresh machine

    make build    # builds every view: cargo build --release --locked, then azuslope build specs/rampgen.toml and specs/comparator.toml
    make test     # passes the tests: cargo test --release --locked (the tests run ngspice)

## Views

`make build` writes every view under build/. `make views` runs `make build` and copies the
netlists, benches and LEF to the committed views; those files are generated and say so in their
first line. signoff's [[rebuilt]] check holds each committed view equal to the one just built.

| view | built | committed | what it is |
|---|---|---|---|
| netlist | build/cells/*.spice | cells/*.spice | plain SPICE subcircuit of each cell (ota; rampgen, which instantiates ota) |
| bench | build/benches/*.sp | benches/*.sp | ngspice deck with a `.control` block that prints `name = value` (ota_ac; ramp, measured by `azuslope measure ramp` and run by signoff also at IBIAS -10 % and +10 %; seir, ramps 1 and 2 of the settled block run through SEIR by `azuslope seir CASE --ramps DIR`, which also prints the settling trend of ramp 1 against the SEL-low edge before it and the offset trend of ramp 1 - ramp 2, in LSB of the 16-bit model; startup, the ramp bench's block with IBIAS from a PMOS mirror enabled after the supply, measured by `azuslope measure ramp` some 500 us later) |
| LEF | build/lef/*.lef | lef/*.lef | abstract of each cell for placement (outline and pins), written with lef21 |
| GDS | build/gds/*.gds | never | layout of each cell, drawn with gds21 (ota; rampgen, one flat cell with the OTA inside; comparator, one flat cell at the column pitch) |

## Sign-off

`signoff` (/usr/local/bin/signoff, the machine's sign-off command) is a tool the project needs: it
runs DRC, LVS and PEX on the cells, the specification's table on the extracted netlists at every
corner, the project's faults and the lock check. Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is a row of signoff/pending, the list of open items.

    make signoff                          # the same as:
    signoff run signoff/rampgen.toml      # from the project's root; takes minutes
    signoff run signoff/comparator.toml   # the comparator's; a few minutes
    signoff lock                          # the locked files and the pending list against ../shared/lock

The specification's limits are in signoff/rampgen.limits.toml and signoff/comparator.limits.toml,
locked copies that the project never edits; specs/rampgen.toml and specs/comparator.toml are
azuslope's inputs.

## Tools

| tool | used for |
|---|---|
| Rust and cargo (edition 2024) | the crate; crates come from crates.io through Cargo.lock |
| ngspice 45 | device characterisation, the benches, `cargo test` |
| magic, netgen, klayout | run by `signoff` (DRC, LVS, PEX) |
| Python 3 with the klayout and numpy modules ($PYTHON_EXE, default python3) | rules/measure.py (`make rules`) and the cases of tests/rules.rs |
| signoff | the sign-off run above |
| IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2) | models, layers and rules |

ngspice, magic, netgen, klayout, signoff and the kit are on the machine's image, not from a package
registry. `bash .ci/run` checks that each is there, prints their versions and runs `make build`.
It then builds the test binaries and starts `make test` in the background, because the tests and
signoff are both mostly ngspice and each leaves cores idle in its tail. Beside the tests it runs
`make rules` (installing klayout and numpy from PyPI into .venv-rules/ where $PYTHON_EXE lacks
them), `make check-tables` and `make paper`, prints signoff/pending and runs `signoff run
signoff/rampgen.toml` with `signoff run signoff/comparator.toml` beside it. The tests' output and
the comparator's sign-off are printed once they end. A failed test, rule or table, or a comparator
sign-off that fails, fails CI, and otherwise the exit code is the ramp generator's sign-off's. The wall-time summary gives each step and the
slowest run of every signoff bench, the faults' own included. CI passes with an empty HOME, and cargo
then keeps its crates in .cargo-home/ in the clone.

## Other steps

    make characterise   # azuslope characterise: gm/ID tables of sg13_hv_nmos and sg13_hv_pmos in data/
    make rules          # rules/measure.py on every GDS in build/gds: LU.b and the wide-line spacing per cell, into build/rules/rules.txt
    make datasheet      # docs/rampgen.md from the last signoff run (build/signoff/rampgen) and build/rules/rules.txt; refuses a run of other views
    make datasheet-comparator  # docs/comparator.md: the comparator's rows, its sizing and the predicted figures against build/signoff/comparator
    azuslope crossings signoff/crossings.toml DIR   # docs/crossings.md from a signoff sim of the crossing study (its spec folder DIR)
    azuslope crossings signoff/crossings-comparator.toml DIR --out docs/crossings-comparator.md   # the comparator's
    make paper          # azuslope paper --time: SEIR on the stimulus-generator paper's setup, beside its figures
    azuslope seir CASE  # SEIR on one case file of tests/cases/seir (--seed N: another noise seed; --ramps DIR: on a seir bench run's ramps)
    make clean          # removes build/ and cargo's target folder

## Repository

    src/spec.rs          typed specification from specs/*.toml; every error names file, key and value
    src/tech/            SG13G2: layer numbers, design rules in nm, device limits, cap density, sheet R
    src/device/          gm/ID tables of sg13_hv_nmos and sg13_hv_pmos (data/, made by `azuslope characterise`)
    src/circuit/         netlist IR (cells, ports, nets, device and cell instances) and its SPICE writer
    src/blocks/          the blocks: ota, chargepump, offset_string, rampgen (with the SC stage), comparator: parameters, circuit
    src/sizing/          design equations, predicted figures and constraints (ota/, rampgen.rs, comparator.rs), the area search
    src/layout/          geometry, primitives, GDS via gds21, LEF via lef21; rows.rs (hv MOS rows),
                         route.rs (Metal3 risers to Metal4 tracks), rppd.rs and offset_string.rs (the
                         string), ota.rs (the OTA cell), rampgen.rs (the whole block as one cell),
                         comparator.rs (the comparator at the column pitch)
    src/bench/           deck writers (ota_ac, ota_icmr, ota_swing, ota_slew, ramp, seir, startup, cmp_tran, cmp_offset) and the OTA's simulate()
    src/measure/         `azuslope measure ramp|cmp_tran|cmp_offset DIR`: a bench's figures from its wrdata files
    src/report.rs        `azuslope report`: docs/ota.md, the OTA's sizing report
    src/seir/            SEIR: column-ADC models, ramp pairs, histogram transition times, least squares, the
                         error figures, case files and `azuslope paper`
    src/signoff/         signoff's files as azuslope reads them: config.rs (a configuration with its includes,
                         its rows and the points where each row must have a value), run.rs (a run folder's
                         report.json, spec/values.csv and spec/table.md)
    src/crossings.rs     `azuslope crossings`: docs/crossings.md, every row at every crossing of the study
    src/datasheet/       `azuslope datasheet`: docs/rampgen.md (mod.rs, the writer), docs/comparator.md (comparator.rs), every row of a signoff run at
                         each corner with its margin (table.rs), the supply current, the area by part from a fresh
                         sizing and drawing (area.rs) and the pictures (src/figures.rs, plotters)
    src/rules.rs         the report of `make rules`, read for the datasheet
    src/digest.rs        the sha256 of a file, for the datasheet, the OTA report and the rules report
    src/ngspice.rs       ngspice as a process: one run per folder, one thread per run, its `name = value` lines
    rules/               measure.py, the KLayout Python script of `make rules` (exit 1 when a figure breaks its
                         rule, 2 when a file or a rule of a cell cannot be measured), and sg13g2.py, its layers and rules
                         (generated from src/tech by `azuslope rules-table`)
    data/                gm/ID tables of the hv devices per process corner (generated by `azuslope characterise`)
    specs/rampgen.toml   azuslope's input: kit, supplies, corners, cload, OTA and ramp generator targets
    specs/comparator.toml  the comparator's input (src/spec/comparator.rs): corners, VRAMP and column drives, the benches' sequence, design choices, the limits repeated
    signoff/             rampgen.toml (the sign-off configuration, with the resistor-crossing corners),
                         comparator.toml, rampgen.limits.toml, comparator.limits.toml and pixelsf.limits.toml
                         (locked), pending, crossings.toml and crossings-comparator.toml (the crossing studies, outside CI)
    cells/ benches/ lef/ the committed, generated views (`make views`)
    tests/               cargo tests; tests/cases holds the project's own test inputs, tests/faults the
                         patches of the specification's faults (signoff's [[fault]] entries)
    docs/chargepump.md   the charge pump as built and laid out, and its IBIAS interface figure
    docs/rampgen.md      the ramp generator's datasheet with its pictures docs/rampgen-*.svg (generated by `make datasheet`)
    docs/crossings.md    the crossing study (generated by `azuslope crossings`)
    docs/seir.md         the SEIR estimator, its cases and the comparison with the paper
    docs/ota.md          the OTA's sizing report (generated by `make report`)
    docs/misses.md       predictions that miss their test band, kept as listed misses
    docs/comparator.md   the comparator's datasheet, sizing and predicted figures (generated by `make datasheet-comparator`)
    docs/comparator-design.md  the comparator as built: its circuit, what its layout changed, its open row
    docs/crossings-comparator.md  the comparator's crossing study (generated by `azuslope crossings`)
    doc/design_review.rst  the review table: every review finding, its severity, fix and covering test or run
    .ci/run              CI

## Open items

Everything not built or not met yet is a row of signoff/pending, with its reason. `signoff run`
still runs and prints those rows; CI prints the list before its sign-off run.
