# skid-pad

skid-pad is a set of extra QA decks for I/O cell libraries on IHP SG13G2, proved on output pads that the project draws itself. The pads implement the drivers of the gate-array I/O buffer paper (the tapered two-stage driver, its metal-option half drive and the compensated driver) on the kit's 3.3 V thick-oxide devices, beside an input receiver with a Schmitt trigger first stage. Their users are mixed-signal chips in cheap packages, which need fast outputs that do not ring and inputs that ignore the ringing they do see.

## 1. Commands

Two commands do all the set-up on a fresh machine and run the work. Both install what they use (`make setup`, Debian packages included) and work from the repository's root.

| command | what it does |
|---|---|
| `make qa` | main job: rebuilds the frame, schematics, layouts and abstracts of every cell into build/, extracts and characterises them, runs the project's own checks and `signoff run signoff/skidpad.toml` |
| `make test` | unit tests, the same rebuild and sign-off, the open list, and a closing line `N passed, N failed` |

Some runs stay outside CI because they take minutes. Their commands are listed in the following table.

| command | what it does |
|---|---|
| `make kit-compare` | sets skidpad_out_16ma beside the kit's 16 mA pad |
| `make resistance` | computes the strap and ring resistance of every cell from its drawn metal, which the datasheet states because the extracted netlists hold no wire resistance |
| `make gates` | measures g1n and g1p of skidpad_out_comp during and after each edge, and the residual drive they leave |
| `make package` | runs skidpad_out_comp, skidpad_out_16ma and the kit's 16 mA pad behind package inductance, one pad and four pads per supply pair |
| `make receiver` | runs skidpad_in, a variant without hysteresis and the kit's input pad from a 50 ohm source through 7 nH: switching levels, toggle rate and duty cycle, and ring-back after an edge |
| `tclsh studies/receiver/run_thresholds.tcl`, `run_stage2.tcl`, `hand.tcl` | the receiver's switching points over corners, temperatures and vddio, its stage 2 width sweep, and its switching points from a hand calculation |
| `tclsh flow/route_trial.tcl -cell CELL` | places one cell's abstract beside the kit's matching pad in OpenROAD and routes to its core pin |

CI runs `.ci/run`, which calls `make test`.

## 2. Tools

The flow needs the tools below on PATH. Apart from Tcl and make, they are part of the machine image and are not installed by the project.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, Liberty, Verilog and the specification table |
| magic 8.3 | layout generators, with the kit's tech file |
| xschem | netlists of the schematics |
| ngspice 45 | benches and characterisation, with the kit's models |
| KLayout 0.30 | reading the kit's GDS, the abstracts' pin shapes, the metal-option check and the QA decks |
| OpenSTA, OpenROAD | a timing run of the Liberty behind a kit flip-flop, and a routing trial of the abstract |
| tclsh 8.6, tcllib | the flow driver and tests |

`signoff` is the tool that judges the library. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and the library is not signed off while that list holds a row.

## 3. Layout of the repository

| folder | holds |
|---|---|
| flow/ | the Tcl driver, the abstract writer and the test runner |
| template/ | the kit frame reader and the committed frame |
| xschem/ | schematics and symbols of every cell and block |
| layout/ | Magic Tcl generators, with shared procedures in layout/lib/ |
| benches/ | ngspice decks of the specification, the gate bench, the package bench and the receiver bench |
| char/ | characterisation driver, measurement code, Liberty and Verilog writers |
| decks/ | KLayout checks of the project (wide-metal space, metal option) |
| lef/, lib/, verilog/ | the committed abstract, Liberty and Verilog views, generated |
| studies/ | stand-in runs of the review cases, the sizing drivers of the output pads and the receiver, and the kit pad's extraction trial |
| signoff/ | configuration, locked limits and the open list |
| tests/ | unit tests, own cases and fixtures |
| doc/ | datasheet, design review table, sizing, characterisation, kit comparison, package run of the compensated pad, receiver bench report and run times |

Views that are committed are copies of the ones built under build/, renewed by `make views`, and the sign-off compares each with the one it has just rebuilt.
