# Working on epidom

## Locked files

The specification `signoff/epidom.limits.toml` and the pending list
`signoff/pending` are locked in `../shared/lock`. Copy the specification from
there, keeping the project's own pending list:

    rsync -rl --exclude pending ../shared/lock/ .

`signoff run` compares the project with the lock on every run (item lock), and
`signoff lock` does the same on its own. The pending list may lose or narrow
rows as parts are built, and may gain rows only when their reason starts with
`tool:`. A row whose part is built and still misses its limit keeps its key
and is reworded to the measured figure and corner. A row under which nothing
fails must be removed.

## Cell table

`cells/cells.txt` lists every cell of the library, one row each, with its
topology, fan-in, drive, layout macro and nearest kit equivalent.
`epidom/cells.py` reads it. The Makefile takes its cell list and each cell's
macro arguments from it (`build/cells.mk`), the block's configuration and cell
check take their cell names from it, and the tests take theirs too.
`tests/test_cells.py` holds `library.cells` of `signoff/epidom.toml` and the
instances of `block/epidom_block.v` to the table. Adding a cell is described
in `doc/cells.rst`.

## Committed views

The LEF files in `lef/` are written by `epidom/lef.py` from the built GDS, the
Liberty files in `lib/` by `epidom/characterise.py` from the extracted
netlists, and the Verilog models in `verilog/` by `epidom/verilog.py` from the
committed typical Liberty file. After a change to a layout, a schematic or the
characteriser, rebuild and refresh them with `make update`. The `[[rebuilt]]`
entries of `signoff/epidom.toml` fail while a committed view differs from a
fresh build (Liberty figures by more than 1% or 0.5 ps). GDS, extracted
netlists, characterisation runs and simulation output stay in `build/`, which
is not committed.

## Faults

Each planted fault is a patch in `tests/faults/` that starts with a line saying
that it is a deliberate test bug, and has a `[[fault]]` entry in
`signoff/epidom.toml`. `signoff run` applies every patch to a copy of the
project, rebuilds it with the entry's `build` command and expects the named
check to fail. The product itself has no switch that plants a fault.
signoff gives a fault's build one core, so a build remakes only what its fault
needs. A patch that changes a layout macro fires only for the cell it names
(`name == "epidom_or8_fb_1"`), and `tests/test_faults.py` builds every cell of
the table with each patch applied and checks that exactly that cell changes.

| Fault | Patch | Must fail |
|---|---|---|
| feedback_gate_cut_layout | the poly link from the DYN comb to the M1 gate is removed from the layout macro for epidom_or8_fb_1 alone, so its M1 gate floats | lvs:epidom_or8_fb_1 |
| clock_data_swap_layout | the CLK and A0 labels of epidom_or8_fb_1 are exchanged in the layout macro | lvs:epidom_or8_fb_1 |
| clock_data_swap_design | CLK and A0 are exchanged in the OR8 schematic and, for epidom_or8_fb_1 alone, in the layout macro | logic:epidom_or8_fb_1/tt/liberty/X, so that only the OR8's logic items run |
| keeper_removed | the OR8 keeper's gate is tied to VDD in the schematic and, for epidom_or8_fb_1 alone, in the layout macro | spec:ung_or8_fb |
| keeper_removed_hold | the same patch as keeper_removed | spec:hold_or8_fb |
| feedback_gate_cut_design | the OR8's M1 gate is tied to VSS in the schematic and, for epidom_or8_fb_1 alone, in the layout macro | spec:lift_or8_fb |
| block_cell_dropped | both epidom_or16_fb_1 instances are deleted from copies of the routed odb, netlist (OpenROAD) and GDS (KLayout), as when the flow deletes an instance | routed |

## Simulation runs

Every ngspice run goes through `epidom/spice.py`, in its own folder, with one
thread and a fixed seed. A run fails on any error or warning line, a failed
measurement, a missing figure or a time-out. Every transient names a largest
step of at least 100 ps, so that the print step never bounds the time step,
and takes its accuracy from the tolerances in `spice.OPTIONS`
(`reltol=1e-4 trtol=0.15`), the one option line of every deck.
`tests/test_decks.py` reads every transient of the benches and of the decks
that the tests and the characteriser write, and a new bench must be listed
there.

The noise, lift and droop benches (`epidom/noise.py`) are command benches of
`signoff/epidom.toml`. A noise search keeps one ngspice process in pipe mode
for all its transients (`spice.Session`) and changes the pulse amplitudes with
`alterparam` and `reset`, so that a mismatch sample draws its devices once.
Their transients are sent as commands, and `tests/test_noise.py` checks their
largest step.

## Tests

`.ci/run` makes a virtual environment in `build/venv` from the `python3` on
`PATH`, with the system's packages visible, and installs pytest, klayout and
docutils into it, so that it runs on a pyenv Python and on Debian's own
Python alike. It times each step and prints the wall time, core-seconds and
the 2-core estimate (`epidom/ci_times.py`).

`make test` runs pytest over `tests/`. Tests marked `slow` are left out of it,
because they would take the suite past its budget, and run with
`python3 -m pytest -m slow` (today the study point against the noise bench
on the OR8 schematic, about 30 s on 3 cores). Test inputs that the project writes go
in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`, and GDS is
built in a temporary folder, never committed. A test that needs a wrong kit
name uses the made-up name nokit.
