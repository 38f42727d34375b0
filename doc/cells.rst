Footer-feedback gate
====================

The gate is a footed domino stage with a static output inverter, after "A
high-speed, leakage-tolerant domino circuit with footer feedback" (section
Proposed domino circuit). In precharge (CLK low) MPRE pulls DYN to VDD and X is
low. When CLK rises with an input high, DYN discharges into FOOT through the
small footer MFT, so FOOT rises for the two inverter delays before MFB grounds
it. M1 passes that voltage onto KG against the weak M4, which lowers the
keeper's gate drive while it fights the pull-down. Once CLKB has fallen and DYN
is low, M2 and M3 pull KG to VDD and the keeper is off for the rest of
evaluation. With every input low FOOT stays at ground and M4 keeps the keeper
fully on.

Devices
-------

The netlist is the one in ``cells/epidom_orN_fb_1.spice``, one evaluation
device per data pin. All lengths are 0.13 um except M4.

====== ==== ===== ==== ====== ========= =======================================================================
Device Type Drain Gate Source W/L (um)  Reason for the size
====== ==== ===== ==== ====== ========= =======================================================================
MPRE   pmos DYN   CLK  VDD    0.60      start size of the plan
MPDi   nmos DYN   Ai   FOOT   0.74      widest single nmos finger of the kit's row cells, for keeper lift
MFT    nmos FOOT  CLK  VSS    0.15      small footer, so FOOT rises early in evaluation (keeper lift)
MFB    nmos FOOT  CLKD VSS    0.74      one finger, grounds the foot after two inverter delays
MDP1   pmos CLKB  CLK  VDD    0.45      first delay inverter
MDN1   nmos CLKB  CLK  VSS    0.30      first delay inverter
MDP2   pmos CLKD  CLKB VDD    0.45      second delay inverter
MDN2   nmos CLKD  CLKB VSS    0.30      second delay inverter
MK     pmos DYN   KG   VDD    0.15      minimum keeper, as in the paper
M1     nmos KG    DYN  FOOT   0.74      passes the rising FOOT onto KG; a narrower M1 loses lift
M2     pmos NKP   CLKB VDD    0.30      start size of the plan
M3     pmos KG    DYN  NKP    0.30      start size of the plan
M4     nmos KG    DYN  N4     0.15/0.50 weak hold of KG while every input is low
M5     nmos N4    CLK  VSS    0.74      cuts M4 from VSS while CLK is low
MOP    pmos X     DYN  VDD    1.04      tallest pmos the row allows beside track 3, skewed towards the rising X
MON    nmos X     DYN  VSS    0.50      start size of the plan
====== ==== ===== ==== ====== ========= =======================================================================

M5 is not in the paper's circuit. Without it, an input held high while CLK is
low leaves a steady path VDD, MPRE, DYN, the input device, FOOT, M1, KG, M4,
VSS. On the OR8 schematic at tt that path draws 23.6 uA (``tests/test_schematic.py``,
test_standby_sees_m5_shorted, with M5 shorted), against 0.14 nA with M5 in
place (test_standby). M5 turns off with CLK, so M4 holds KG only in evaluation.
In precharge KG floats or follows FOOT, and M4 takes it low as CLK rises.

Sizing
------

The landed cells had M5 between FOOT and M1 and a 0.30 um MFT, and missed the
keeper-lift row (0.094 V at tt and 0.088 V at ss on the extracted OR8, 0.085 V
on the OR16 at ss). At the moment DYN has fallen by 10% of VDD (26 ps after CLK
at tt), M5 is still turning on with the CLK ramp, so KG lags FOOT, and the CLK
edge couples through M5 onto KG in the all-low reference run. MFB turns on
after that moment, so a later CLKD does not help. A probe on the schematics,
run beside the project before commit 23500e3 drew the change (its scripts are
not committed), with the lift bench's definition and its settled precharge
before the measured edge, gave the figures below. UNG is the 10 ns figure at the first position and
1 fF, and the delay is A0 to X at the reference point.

========================================= ============= ============= ============= =============
OR8 schematic, tt / ss                    keeper_lift V UNG 10 ns V   delay ps      R2 ratio, ss
========================================= ============= ============= ============= =============
as landed                                 0.086 / 0.080 0.550 / 0.499 210.5 / 312.0 1.000
MFT 0.15                                  0.099 / 0.091 0.550 / 0.499 212.1 / 314.7 1.000
M4 0.15/1.0                               0.093 / 0.086 0.550 / 0.495 217.8 / 323.6 1.000
MK 0.30                                   0.084 / 0.079 0.577 / 0.536 220.5 / 333.2 1.067
later CLKD (MDN1, MDP2 0.15)              0.086 / 0.080 0.550 / 0.499 210.4 / 311.9 1.000
M5 between KG and M1, MFT 0.15, M4 L 1.0  0.124 / 0.111 0.550 / 0.499 220.7 / 327.1 1.000
M5 below M4                               0.110 / 0.117 0.550 / 0.499 210.0 / 311.2 1.000
M5 below M4, M1 0.30                      0.083 / 0.087 0.550 / 0.495 205.0 / 304.1 1.000
M5 below M4, MFT 0.15 (drawn)             0.124 / 0.129 0.550 / 0.499 211.6 / 313.8 1.000
========================================= ============= ============= ============= =============

With M5 between KG and M1 the OR16 still missed (0.097 V at tt and 0.086 V at
ss after an all-low evaluation), and with M5 below M4 alone it gave 0.097 V at
tt. M5 below
M4 with MFT at 0.15 um is drawn in all three cells: on the schematics it gives
0.139 / 0.146 V (OR4), 0.124 / 0.129 V (OR8) and 0.107 / 0.109 V (OR16) at tt /
ss, for 1 to 3 ps more delay, with UNG, droop and the late-input rule R2 (one
input rising 200 ps after CLK evaluates at ss within 1.25 times its delay with
the smallest keeper) unchanged. The figures of the drawn cells on their
extracted netlists are in doc/noise.rst.

The new wiring has a cost. In a precharge with an input high, FOOT and KG
charge up to about 0.7 and 0.85 V, and their fall as CLK rises couples DYN down
through the gate of M1. In the next evaluation with every input low DYN dips
to 1.069 V on the OR4 schematic at tt, below the 90% of VDD that
``tests/test_schematic.py`` asks of a hold (a listed miss there), and to 0.974
V at ss, 2 mV inside it. X stays below 3 mV. The lift also depends on that
history: with an input high through precharge that falls 300 ps before CLK
rises, both runs of the lift start with KG high, and the probe gave 0.058 to
0.066 V. The lift bench starts from a settled precharge with every input low.
The equal-delay comparison with the peer gates is still to size the footer and
the evaluation devices.

The OR16 keeper at 125 C
------------------------

With MK at 0.15/0.13 um, as in the OR4 and OR8, the extracted OR16 gave 0.423 V
for ``ung_or16_fb_hot`` (tt, 125 C, 10 ns pulse at the first position, 1 fF),
below its 0.45 V. At 125 C the pulse needs less amplitude to discharge DYN
against the keeper. MK at 0.30/0.13 um on the OR16 alone (``keeper_width`` in
``layout/or_fb.rb``) was tried and is drawn. The channel grows inside the pmos
row, so the cell stays at 29 sites. On the extracted cell in the ``.ci/run`` of
commit 0c8254e it gives:

========================== ================ ================
Figure                     MK 0.15/0.13     MK 0.30/0.13
========================== ================ ================
ung_or16_fb_hot, tt 125 C  0.423 V          0.462 V
ung_or16_fb, ss            0.455 V          0.487 V
keeper_lift, tt            0.113 V          0.111 V
keeper ratio (make qa)     0.203            0.405
CLK to X rise, tt / ss     338.3 / 534.1 ps 349.2 / 560.2 ps
A0 to X rise, tt / ss      247.4 / 376.0 ps 258.9 / 402.2 ps
========================== ================ ================

The delays are those that ``make lib`` prints at the reference point. The keeper
ratio stays inside 0.5. On the OR16 schematic at ss, A0 rising 200 ps after
CLK gave 399.8 ps with MK 0.30 and 376.0 ps with MK 0.15 in a run beside the
project with the late-input deck of ``epidom/sweep.py``, a ratio of 1.063
against the late-input rule's 1.25, and ``make study`` gives the same ratio
(doc/study.rst). The hold droop grows
from 0.018 to 0.177% at tt and 125 C, still far inside 10%: the lowest DYN now
comes within 1 ns of the CLK edge, as KG falls through the wider keeper's gate.
The OR4 and OR8 pass the hot row with 0.535 and 0.474 V and keep MK at 0.15 um,
since the wider keeper slows the OR8 schematic by 10 ps (the table above).

Keeper ratio and output inverter
--------------------------------

``qa/domino.rb`` reads each extracted netlist and checks the domino structure
(``make qa``, reports in ``build/qa/``). It takes every net that a pmos from
VDD gated by CLK pulls up as a dynamic node, unless a pull-down free of data
devices also drives it (the CLK delay inverter). Every other pmos from VDD
onto a dynamic node is a keeper. Its W/L is divided by that of the weakest
single pull-down path from the dynamic node to the foot, with series devices
adding L/W. The keeper's state at the end of precharge decides the limit. A
keeper that is on then (KG low, as here) must lie within 0.05 to 0.5, with the
footers left out. A keeper that turns on later must lie within 0.05 to 1.5,
and its path includes the footers in parallel, since they are on by then.
Every output pin must be driven by exactly one pmos from VDD and one nmos to
VSS, after fingers and parallel devices are merged, whose gates share a
dynamic node, and no dynamic node may be a pin.

The ratios below were printed by ``make qa`` on the extracted netlists in the
``.ci/run`` of commit 8dedc15 on a clean clone, and the AND-OR's by ``make qa`` at
commit 8c72b25, which drew it. The deck gives the same figures
on the schematics, and ``tests/test_qa.py`` holds the OR8 keeper and the two
peers' keepers on the schematics to a hand calculation.

================ ============= ======================= ======= ===== ===========
Cell             Keeper        Weakest path            On from Ratio Limit
================ ============= ======================= ======= ===== ===========
epidom_or4_fb_1  MK 0.15/0.13  one MPDi 0.74/0.13      start   0.203 0.05 to 0.5
epidom_or8_fb_1  MK 0.15/0.13  one MPDi 0.74/0.13      start   0.203 0.05 to 0.5
epidom_or16_fb_1 MK 0.30/0.13  one MPDi 0.74/0.13      start   0.405 0.05 to 0.5
epidom_or8_ck_1  MK1 0.15/0.13 one MPDi 0.74/0.13      start   0.203 0.05 to 0.5
epidom_or8_ck_1  MK2 0.31/0.13 MPDi and MFT 0.55/0.13  later   0.983 0.05 to 1.5
epidom_or8_hs_1  MK 0.31/0.13  MPDi and MFT 0.35/0.13  later   1.305 0.05 to 1.5
epidom_ao22_fb_1 MK 0.15/0.13  MPA1 and MPA2 0.74/0.13 start   0.405 0.05 to 0.5
================ ============= ======================= ======= ===== ===========

The deck judges each keeper on its own, so two keepers on the same dynamic node
that are on at the same time are not added together. A keeper whose gate is
tied to VDD fails as never on.

Standby
-------

With CLK held low the supply current is leakage only, whatever the inputs.
``tests/test_schematic.py`` holds the current with A0 high, and with every
input high, below twice the all-low current of the same cell and corner and
below 10 nA, at tt and ss on the schematics.

Peer gates
----------

The OR8 is also drawn in the two topologies that the paper compares it with,
so that the three can be measured at equal delay. Both peers are footed domino
stages with one clocked footer and no footer feedback, and they keep the
footer-feedback gate's precharge device, input devices, CLK delay inverters and
output inverter, with the same names and sizes. Their ports are those of
epidom_or8_fb_1. The conditional-keeper gate epidom_or8_ck_1 has a small
keeper MK1 whose gate is X, so it holds DYN from the start of evaluation until
X rises, and a larger keeper MK2 whose gate is KG = NAND(CLKD, DYN). MK2 turns
on only when DYN is still high once CLKD has risen, two inverter delays after
CLK. The HS domino gate epidom_or8_hs_1 has the NAND-driven keeper MK alone, so
DYN is held only by its own charge until CLKD rises. In precharge CLKD is low,
so KG is high and the late keepers are off while MPRE charges DYN.

============ ==== ===== ==== ====== ============== ============== =========================================
Device       Type Drain Gate Source ck W/L (um)    hs W/L (um)    Reason for the size
============ ==== ===== ==== ====== ============== ============== =========================================
MPRE         pmos DYN   CLK  VDD    0.60           0.60           as in epidom_or8_fb_1
MPDi         nmos DYN   Ai   FOOT   0.74           0.74           as in epidom_or8_fb_1, same input load
MFT          nmos FOOT  CLK  VSS    0.55           0.35           equal reference delay at tt
MK1          pmos DYN   X    VDD    0.15           none           minimum keeper, on at the start
MK2, MK      pmos DYN   KG   VDD    0.31           0.31           strongest late keeper within rule R2
MNP1         pmos KG    CLKD VDD    0.30           0.30           keeper-gate NAND
MNP2         pmos KG    DYN  VDD    0.30           0.30           keeper-gate NAND
MNN1         nmos KG    CLKD NN     0.30           0.30           next to KG, since CLKD arrives last
MNN2         nmos NN    DYN  VSS    0.30           0.30           keeper-gate NAND
MDP1, MDN1   inv  CLKB  CLK         0.45, 0.30     0.45, 0.30     as in epidom_or8_fb_1
MDP2, MDN2   inv  CLKD  CLKB        0.45, 0.30     0.45, 0.30     as in epidom_or8_fb_1
MOP, MON     inv  X     DYN         1.04, 0.50     1.04, 0.50     as in epidom_or8_fb_1
============ ==== ===== ==== ====== ============== ============== =========================================

Every length is 0.13 um and every device is one finger. The layouts, 18 sites
wide (32.659 um2, against 29.03 um2 for the two sg13g2_nor4_1 and the
sg13g2_nand2_1), are in doc/layout.rst.

Peer sizing
~~~~~~~~~~~

The reference delay is CLK to X rise with A0 already high (through the two
precharges before the edge), at input transition 96.6 ps (a straight ramp of
96.6/0.6 ps) and load 23.4 fF, at tt. Each peer must come within 5% of the
drawn epidom_or8_fb_1, whose extracted netlist gives 286.9 ps. The extracted
footer-feedback gate is 32 ps slower than its schematic, so the peers are sized
against the extracted figure. Their inputs stay at the footer-feedback gate's
0.74 um, and the footer sets the delay first, because the late keeper moves it
by under 2% below the size at which evaluation stops. The late-input test (rule
R2) then runs at ss: A0 rises 200 ps after CLK (50% to 50%) after a precharge
with every input low, and its A0-to-X delay must stay within 1.25 times that
with the smallest late keeper (0.15/0.13). Each late keeper is the strongest
size that passes. MK1 stays at the minimum size.

``epidom/sweep.py`` runs both measurements for each keeper size, one transient
at tt and one at ss on the schematic, and the extracted footer-feedback OR8 at
tt for comparison, then picks the keeper. The tables below were printed at
commit be4e3b6 by ``python3 -m epidom.sweep --cell CELL --sizes 0.15 0.20 0.25
0.28 0.30 0.31 0.32 0.34 0.40 0.60 0.74 --baseline
build/extracted/epidom_or8_fb_1.spice``, and the footer rows by the same
command with ``--set MFT=W --sizes 0.31``. A dash means that X did not reach
90% of VDD before CLK fell.

================ ============= ============= =========== ============= ============= ===========
Late keeper W/L  ck ref tt ps  ck late ss ps ck R2 ratio hs ref tt ps  hs late ss ps hs R2 ratio
================ ============= ============= =========== ============= ============= ===========
0.15/0.13        275.8         452.0         1.000       293.2         441.1         1.000
0.20/0.13        274.5         460.7         1.019       289.2         449.7         1.019
0.25/0.13        275.1         493.1         1.091       291.3         481.7         1.092
0.28/0.13        275.6         520.6         1.152       293.1         508.8         1.153
0.30/0.13        275.9         542.4         1.200       294.4         530.2         1.202
0.31/0.13        276.0         554.6         1.227       295.1         542.4         1.230
0.32/0.13        276.1         567.6         1.256       295.7         555.5         1.259
0.34/0.13        276.4         597.5         1.322       297.0         585.3         1.327
0.40/0.13        277.2         732.1         1.620       300.6         719.9         1.632
0.60/0.13        279.1         \-            \-          310.4         \-            \-
0.74/0.13        280.2         \-            \-          314.4         \-            \-
================ ============= ============= =========== ============= ============= ===========

=========== ============== ======================
Footer MFT  ck ref tt ps   hs ref tt ps
=========== ============== ======================
0.35        \-             295.1 (drawn)
0.40        \-             267.6
0.44        \-             253.9
0.55        276.0 (drawn)  \-
0.60        262.6          \-
0.64        254.6          \-
=========== ============== ======================

The footer rows are with the drawn late keeper (0.31/0.13). The
conditional-keeper gate needs the wider footer because MK1 is fully on while
DYN falls. The next 0.01 um of either late keeper passes 1.25, so the bound has
little margin.

``python3 -m epidom.sweep --drawn build/extracted`` measures the three
extracted OR8 as drawn, and fails if a peer's reference delay lies outside 5%
of the footer-feedback gate's. At commit be4e3b6 it printed:

=============== ============= ================= ======================
Cell            MFT           Ref tt ps (vs fb) Late input at ss (ps)
=============== ============= ================= ======================
epidom_or8_fb_1 0.15          286.9             325.1
epidom_or8_ck_1 0.55          282.7 (-1.5%)     563.8
epidom_or8_hs_1 0.35          278.7 (-2.9%)     580.4
=============== ============= ================= ======================

The extracted HS gate is 16 ps faster than its schematic, whose diffusion
areas are those of a single finger with 0.34 um beside the gate, more than the
drawn cell has. A late input costs the peers far more than the footer-feedback
gate. Once CLKD has risen with DYN high, the late keeper is fully on and the
input device must overcome it, while in the footer-feedback gate the foot
voltage weakens MK as soon as the stack conducts. The same shows in the data
arcs of the Liberty files (README.md).

AND-OR gate
-----------

epidom_ao22_fb_1 computes X = CLK & ((A1 & A2) | (B1 & B2)). It is the
footer-feedback OR4 with the four parallel input devices replaced by two series
pairs between DYN and FOOT. A1 and B1 sit next to DYN, and the inner stack
nodes are NA and NB. Every other device, its size and its name are those of
epidom_or4_fb_1, the keeper included (MK 0.15/0.13).

====== ==== ===== ==== ====== ========= ====================================================
Device Type Drain Gate Source W/L (um)  Reason for the size
====== ==== ===== ==== ====== ========= ====================================================
MPA1   nmos DYN   A1   NA     0.74      widest single finger, so the QA ratio stays at 0.405
MPA2   nmos NA    A2   FOOT   0.74      as MPA1
MPB1   nmos DYN   B1   NB     0.74      as MPA1
MPB2   nmos NB    B2   FOOT   0.74      as MPA1
====== ==== ===== ==== ====== ========= ====================================================

With 0.5 um series devices the weakest path would give the QA deck a ratio of
0.60, over its limit of 0.5 (design review B5). With 0.74 um the deck reads
0.405 on the schematic and on the extracted netlist. The layout is 15 sites
(27.216 um2) against 16.330 um2 for sg13g2_a22oi_1 and sg13g2_inv_1, and is
described in doc/layout.rst. NA and NB carry no contact, so their capacitance
is the shared diffusion between the series devices.

A precharge with a path high leaves FOOT and KG charged, and their fall as CLK
rises couples DYN down through the gate of M1, as in the OR4. DYN carries two
input drains here against the OR4's four, so the dip is deeper. On the
schematic the hold after such a precharge reaches 1.049 V at tt and 0.959 V at
ss (87% and 89% of VDD), below the 90% that ``tests/test_schematic.py`` asks,
which lists both corners as misses. X stays below 2 mV.

Cell table
----------

``cells/cells.txt`` lists every cell of the library, one row each, and the
Makefile, the block's flow configuration, the block's cell check and the tests
read it through ``epidom/cells.py``. The columns are:

======== ===========================================================================
Column   Contents
======== ===========================================================================
cell     the cell name, epidom_FUNCTION_TOPOLOGY_DRIVE (epidom_FUNCTION_DRIVE for the clock buffer)
topology footer_feedback, conditional_keeper, hs_domino or clock_buffer
fanin    data inputs (4 for the AND-OR, 1 for the clock buffer)
drive    drive of the output inverter: 1, 2 or 4, which the name ends in
macro    the KLayout macro that draws the cell
kit      the nearest sg13g2_stdcell gates, one name per instance, comma-separated
======== ===========================================================================

The Makefile writes ``build/cells.mk`` from the table and runs each cell's macro
as ``klayout -zz -rd cell=NAME -rd fanin=N -rd drive=D -rd out=GDS -r MACRO``.
A macro refuses a name that does not match its fan-in and drive, and a drive
that it cannot draw. A fault patch of a layout macro branches on the cell name,
never on the fan-in, so that it fires on exactly the cell whose schematic it
changes (``tests/test_faults.py`` builds every cell with each patch).

A new cell is one row of the table and its own sources:

1. the row in ``cells/cells.txt``;
2. the schematic ``cells/NAME.spice``, with the ports in the order X, CLK, the
   data pins from A0, VDD, VSS (A1, A2, B1, B2 as the data pins of the AND-OR;
   X, A, VDD, VSS for the clock buffer);
3. the layout macro, if no existing macro draws the topology;
4. the name in ``library.cells`` of ``signoff/epidom.toml``, in the order of the
   table, and its benches there;
5. an instance in ``block/epidom_block.v`` and its twin in ``block/kit_block.v``;
6. ``make update``, which writes its LEF, Liberty and Verilog views.

``tests/test_cells.py`` fails while the sign-off configuration or the block
leaves out a cell of the table, or names one that the table does not hold.
