# thinring-primitives

thinring-primitives is a library of SKY130 layout primitives and the analog blocks that are built from them. Each primitive is a Python class that writes a Magic Tcl script, and the script places devices with Magic's own sky130 device generators and paints the wiring, taps and labels. Every cell also has an xschem schematic, and its layout is compared with that schematic.

The first block is the low-IF back end of an ultra-low-power receiver: a GFSK demodulator built on an injection-locked ring oscillator (ILRO), and the charge pump that holds its bias V_CS. It follows "A 1.0 V, 5.4 pJ/bit GFSK Demodulator Based on an Injection Locked Ring Oscillator for Low-IF Receivers" (IEEE Access, 2020), Sections II and III, moved to SKY130 1.8 V devices.

## 1 Use

On a fresh machine of the project's kind, two commands are needed from the repository's root.

| command     | what it does |
| ----------- | ------------ |
| `make`      | builds every netlist (xschem) and layout (Python to Magic) from source and runs sign-off on every configuration |
| `make test` | runs the unit tests, then the same build and sign-off |

`bash .ci/run` installs the Python packages that the package imports (klayout and pytest) and then calls `make test`.

## 2 Tools

The flow needs Magic, netgen, xschem, ngspice, KLayout and its Python module, and the sky130A kit under `$PDK_ROOT`. Sign-off is made by `signoff`, a tool of the machine that the project needs and does not contain. `make signoff` runs `signoff run` on signoff/primitives.toml, signoff/pump.toml and signoff/demod.toml. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of what is not met or not built yet.

## 3 Layout

The repository is laid out as follows.

| path          | contents |
| ------------- | -------- |
| thinring/     | Python package: magic.py (Tcl writer, runner, device probe), route.py, cells.py, primitives/, blocks/, phase.py |
| xschem/       | schematics and symbols of every cell |
| benches/      | xschem testbenches (NAME_tb.sch), their measurement scripts, and studies |
| signoff/      | configurations, copies of the locked limits, pending |
| doc/          | datasheets, design review, studies |
| tests/        | unit tests, tests/cases (own inputs), tests/fixtures, tests/faults (planted bugs) |

Layouts are written to build/gds/, cell netlists to build/spice/ and testbench decks to build/benches/. None of them is committed.

## 4 Documents

The design is described in the documents below.

| document                  | contents |
| ------------------------- | -------- |
| doc/primitives.rst        | the layout primitives, their limits and test cells |
| doc/ilro.rst              | the ILRO delay stage and the four-stage ring, their layouts, testbenches, figures and faults |
| doc/slicer.rst            | the pulse slicer, its sizing, width bounds from the margin budget, testbench and figures |
| doc/limiter.rst           | the limiter, its balance of edges, testbench, figures, mismatch, input amplitude range and layout |
| doc/pump.rst              | the V_CS charge pump, its segmented mirrors, current steering, testbench, figures and fault |
| doc/phase_study.rst       | the reference's phase equations against the locked extracted ring |
| doc/design_review.rst     | the findings of the plan's reviews and the test or run that covers each |
| doc/simulation_budget.rst | the CPU time of every sign-off bench against the budget |
