# epidom

epidom is a library of noise-immune domino gates for the IHP SG13G2 process.
The cells use the 1.2 V sg13_lv devices and drop into sg13g2_stdcell rows
(3.78 um high, 0.48 um CoreSite, rails and pins on Metal1). The core gate is
the footed domino OR with footer feedback: while the evaluation stack pulls
the dynamic node down, the voltage that builds up on the foot is passed to the
keeper's gate and weakens the keeper, and with every input low the keeper
stays fully on.

## Cells

| Cell | Function | Sites | Area (um2) | Area goal (um2) | Nearest kit gates | Kit area (um2) |
|---|---|---|---|---|---|---|
| epidom_or4_fb_1 | X = CLK & (A0 \| ... \| A3) | 17 | 30.845 | 29.03 | sg13g2_or4_1 | 14.52 |
| epidom_or8_fb_1 | X = CLK & (A0 \| ... \| A7) | 21 | 38.102 | 36.29 | two sg13g2_nor4_1, sg13g2_nand2_1 | 29.03 |
| epidom_or16_fb_1 | X = CLK & (A0 \| ... \| A15) | 29 | 52.618 | 54.43 | four sg13g2_nor4_1, sg13g2_nand4_1 | 54.43 |
| epidom_or8_ck_1 | X = CLK & (A0 \| ... \| A7) | 18 | 32.659 | none | two sg13g2_nor4_1, sg13g2_nand2_1 | 29.03 |
| epidom_or8_hs_1 | X = CLK & (A0 \| ... \| A7) | 18 | 32.659 | none | two sg13g2_nor4_1, sg13g2_nand2_1 | 29.03 |
| epidom_ao22_fb_1 | X = CLK & ((A1 & A2) \| (B1 & B2)) | 15 | 27.216 | none | sg13g2_a22oi_1, sg13g2_inv_1 | 16.330 |

The areas are printed by `signoff run` (item lvs, figure CELL.area_um2). The
OR16 meets its goal, and the OR4 and OR8 are one site over theirs, which stays
open in `signoff/pending`. Ports are, in this order in every view: X, CLK, the
data pins A0 upwards (A1, A2, B1, B2 for the AND-OR), VDD and VSS.

Every data input must obey the domino rule: while CLK is high it is either
steady or makes a single rising transition. Inputs may change freely while CLK
is low. The Liberty files state this as a setup check of each data pin's fall
before CLK rises and a hold check of zero after CLK falls, and the Verilog
models drive X to x when a data pin falls while CLK is high. Every cell is
marked `dont_use`, because a domino gate is instantiated on purpose: synthesis
never maps ordinary logic onto it, and a resizer never swaps one in.

## Timing

The Liberty files `lib/epidom_tt_1p20V_25C.lib` (mos_tt, 1.20 V, 25 C) and
`lib/epidom_ss_1p08V_125C.lib` (mos_ss, 1.08 V, 125 C) use the kit's index
values, thresholds and units, and the Verilog models in `verilog/` take their
delays from the typical file. Both files hold at their own temperature only.
At 1.08 V on slow devices these cells are slower when cold, unlike the kit's,
and the conditional-keeper and HS OR8 data arcs most, so the ss file does not
bound them at low temperature. The delays below are at the reference point
(input transition 96.6 ps, load 23.4 fF), as printed by `make lib` for the
committed files. The CLK-to-X rise is taken with the slowest single path
high, and the fall with every data pin held high through precharge. The
AND-OR's data column is A1 to X, with A2 high and the slowest state of the B
pair.

| Cell | CLK to X rise, tt (ps) | A0 to X rise, tt (ps) | CLK to X fall, tt (ps) | CLK to X rise, ss (ps) | A0 to X rise, ss (ps) | CLK to X fall, ss (ps) |
|---|---|---|---|---|---|---|
| epidom_or4_fb_1 | 258.4 | 201.0 | 297.0 | 395.3 | 295.0 | 456.7 |
| epidom_or8_fb_1 | 287.1 | 216.6 | 343.6 | 446.2 | 322.2 | 529.6 |
| epidom_or16_fb_1 | 349.2 | 258.9 | 435.8 | 560.2 | 402.2 | 674.9 |
| epidom_or8_ck_1 | 282.9 | 376.3 | 295.5 | 432.2 | 598.5 | 450.2 |
| epidom_or8_hs_1 | 284.0 | 345.6 | 288.6 | 442.3 | 584.6 | 438.9 |
| epidom_ao22_fb_1 | 289.1 | 250.2 | 274.8 | 445.5 | 373.0 | 418.7 |

How the tables, setup, hold and CLK pulse widths are measured is in
doc/characterisation.rst.

## Building

Two commands build and check the library from a clean checkout:

    make          # views, QA deck, characterisation, both routed blocks and their checks, then signoff run signoff/epidom.toml
    make test     # pytest

The routed block and its checks have commands of their own, which `make`
and CI also run:

    make block          # epidom_block placed and routed with OpenROAD-flow-scripts
    make twin           # kit_block, the same function from kit cells only
    make block-cells    # fails unless the routed block places every library cell
    make block-sim      # gate-level runs of both routed netlists with their routed delays
    make block-timing   # OpenSTA at tt and ss, area and power, and the comparison table

The OR8 peers are sized with the keeper sweep, which runs on the schematics and
on the extracted netlists and is not part of `make`:

    python3 -m epidom.sweep --cell epidom_or8_ck_1 --baseline build/extracted/epidom_or8_fb_1.spice
    python3 -m epidom.sweep --drawn build/extracted    # the three drawn OR8 at the reference point

The keeper sweep study runs apart from sign-off, on schematics, against the
extracted footer-feedback OR8:

    make study          # UNG against delay of the three keepers at OR8 and OR16, table in doc/study.rst, plots in build/study

`make lib` characterises the extracted netlists into `build/lib` on one worker
per core (`WORKERS=N` sets the count), and `make update` copies the fresh LEF
and Liberty files into `lef/` and `lib/` and writes the Verilog models. The
build needs the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout,
ngspice, Python 3.11 or newer with the `klayout` module, and the sign-off command
`signoff`, which runs the kit's DRC deck, Magic, Netgen, OpenSTA and Yosys.
The routed block needs OpenROAD-flow-scripts with its ihp-sg13g2 platform
under `$FLOW_HOME` (default `/opt/orfs/flow`) and OpenROAD. The tests and
the block's checks also need Icarus Verilog and OpenSTA (`sta`). Only a run whose
last line is `SIGNOFF PASS` is signed off. Until every part of the plan is
built, the run ends in `SIGNOFF OPEN` and prints the open items, which are
listed with their reasons in `signoff/pending`.

## Documents

| File | Contents |
|---|---|
| doc/cells.rst | the footer-feedback gate and its OR8 peers, their devices, their sizes and the QA deck's keeper ratios |
| doc/layout.rst | cell frame, floorplan, tracks and the OR8 stick diagram |
| doc/design_review.rst | the cases raised in the plan's reviews and what covers each |
| doc/characterisation.rst | how the Liberty files are made, the constraints and the checks of the figures |
| doc/noise.rst | the noise, keeper-lift and droop benches, their search and their figures, and the verdict on the paper's claim |
| doc/study.rst | the keeper sweep study of the three topologies at OR8 and OR16, written by `make study` |
| doc/block.rst | the routed block, its flow settings, timing and the comparison with its kit twin |
| DEVELOPERS.md | locked files, pending rows, faults and committed views |
