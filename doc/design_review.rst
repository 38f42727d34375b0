Design review
=============

The plan was reviewed twice before the cells were drawn. The first review
simulated concrete cases on schematics built from the plan's start sizes, and
its findings changed the plan. The second review read the plan and the
specification only, and its cases were then run on the project's schematics.
Each case below names the test or run that covers it, or the part that will,
and every open case keeps its row in ``signoff/pending``.

First review
------------

== ================================================================ ======== ======================================================================= =========================================================================================
#  Case                                                             Severity Fix                                                                     Test or run
== ================================================================ ======== ======================================================================= =========================================================================================
L1 UNG search closes on its top bound and prints about VDD          high     both ends checked first, no figure within one step of a bound           tests/test_noise.py (crossings at the first and top steps, no crossing at 1 ns and 10 ns); noise_or8_fb at ss
L2 a gate with no keeper passes the UNG row                         high     fault keeper_removed must fail ung_or8_fb                               fault keeper_removed (faults item of signoff run)
L3 jitter pooled over both edges                                    medium   each edge on its own, the worse edge is the figure                      fanin and clkbuf benches (not built, pending)
L4 charge-sharing sequence not the worst                            medium   sequence defined exactly, mirrored order run too                        droop_ao22_fb at commit a0f3e54 on the schematic and on the extracted netlist of commit 55482ba, both orders in its log (doc/noise.rst); tests/test_noise.py (both orders, the worse picked, an undischarged sequence reads lower, hand calculation); share_ao22_fb passes in the sign-off run of commit 09588b4 (0.568%)
L5 a locked pending reason stays 'not written' after a miss         medium   reasons reworded to the measured figure                                 lock item of every signoff run; the OR4 and OR8 goal rows carry their areas
B1 the 2-core CI column does not close                              high     no forced time step, 20% margin, one transient for many arcs            .ci/run prints the wall time of each step; tests/test_decks.py reads every transient
B2 widths estimated on a 0.50 um pitch, MFB too wide for one finger medium   fingers at most 0.74 um, OR8 stick diagram first, misses kept with area doc/layout.rst; goals item (OR16 met, OR4 and OR8 one site over, pending)
B3 keeper lift 0.099 V at ss with wide inputs                       medium   M1 widened from the start                                               M5 below M4 and MFT 0.15 um (doc/cells.rst); lift_or4_fb, lift_or8_fb, lift_or16_fb pass
B4 UNG ceiling reported as a measured value                         medium   as L1, and every condition in ung_table.txt of each run                 as L1; every width, position and load in ung_table.txt of each run
B5 AND-OR keeper ratio 0.60 with 0.5 um series devices              low      series devices at least 0.74 um                                         tests/test_qa.py gives 0.60 on a 0.5 um AND-OR case; epidom_ao22_fb_1 reads 0.405 with 0.74 um devices (doc/cells.rst)
O1 rising-edge launch and capture passes STA, captures wrong data   high     launch at precharge, capture before CLK falls, setup and hold arcs      setup and hold in lib/, tests/test_constraints.py; make block-timing, make block-sim, tests/test_block_sim.py (rising-edge copy fails)
O2 the flow deletes an instantiated clock buffer                    high     set_dont_touch on every epidom instance in a floorplan hook             make block-cells, tests/test_block_cells.py, fault block_cell_dropped
O3 HS keeper off during the reference edge                          medium   equalise with footer and evaluation widths first                        isodelay_match row (not built, pending)
O4 precharge with an input high is slower and costlier              medium   fall arc, low width and energy with inputs high                         doc/characterisation.rst; tests/test_characterise.py picks the slower, costlier case
O5 clock feedthrough counted as keeper lift                         low      lift taken against the all-inputs-low run                               lift benches take KG against a second instance with every input low; tests/test_noise.py reads the same from a plain transient
== ================================================================ ======== ======================================================================= =========================================================================================

Second review
-------------

= ======================================================================== ============ ===================================================================== ========================================================================================
# Case                                                                     Outcome      Action                                                                Test or run
= ======================================================================== ============ ===================================================================== ========================================================================================
1 steady supply current while CLK is low and an input is high              held, fixed  M5 (gate CLK) in series with M1, so FOOT cannot reach KG in precharge tests/test_schematic.py, standby tests
2 setup taken one pin at a time, all inputs falling together fire the gate held, fixed  setup with every pin falling together, given to every pin             tests/test_review_cases.py; doc/characterisation.rst; tests/test_constraints.py
3 minimum CLK low width and X fall taken with one input high               held, fixed  fall arc, low width and energy with every data pin high               tests/test_review_cases.py; doc/characterisation.rst; tests/test_characterise.py
4 the mismatch row can pass on identical samples                           held, fixed  whole search of a sample in one ngspice process, two-sample test      epidom/spice.py Session; tests/test_noise.py (different X peaks; equal printed UNG is a listed miss)
5 noise pulses can miss the window in which the peers' keepers are off     held, fixed  window measured at the bench's edge, a pulse inside it                tests/test_review_cases.py; every noise bench fails unless a pulse tops inside the CLKD window, and the HS bench adds one (tests/test_noise.py); ung_or8_hs passes
= ======================================================================== ============ ===================================================================== ========================================================================================

Case 1 draws 23.6 uA on the OR8 at tt once M5 is shorted. Case 2 was seen at
tt on the OR16 schematic with the first keeper-gate wiring: A0 alone may fall
146 ps after CLK rises, and all sixteen pins falling then drive X to 1.19 V.
With the drawn wiring (M5 below M4, MFT 0.15 um) A0 alone may fall 132 ps
after CLK rises, and all sixteen falling then pull DYN to 0.51 V and X to
0.11 V, so the test that X fires is a listed miss, while the all-pin setup
still comes 261 ps earlier. Case 3 makes the OR16 X fall 71 ps slower and its minimum CLK low
width 122 ps longer at tt. Case 5 holds at both CLK edges, but the window after
CLK reaches 90% is only 18.4 ps with a 96.6 ps edge and 38.7 ps with an 18.6 ps
edge, so only the first pulse position falls inside it.

Third round
-----------

After the first cells were drawn, runs on the extracted netlists showed that
the planned search could not work in this process, and a third review worked
cases through the changed plan.

== ===================================================================== ============ ========================================================================================================
#  Case                                                                  Outcome      Test or run
== ===================================================================== ============ ========================================================================================================
R1 no 30 ps pulse reaches unity gain, so it cannot show the keeper       held, fixed  widths 30 ps to 10 ns in every noise bench; tests/test_noise.py (saturating X peak); fault keeper_removed
R2 a late keeper at the old QA ceiling stops a late input at ss          held, fixed  epidom/sweep.py picks each late keeper by the late-input test at ss (doc/cells.rst); tests/test_sweep.py; tests/test_qa.py counts the footers of a late keeper; ``make study`` at commit 2269e90 runs the test at ss on every candidate keeper of the three topologies at OR8 and OR16 and sweeps only those within 1.25 (doc/study.rst, table Sweeps); tests/test_study.py
R3 UNG still falls between 1 ns and 3 ns on the OR16 at ss               held, fixed  the 10 ns width must cross; on the OR16 at ss the 10 ns UNG is the lowest (doc/noise.rst)
R4 the searches alone take 13 to 23 minutes on 8 cores                   held, fixed  lift and droop are benches of their own; every open search moves one step per transient; reduced_gap_mv
== ===================================================================== ============ ========================================================================================================

The pulse positions follow the noise-bench issue and are counted from CLK at
VDD/2, not from 90% as L1 proposed. The plan's speed-up of starting a wider
pulse's scan at the narrower one's UNG is not used. Instead the scan of every
condition stops above its full-supply X peak, since no higher step can reach
unity gain. The CI wall time of each step is in the closing note of the
noise-bench issue.

Fourth round
------------

Before the peers and the remaining cells, a fourth review read the changed plan
against the landed project. Its case N1 belongs to the power view and lands
with it. The four below are covered now.

== ====================================================================== ============ ======================================================================== ======================================================================================================
#  Case                                                                   Outcome      Fix                                                                      Test or run
== ====================================================================== ============ ======================================================================== ======================================================================================================
N2 the study could not report an HS UNG at the footer-feedback delay,     held, fixed  OR16 peers sized to the OR16 delay with their footers first; only        ``make study`` at commit 2269e90 (doc/study.rst), whose peer sweeps reach the target in 5 of 12
   since the HS keeper barely moves the reference delay, and a larger                  keepers that pass R2 at ss are swept; a sweep that misses the target     readings and give their nearest point in the other 7, with its own delay and an asterisk on
   keeper cannot evaluate a late input; no topology crosses at 30 ps                   delay is never extrapolated, its nearest point is given with its own     each ratio; tests/test_study.py (a target outside the sweep gives the nearest point, never an
                                                                                       delay and marked; the 30 ps column is the full-supply X peak             extrapolated value; nearest point and crossing picked in both orders)
N3 the AND-OR noise bench pulsed every input with the others low, so      held, fixed  the AND-OR bench also pulses A2, B1 and B2 with A1 held high, and the    ``noise_ao22_fb`` at commit a0f3e54 on the schematic and on the extracted netlist of commit 55482ba,
   each pair stayed a stack of two, while with A1 held high a pulse on                 mirror with B1 held high; ``ung`` is the lowest of the three cases       at tt, ss and tt at 125 C (doc/noise.rst), where the held cases read 43 to 58 mV below the
   A2 faces a single device                                                                                                                                     all-pulsed case and give ``ung``; tests/test_noise.py (each case's UNG in the log, the lowest
                                                                                                                                                                case picked in both orders, the held case's 10 ns UNG against plain transients);
                                                                                                                                                                ``ung_ao22_fb`` passes in the sign-off run of commit 09588b4 (0.649 V at ss)
N4 the CI budget disagreed with itself, ignored serial steps on 2 cores,  held, fixed  budget per step in wall time, core-seconds and serial seconds; the       .ci/run prints each step's wall time and core-seconds and the 2-core estimate (epidom/ci_times.py,
   had a faults row too small for the logic rerun, printed no core-s                   2-core estimate is the sum of the larger of half the core-seconds and    tests/test_ci_times.py); block_cell_dropped damages copies of the routed views instead of routing again
                                                                                       the serial seconds; faults under 200 s
N5 the tolerance change rested on the OR16 at tt, where margins are wide  held         a tolerance changes only if the least-margin arcs and UNG items move     the options table in doc/characterisation.rst, run on the OR16 CLK-to-X fall slew and UNG at ss
                                                                                       by less than a quarter of their margin
== ====================================================================== ============ ======================================================================== ======================================================================================================

Found in use
------------

== ================================================================== =========== ================================================ ====================================
#  Case                                                               Outcome     Fix                                              Test or run
== ================================================================== =========== ================================================ ====================================
U1 setup taken from the operating point, where FOOT sits near VDD,    held, fixed running clock, the pins rising late in precharge tests/test_constraints.py
   so with a running clock every cell glitched at its published setup
U2 the documents gave no temperature range for the Liberty files, no  held, fixed a sentence each                                  README.md, doc/characterisation.rst,
   warning on light-load interpolation, and an unbuilt bench as the                                                                signoff/pending
   fan-in jitter row's only reason
U3 the first setup scan stepped 0.79 ns at the slowest CLK            held, fixed leads above the entry run at most 200 ps apart   tests/test_constraints.py,
   transition, over a band of failing leads above an HS OR8 entry                                                                  tests/test_characterise.py
== ================================================================== =========== ================================================ ====================================
