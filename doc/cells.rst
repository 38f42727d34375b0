Footer-feedback gate
====================

The gate is a footed domino stage with a static output inverter, after "A
high-speed, leakage-tolerant domino circuit with footer feedback" (section
Proposed domino circuit). In precharge (CLK low) MPRE pulls DYN to VDD and X is
low. When CLK rises with an input high, DYN discharges into FOOT through the
small footer MFT, so FOOT rises for the two inverter delays before MFB grounds
it. M5 and M1 pass that voltage onto KG against the weak M4, which lowers the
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
MFT    nmos FOOT  CLK  VSS    0.30      small footer, so FOOT rises early in evaluation
MFB    nmos FOOT  CLKD VSS    0.74      one finger, grounds the foot after two inverter delays
MDP1   pmos CLKB  CLK  VDD    0.45      first delay inverter
MDN1   nmos CLKB  CLK  VSS    0.30      first delay inverter
MDP2   pmos CLKD  CLKB VDD    0.45      second delay inverter
MDN2   nmos CLKD  CLKB VSS    0.30      second delay inverter
MK     pmos DYN   KG   VDD    0.15      minimum keeper, as in the paper
M5     nmos FBS   CLK  FOOT   0.74      opens the feedback path only while CLK is high
M1     nmos KG    DYN  FBS    0.74      shares its diffusion with M5, and a wide M1 helps the lift
M2     pmos NKP   CLKB VDD    0.30      start size of the plan
M3     pmos KG    DYN  NKP    0.30      start size of the plan
M4     nmos KG    DYN  VSS    0.15/0.50 weak hold of KG while every input is low
MOP    pmos X     DYN  VDD    1.04      tallest pmos the row allows beside track 3, skewed towards the rising X
MON    nmos X     DYN  VSS    0.50      start size of the plan
====== ==== ===== ==== ====== ========= =======================================================================

M5 is not in the paper's circuit. Without it, an input held high while CLK is
low leaves a steady path VDD, MPRE, DYN, the input device, FOOT, M1, KG, M4,
VSS. On the OR8 schematic at tt that path draws 23.6 uA (``tests/test_schematic.py``,
test_standby_sees_m5_shorted, with M5 shorted), against 0.23 nA with M5 in
place (test_standby). M5 turns off with CLK, so FOOT cannot feed KG in
precharge, and KG stays low there.

The sizes are start values. The keeper-lift, noise and hold rows of the
specification decide them once their benches run on the extracted netlists,
and the equal-delay comparison with the peer gates sizes the footer and the
evaluation devices.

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
``.ci/run`` of 2026-12-22 that closed issue 9. The schematics give the same
figures (``tests/test_qa.py``).

================ ============ ================== ===== ===========
Cell             Keeper       Weakest path       Ratio Limit
================ ============ ================== ===== ===========
epidom_or4_fb_1  MK 0.15/0.13 one MPDi 0.74/0.13 0.203 0.05 to 0.5
epidom_or8_fb_1  MK 0.15/0.13 one MPDi 0.74/0.13 0.203 0.05 to 0.5
epidom_or16_fb_1 MK 0.15/0.13 one MPDi 0.74/0.13 0.203 0.05 to 0.5
================ ============ ================== ===== ===========

The deck judges each keeper on its own, so two keepers on the same dynamic node
that are on at the same time are not added together. A keeper whose gate is
tied to VDD fails as never on.

Standby
-------

With CLK held low the supply current is leakage only, whatever the inputs.
``tests/test_schematic.py`` holds the current with A0 high, and with every
input high, below twice the all-low current of the same cell and corner and
below 10 nA, at tt and ss on the schematics.
