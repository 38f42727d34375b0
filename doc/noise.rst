Noise benches
=============

The noise, keeper-lift and droop benches are commands of ``epidom/noise.py``
that ``signoff run`` starts once per corner on each extracted netlist. Their
figures feed the ``ung``, ``lift``, ``hold`` and ``share`` rows of the
specification.

=============== ================ ================================================
Bench           Cell             Figures
=============== ================ ================================================
noise_or4_fb    epidom_or4_fb_1  ung, ung_30ps where it exists, x_peak_30ps_pct
noise_or8_fb    epidom_or8_fb_1  as noise_or4_fb, and reduced_gap_mv
noise_or16_fb   epidom_or16_fb_1 as noise_or4_fb
noise_or8_ck    epidom_or8_ck_1  as noise_or4_fb
noise_or8_hs    epidom_or8_hs_1  as noise_or4_fb
noise_or8_fb_mc epidom_or8_fb_1  ung on the reduced set, once per mismatch sample
lift_orN_fb     epidom_orN_fb_1  keeper_lift (N = 4, 8, 16)
droop_orN_fb    epidom_orN_fb_1  droop_pct, run at 125 C (N = 4, 8, 16)
droop_or8_ck    epidom_or8_ck_1  droop_pct, run at 125 C
droop_or8_hs    epidom_or8_hs_1  droop_pct, run at 125 C
noise_ao22_fb   epidom_ao22_fb_1 as noise_or4_fb, over three input cases
lift_ao22_fb    epidom_ao22_fb_1 keeper_lift
droop_ao22_fb   epidom_ao22_fb_1 droop_pct, run at 125 C, and share_droop_pct
isodelay        the three OR8    delay_mismatch_pct, ung_ratio_ck, ung_ratio_hs
=============== ================ ================================================

The ``isodelay`` bench (``epidom/isodelay.py``) takes the footer-feedback OR8
from signoff's netlist and the two peers from ``build/extracted``, which
``signoff extract`` writes from the same layouts. In one run it gives each of
the three the full noise search of ``noise_or8_fb`` and the reference delay of
``epidom/sweep.py`` (CLK to X rise with A0 high, 96.6 ps, 23.4 fF).
``delay_mismatch_pct`` is the largest difference of the three delays over the
footer-feedback delay, and each ratio is the footer-feedback ``ung`` over the
peer's.

Topologies
----------

Each bench reads the topology of its cell from ``cells/cells.txt``, and a
cell that is not in the table fails. The netlist under test
must hold every internal net of its topology, or the bench fails and names the
cell and the missing nets. Extracted names in lower case match.

================== ================================== ==================
Topology           Internal nets                      Benches
================== ================================== ==================
footer_feedback    DYN, CLKD, KG, FOOT, CLKB, NKP, N4 noise, lift, droop
conditional_keeper DYN, CLKD, FOOT, CLKB, KG, NN      noise, droop
hs_domino          DYN, CLKD, FOOT, CLKB, KG, NN      noise, droop
================== ================================== ==================

Every bench probes DYN, and the noise bench also probes CLKD for its window.
The keeper lift is the rise of KG through M1 as FOOT rises, which only the
footer-feedback gate has. The peers' KG comes from NAND(CLKD, DYN), so the
lift bench refuses them.

Unity noise gain
----------------

CLK rises with an 18.6 ps edge (20% to 80%) while every data input is low. A
pulse with 10 ps edges is then applied to every data input at once. It starts
0, 20, 40, 100 or 200 ps after CLK crosses VDD/2 and is 30 ps, 300 ps, 1 ns or
10 ns wide at half height. The X peak is taken from the start of the pulse to
the falling CLK edge, 0.4 ns after the pulse ends. The UNG of one condition is
the amplitude at which the X peak first reaches the amplitude. ``ung`` is the
lowest UNG over every width, position and load (1 fF and 23.4 fF).

The search of each condition first applies a full-supply pulse, whose X peak
bounds the scan. It then raises the amplitude in steps of VDD/24 until the X
peak reaches the amplitude and bisects between that step and the one below to
2 mV. The scan goes up from below because X cannot rise above VDD, so near VDD
the X peak of a gate that has switched still falls short of the amplitude. The
X peak grows with the amplitude, so no step above the full-supply peak can
reach unity gain, and the scan stops there. A condition with no crossing then
has its UNG above VDD. It is left out of ``ung`` and written as ``above_vdd``
in the run's ``ung_table.txt``, which lists every width, position and load.

A run fails, and prints no figure, when

- the X peak reaches the amplitude at the first step, since the gain is then
  not measured;
- the first crossing is at the top step, on the bound;
- no amplitude up to VDD reaches unity gain at 1 ns or 10 ns, because a gate
  that does not evaluate under such an input is broken;
- DYN is not above 90% or X not below 10% of VDD at any CLK edge, which means
  one evaluation disturbed the next;
- no pulse reaches its top before CLKD crosses VDD/2 after CLK, measured on
  the netlist under test in the same run;
- ngspice prints an error or a reading cannot be parsed.

Each pulse position is a separate evaluation cycle of one transient, and each
transient moves every open search one step, so a search takes about 20
transients. The transients of one load and width run in one ngspice process
(``epidom/spice.py``, class ``Session``), which changes the amplitudes with
``alterparam`` and ``reset``, and the eight processes of a bench run at the
same time (``--workers`` sets the count). A mismatch sample of
``noise_or8_fb_mc`` runs every width at the first position and 1 fF only, all
in one process, so it keeps one device draw for its whole search.
``reduced_gap_mv`` of ``noise_or8_fb`` is the lowest UNG on that reduced set
less ``ung``.

``x_peak_30ps_pct`` is the highest X peak under a full-supply 30 ps pulse, over
every position and load, as a share of VDD.

The keeper of the HS gate is off until CLKD rises, so its bench first measures
the CLKD window in one evaluation with every input low. Where no standard
position reaches its top inside that window (a window of 10 ps or less), one
more position is added, whose pulse reaches its top in the middle of the
window. It can start before CLK crosses VDD/2. The five standard positions are
all kept, and the log and ``ung_table.txt`` list every position used. The
footer-feedback and conditional-keeper benches add no position, so there a
missed window still fails the run.

Held inputs
-----------

The AND-OR gate has two series paths from DYN to FOOT, A1 over A2 and B1 over
B2, with A1 and B1 next to DYN. When every input is pulsed, two devices in
series stand under the pulse. With A1 held high, which is a legal state, a
pulse on A2 faces a single device and pulls DYN down harder. The noise bench
of the AND-OR gate therefore searches three cases.

======== =========== ==============
Case     Held at VDD Pulsed
======== =========== ==============
all      \-          A1, A2, B1, B2
A1_held  A1          A2, B1, B2
B1_held  B1          A1, A2, B2
======== =========== ==============

The cases follow the pull-down paths that ``epidom/cells.py`` gives for the
cell. Every path of more than one device adds a case that holds its pin next
to DYN, so the OR gates run the first case alone and their figures are
unchanged. Each case has its own instances and pulse sources in the same
transients as the first case. The held cases therefore add no rounds to the
search, but every transient carries three times as many instances. ``ung`` is
the lowest UNG over every case, width, position and load, and
``x_peak_30ps_pct`` is the highest peak over every case. The log gives the
lowest UNG of each case with its condition, and the last column of
``ung_table.txt`` names the case of each row.

On the schematic at tt with two workers the AND-OR noise bench takes 163
core-seconds against 52 for the OR4, and its lift and droop benches take 0.4
and 0.8 core-seconds.

Keeper lift and droop
---------------------

``keeper_lift`` is read from one transient with two instances and a 23.4 fF
load on each. In one, the first pull-down path rises with CLK (both 18.6 ps
edges, crossing VDD/2 together), which is A0 of an OR gate and A1 and A2
together of the AND-OR gate. In the other, every input stays low. The figure
is KG of the first at the moment its DYN has fallen by 10% of VDD, less KG of
the second at the same moment, so that the clock feedthrough onto KG is not
counted as lift.

``droop_pct`` is the fall of DYN over 1 us of evaluation with every input low
and 1 fF on X, as a share of VDD. It is the larger of VDD less the lowest DYN,
and the fall from DYN 1 ns after the CLK edge to the lowest DYN after it. The
second term matters only for a floating DYN, which the CLK edge couples above
VDD.

Charge sharing
--------------

The droop bench of a cell with series paths also prints ``share_droop_pct``,
the droop of DYN when discharged inner stack nodes (NA and NB) are joined to
it. One transient of two evaluations holds two instances with 1 fF on X, one
for each order below.

================ ============================ =================================
Order            High in the first evaluation Rising in the second evaluation
================ ============================ =================================
A2+B2 then A1+B1 A2, B2                       A1, B1
A1+B1 then A2+B2 A1, B1                       A2, B2
================ ============================ =================================

The pins of the first evaluation rise in the precharge before it and fall in
the middle of the 1 ns precharge after its 1 ns evaluation. In the first
order NA and NB discharge through the footer and stay low once A2 and B2 are
off. The falling CLK edge also couples FOOT, and with it the inner nodes, to
about -0.28 V on the schematic at tt, which adds to the charge that they later
take from DYN.
The pins of the second evaluation rise with an 18.6 ps edge 1.1 ns after CLK
crosses VDD/2. They wait until the CLK kick on DYN has settled, so that a kept
DYN shares its charge from VDD and the fall from DYN 1 ns after the edge is
the share alone. The fall of each instance is counted as for ``droop_pct``,
over 2.5 ns from the CLK edge, and ``share_droop_pct`` is the larger fall of
the two orders as a share of VDD. The log gives both orders and names the
worse one.

With A1 and B1 next to DYN, as in both the schematic and the drawn cell, the
mirrored order joins no discharged node to DYN and reads below 1%. It covers a
layout that places A2 or B2 next to DYN. A cell without series paths prints no ``share_droop_pct``.

Figures
-------

The figures below are from the sign-off run of the ``.ci/run`` on a clean
clone of commit 8dedc15 on the drawn
cells (M5 below M4, MFT 0.15 um, MK 0.30 um in the OR16), read from each run's log and
``ung_table.txt``. UNG is the lowest over the five positions and both loads,
in V, and the X peak under a full-supply 30 ps pulse is a share of VDD. The
30 ps pulse reaches unity gain nowhere ("above"), so ``ung_30ps`` is not
printed, and ``x_peak_30ps_pct`` stands in for the paper's figure. The hot
rows (``ung_*_hot``) run the same bench on typical devices at 125 C. The
AND-OR rows, one per case, were first run outside signoff at commit a0f3e54 on
the netlist that ``signoff extract`` wrote from ``layout/ao_fb.rb`` of commit
55482ba, kept as ``tests/fixtures/epidom_ao22_fb_1_extracted.spice``. The
sign-off run of the ``.ci/run`` of commit 09588b4 on a clean clone gave the
same 10 ns UNG of every case at every corner (0.7648, 0.7148 and 0.7148 V at
tt).

====================== ===== ====== ===== ===== ===============
Cell, corner           30 ps 300 ps 1 ns  10 ns X peak at 30 ps
====================== ===== ====== ===== ===== ===============
OR4, tt                above 0.638  0.607 0.604 63.7%
OR4, tt at 125 C       above 0.573  0.538 0.535 64.2%
OR4, ss                above 0.615  0.556 0.546 2.9%
OR8, tt                above 0.584  0.552 0.549 54.2%
OR8, tt at 125 C       above 0.513  0.477 0.474 54.9%
OR8, ss                above 0.566  0.507 0.497 3.9%
OR16, tt               above 0.563  0.532 0.529 7.2%
OR16, tt at 125C       above 0.499  0.463 0.462 10.2%
OR16, ss               above 0.562  0.497 0.487 4.7%
OR8 ck, tt             above 0.676  0.674 0.674 3.6%
OR8 ck, tt 125 C       above 0.632  0.630 0.630 4.0%
OR8 ck, ss             above 0.626  0.601 0.601 4.6%
OR8 hs, tt             above 0.710  0.688 0.680 2.8%
OR8 hs, tt 125 C       above 0.676  0.641 0.630 3.2%
OR8 hs, ss             above 0.669  0.636 0.632 3.7%
AO22 all, tt           above 0.820  0.773 0.765 1.5%
AO22 A1 held, tt       above 0.768  0.723 0.715 1.7%
AO22 B1 held, tt       above 0.769  0.723 0.715 1.6%
AO22 all, tt 125 C     above 0.774  0.720 0.712 2.0%
AO22 A1 held, tt 125 C above 0.716  0.663 0.655 2.4%
AO22 B1 held, tt 125 C above 0.716  0.663 0.655 2.4%
AO22 all, ss           above 0.795  0.711 0.693 2.3%
AO22 A1 held, ss       above 0.750  0.667 0.649 1.8%
AO22 B1 held, ss       above 0.750  0.667 0.649 1.7%
====================== ===== ====== ===== ===== ===============

The lowest UNG is always the 10 ns pulse at the first position and 1 fF (for
the conditional-keeper gate the 1 ns pulse ties with it), so
``reduced_gap_mv`` is 0 at both corners. At their drawn sizes both peers hold a
higher UNG than the footer-feedback OR8, by 0.10 to 0.16 V, because their late
keeper (0.31/0.13 um) is on for the long pulses, while the footer feedback
weakens the OR8's 0.15/0.13 um keeper as soon as the pulse lifts FOOT. The
equal-delay comparison of the three is the ``isodelay`` bench, and the sweep of
their keepers is in doc/study.rst, with the verdict below. The CLKD window of
the peers is 65 to 71 ps at tt and 104 to 109 ps at ss, so the HS bench adds no position. At 125 C on typical devices the UNG
is 67 to 75 mV below its 25 C figure and lower than at ss. The OR16 holds
``ung_or16_fb_hot`` by 12 mV, the least margin of any UNG row, with the keeper
that doc/cells.rst gives. Under 30 mismatch samples at tt the OR8 gives 0.535
to 0.562 V.
At ss a full-supply 30 ps pulse barely moves X, because the slow corner's
discharge is far longer than the pulse. The CLKD window, from CLK to CLKD at
VDD/2, is 83, 90 and 104 ps at tt and 132, 145 and 171 ps at ss for the OR4,
OR8 and OR16, so every position up to 40 ps lies inside it.

Every case of the AND-OR gate has its lowest UNG at 10 ns, the first position
and 1 fF. A held A1 or B1 lowers the UNG by 44 to 58 mV against the
all-pulsed case at every width and corner, more than the 35 mV that review
case N3 estimated (doc/design_review.rst), and the two held cases agree
within 1 mV. ``ung`` is therefore the held case's, 0.715 V at tt, 0.649 V at
ss and 0.655 V at 125 C. The same run on the schematic at commit a0f3e54
gives the same 10 ns UNG in every case and corner, and up to 15 mV less at
300 ps. The CLKD window of the drawn cell is 77.0 ps at tt and 121.4 ps at
ss.

================ ============== ============== =============================
Cell             keeper_lift tt keeper_lift ss droop_pct at 125 C, tt / ss
================ ============== ============== =============================
epidom_or4_fb_1  0.138 V        0.148 V        0.010 / 0.005
epidom_or8_fb_1  0.126 V        0.136 V        0.013 / 0.005
epidom_or16_fb_1 0.111 V        0.121 V        0.177 / 0.239
epidom_or8_ck_1  \-             \-             0.890 / 1.068
epidom_or8_hs_1  \-             \-             0.014 / 0.013
epidom_ao22_fb_1 0.144 V        0.127 V        0.006 / 0.002
================ ============== ============== =============================

The AND-OR row is from the run at commit a0f3e54 on the extracted netlist of
commit 55482ba, as for its UNG, and the sign-off run of commit 09588b4 gave
0.1437 V and 0.1273 V of lift, a hold droop of 0.0055% and 0.0018%, and a
``share_droop_pct`` of 0.568% at tt and 0.562% at ss. With A1 and A2 rising together, DYN reaches
90% of VDD 68 ps after the CLK edge at tt. The schematic gives a
``keeper_lift`` of 0.146 V at tt and 0.128 V at ss, and a ``droop_pct`` of
0.004 / 0.047. The charge-sharing droop of each order, as a share of VDD, is
given below from the same two runs. ``share_droop_pct`` is that of the first
order, against the 10% limit of ``share_ao22_fb``.

=========================== ===== ===== ===========
Netlist, order              tt    ss    tt at 125 C
=========================== ===== ===== ===========
extracted, A2+B2 then A1+B1 0.57% 0.56% 0.49%
extracted, A1+B1 then A2+B2 0.24% 0.19% 0.27%
schematic, A2+B2 then A1+B1 4.62% 5.59% 4.35%
schematic, A1+B1 then A2+B2 0.74% 0.69% 0.78%
=========================== ===== ===== ===========

The drawn inner nodes are far smaller than the schematic's, whose area and
perimeter values give A1 and A2 a full diffusion each at NA. Measured with a
1 uA step, NA and NB are 0.90 fF each on the extracted netlist against
1.50 fF on the schematic, and DYN is 8.01 fF against 6.74 fF.

The peers have no keeper_lift row. The droop of the conditional-keeper gate is
a dip 0.28 ns after the CLK edge at ss, as KG falls through the gate of MK2
once CLKD rises, and DYN is back at VDD within 0.5 ns of the edge.

In the all-low run KG is 0.03 to 0.14 V at the moment of the reading, since in
a settled precharge KG floats with FOOT and M4 takes it low only once CLK has
risen. In the faults item of the same run, the OR8 with its keeper's gate on
VDD (keeper_removed) gives a UNG of 0.318 V at tt and 0.292 V at ss and a
droop of 47% at tt and 7.9% at ss, both at 125 C, and with
M1's gate on VSS (feedback_gate_cut_design) a keeper_lift of -0.053 V at tt
and -0.046 V at ss, so both fail their rows.

Verdict
-------

"A high-speed, leakage-tolerant domino circuit with footer feedback" (section
Simulation results) claims more than twice the UNG of the conditional-keeper
and HS gates at equal delay, with 0.554 V against 0.21 V and 0.124 V for a
16-input OR. Those figures are from 70 nm models at 0.9 V and 110 C with
30 ps pulses, and are context only. In SG13G2 the claim does not hold at any
width or corner. The table gives the footer-feedback UNG over the peer's at
the reference delay of the footer-feedback gate (the extracted OR8, 286.9 ps
at tt, and the OR16 schematic, 312.3 ps at tt), over both fan-ins and both
peers, from the keeper sweep study on schematics (doc/study.rst, ``make
study`` at commit 2269e90). Where a peer's sweep misses that delay, its nearest
keeper stands in, as doc/study.rst marks.

====== ============= ============= ============= ==========================================
Width  tt            ss            tt at 125 C   Decided by
====== ============= ============= ============= ==========================================
30 ps  no unity gain no unity gain no unity gain pulse width, and the footer after CLKD
300 ps 0.85 to 0.97  0.82 to 0.88  0.83 to 0.96  the peers' keeper, on after CLKD
1 ns   0.85 to 1.02  0.84 to 0.94  0.85 to 1.03  the peers' keeper, on after CLKD
10 ns  0.85 to 1.04  0.84 to 0.97  0.85 to 1.05  the peers' keeper, on after CLKD
====== ============= ============= ============= ==========================================

At 30 ps no gate reaches unity gain, because in this process a 30 ps pulse is
shorter than the discharge of DYN through the stack. The paper's metric is
therefore replaced by the X peak under a full-supply pulse, and there the
footer-feedback OR8 is the worst gate at tt. With the keeper that gives it the
drawn delay (0.48/0.13 um on the schematic) it peaks at 28% of VDD (30% at
125 C) against 4% for both peers, and the drawn cell, with its 0.15/0.13 um
keeper, at 54% (the sign-off figure). The peak comes when the pulse arrives
100 or 200 ps after CLK. By then CLKD has turned on MFB (0.74 um) beside the
0.15 um MFT, while the peers have a single footer of 0.35 or 0.55 um and a
late keeper that is already on. The footer-feedback OR16 keeps X at 5 to 8%
with its larger DYN capacitance, and at ss every gate lies between 4.6 and
6.2%.

For 300 ps and longer the pulse outlasts the CLKD window (65 to 71 ps at tt
and at 125 C on the extracted OR8 peers), so the peers' late keeper is fully on against it.
The footer-feedback keeper is instead weakened through M1 as soon as the pulse
lifts FOOT. A late keeper also costs the reference edge almost nothing, since
it is off during that edge, whereas MK of the footer-feedback gate is on and
slows it (the OR8 schematic goes from 254.5 ps with MK 0.15/0.13 um to 290.2
ps with 0.50/0.13 um at tt). At equal delay the footer-feedback keeper
therefore stays small, and the advantage that the paper finds inside the
peers' window, where the HS keeper is off, has no pulse in SG13G2 that can use
it.

The footer-feedback gate loses to the conditional keeper everywhere (0.84 to
0.89 at 1 ns and 10 ns) and comes level with the HS gate at tt and at 125 C
(1.02 to 1.05 at 1 ns and 10 ns at the OR8, read at the HS sweep's nearest
keeper, and 1.00 to 1.02 at the OR16 at 125 C). Read the other way, with the
footer-feedback keeper widened to each peer's own delay, the ratios differ by
at most 0.06 (doc/study.rst, Footer feedback at the peer's delay).

The sign-off figures agree in direction. At the drawn sizes the extracted
footer-feedback OR8 gives an ``ung`` of 0.549 V against 0.674 V for the
conditional keeper and 0.680 V for the HS gate (``isodelay``, ratios 0.815 and
0.807). The drawn OR8 keeps the minimum keeper, which the study shows is not
the keeper that gives it the highest UNG at its delay: on the schematic a
0.48/0.13 um keeper reaches the drawn delay with 0.634 V at 10 ns. The factor
of two is reproduced nowhere, and the best that footer feedback does at equal
delay is to match the HS gate.

Checks of the figures
---------------------

``tests/test_noise.py`` holds the search to synthetic peak curves (crossings
at and next to the first and top steps, no crossing at the long widths, an X
peak that saturates below the amplitude) and picks the lowest UNG in both
orders over widths, positions and loads. Three figures are compared with
a second reading on the extracted OR8 at tt:

- the 10 ns UNG of the reduced set, against two plain transients 2 mV below and
  above it, whose gains lie on either side of 1;
- ``keeper_lift``, against KG and DYN read from a plain transient (within 3 mV);
- ``droop_pct`` of the OR8 schematic with its keeper's gate on VDD, at 75 C, against the
  leakage current out of DYN held at VDD times 1 us over the DYN capacitance
  from a 1 uA charge step (within 30%).

The 10 ns UNG of the reduced set is compared in the same way on an HS
schematic kept in ``tests/cases/noise_or8_hs.spice`` (an earlier sizing, MFT
0.44 um and MK 0.35 um), at tt, so that the test needs no build. A copy of that schematic with CLKD driven
from CLK through 5 ps of RC has a window of 8.4 ps at tt, narrower than the
first standard position's 10 ps, and the window reading adds a position at -5.8
ps. A netlist that lacks NN, CLKD or DYN fails with the name of the net.

The AND-OR figures are checked at tt. On the schematic, the 10 ns UNG of the
``A1_held`` case on the reduced set lies between two plain transients with
A1 on VDD, 2 mV below and above it, and ``keeper_lift`` with A1 and A2 rising
matches a plain transient within 3 mV. With the keeper in place, a sequence
that never discharges the inner nodes reads 0.3% against 4.7% for the real
one.

``share_droop_pct`` is compared with a hand calculation on the extracted
netlist in ``tests/fixtures`` and on the schematic, each with its keeper's
gate on VDD. DYN and the two inner nodes then end at one level, and the droop
is VDD (CNA + CNB) / (CDYN + CNA + CNB), with each capacitance measured on the
same netlist from a 1 uA step of 0.1 ns. The comparison is made with 4 fF
added on NA and NB, and the test allows 25%.

========= ========= ============= ======== ===================
Netlist   CDYN (fF) CNA, CNB (fF) Hand (%) share_droop_pct (%)
========= ========= ============= ======== ===================
extracted 8.01      4.89          55.0     59.4
schematic 6.74      5.49          62.0     64.3
========= ========= ============= ======== ===================

Without the added capacitance the formula gives 18.3% on the extracted
netlist and 30.8% on the schematic, against 1.0% and 11.6% from the bench.
On the schematic the rising gates of A1 and B1 couple about 1.4 fC back onto
DYN and the inner nodes, against 2.9 fC that NA and NB take, and NA and NB
stop near 0.81 V, a threshold below VDD. The test therefore holds the bare
figure below the formula only.

Two mismatch samples of ``noise_or8_fb_mc`` (seeds 1 and 2 on the extracted
OR8 at tt) write different full-supply X peaks to their ``ung_table.txt``, so
each sample draws its own devices. Both print the same UNG, 0.5477 V, because
their difference lies inside the 2 mV bisection, so the test that the printed
figures differ is a listed miss in ``tests/test_noise.py``.
