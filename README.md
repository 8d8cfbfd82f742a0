# azuslope

azuslope is a Rust sizing tool built as a typed generator. From one specification it sizes an
analog block on IHP SG13G2 by design equations, minimises its area, writes its SPICE netlist and
ngspice benches, draws its layout with gds21 and writes its LEF with lef21. The project's sign-off
is the machine's `signoff` command; azuslope never repeats what that command checks. The first
block is the ramp generator of a column-parallel single-slope ADC with self-test (`rampgen`).

## On a fresh machine

    make build    # builds every view: cargo build --release --locked, then azuslope build specs/rampgen.toml
    make test     # passes the tests: cargo test --release --locked (the tests run ngspice)

## Views

`make build` writes every view under build/. `make views` runs `make build` and copies the
netlists, benches and LEF to the committed views; those files are generated and say so in their
first line. signoff's [[rebuilt]] check holds each committed view equal to the one just built.

| view | built | committed | what it is |
|---|---|---|---|
| netlist | build/cells/*.spice | cells/*.spice | plain SPICE subcircuit of each cell (ota so far) |
| bench | build/benches/*.sp | benches/*.sp | ngspice deck with a `.control` block that prints `name = value` (ota_ac so far) |
| LEF | build/lef/*.lef | lef/*.lef | abstract of each cell for placement (outline and pins), written with lef21 |
| GDS | build/gds/*.gds | never | layout of each cell, drawn with gds21 |

## Sign-off

`signoff` (/usr/local/bin/signoff, the machine's sign-off command) is a tool the project needs: it
runs DRC, LVS and PEX on the cells, the specification's table on the extracted netlists at every
corner, the project's faults and the lock check. Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is a row of signoff/pending, the list of open items.

    make signoff                       # the same as:
    signoff run signoff/rampgen.toml   # from the project's root; takes minutes
    signoff lock                       # the locked files and the pending list against ../shared/lock

The specification's limits are in signoff/rampgen.limits.toml, a locked copy that the project
never edits; specs/rampgen.toml is azuslope's input.

## Tools

| tool | used for |
|---|---|
| Rust and cargo (edition 2024) | the crate; crates come from crates.io through Cargo.lock |
| ngspice 45 | device characterisation, the benches, `cargo test` |
| magic, netgen, klayout | run by `signoff` (DRC, LVS, PEX) |
| signoff | the sign-off run above |
| IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2) | models, layers and rules |

ngspice, magic, netgen, klayout, signoff and the kit are on the machine's image, not from a package
registry. `bash .ci/run` checks that each is there, prints their versions, runs `make test` and
`make build`, prints signoff/pending and runs `signoff run signoff/rampgen.toml`, whose exit code is
its own. It passes with an empty HOME: cargo then keeps its crates in .cargo-home/ in the clone.

## Other steps

    make characterise   # azuslope characterise: gm/ID tables of sg13_hv_nmos and sg13_hv_pmos in data/
    make clean          # removes build/ and cargo's target folder

## Repository

    src/spec.rs          typed specification from specs/*.toml; every error names file, key and value
    src/tech/            SG13G2: layer numbers, design rules in nm, device limits, cap density, sheet R
    src/device/          gm/ID tables of sg13_hv_nmos and sg13_hv_pmos (data/, made by `azuslope characterise`)
    src/circuit/         netlist IR (cells, ports, nets, device and cell instances) and its SPICE writer
    src/blocks/          the blocks (ota so far): parameters, circuit
    src/sizing/          design equations, predicted figures
    src/layout/          geometry, primitives, placement, routing, GDS via gds21, LEF via lef21
    src/bench/           deck writers (ota_ac so far)
    specs/rampgen.toml   azuslope's input: kit, supplies, corners, cload, OTA targets
    signoff/             rampgen.toml (the sign-off configuration), rampgen.limits.toml (locked), pending
    tests/               cargo tests; tests/cases holds the project's own test inputs
    docs/review.md       the project's review table: each design-review finding and the test or run that covers it
    docs/chargepump.md   the charge pump's description and its IBIAS interface figure
    doc/design_review.rst  cases of the second review of the plan
    .ci/run              CI

## Open items

Everything not built or not met yet is a row of signoff/pending, with its reason. `signoff run`
still runs and prints those rows; CI prints the list before its sign-off run.
