Characterisation
================

The timing and power views of the domino cells come from the
project's own ngspice runs on the netlists that ``signoff extract`` writes
into ``build/extracted``, which are the netlists that the sign-off run
simulates again. ``make lib`` runs ``python -m epidom.characterise`` and writes
``build/lib``; ``make update`` copies the files to ``lib/`` and writes the
Verilog models into ``verilog/`` from the typical Liberty file.

========================== ======== ===== =========== =======================
Library                    Models   VDD   Temperature Kit library of the corner
========================== ======== ===== =========== =======================
epidom_tt_1p20V_25C        mos_tt   1.20  25 C        sg13g2_stdcell_typ_1p20V_25C
epidom_ss_1p08V_125C       mos_ss   1.08  125 C       sg13g2_stdcell_slow_1p08V_125C
========================== ======== ===== =========== =======================

The tables use the kit's templates, index values, thresholds and units, so that
a block can mix both libraries: input transition 0.0186 to 2.5074 ns, load
0.001 to 0.3 pF, constraint transitions 0.0186 to 2.5074 ns, 50% delay
thresholds and 20% to 80% transitions, ns, pF, pJ and pW. Every input is a
straight ramp whose 0% to 100% time is the transition over 0.6.

Arcs
----

A domino cell is described by the function ``CLK&(A0|...)``, or
``CLK&((A1&A2)|(B1&B2))`` for the AND-OR gate, whose pull-down paths hold two
devices each. The sign-off configuration sets ``precharge = "!CLK"``, which
states that the data inputs are monotonic while CLK is high.

============================= ======================================== ==================================================
Liberty group                 Arc                                      Condition
============================= ======================================== ==================================================
X, combinational from CLK     CLK rise to X rise, CLK fall to X fall   rise: slowest side state with one path on, high
                                                                       through precharge; fall: slowest of those states
                                                                       and every pin high
X, combinational_rise from Ai Ai rise to X rise                        CLK high, the rest of its path high, each other
                                                                       path off, in the slowest such side state
X, internal_power from CLK    energy of the evaluation and precharge   costliest of the same cases, less the load's
                                                                       C VDD\ :sup:`2` and the leakage
X, internal_power from Ai     energy of the data arc                   as the arc, less C VDD\ :sup:`2` and leakage
CLK and Ai, internal_power    edges that leave X alone                 CLK with every pin low after one idle cycle, with
                                                                       ``when`` every pin low; Ai while CLK is low
pin capacitance               charge over swing at 0.0966 ns, 23.4 fF  CLK with every pin low; Ai the larger of its rise
                                                                       in precharge and in evaluation
leakage_power                 four states                              operating point, power drawn from every source
============================= ======================================== ==================================================

The transition tables come from the same case as the delay at each point, and
the slowest and costliest cases are picked separately at each point. The four
leakage states are ``!CLK`` and ``CLK`` each with X low or X high in
evaluation; the first value of each pair is taken with every pin low and the
second is the mean of the first path high and every pin high.
``cell_leakage_power`` is the mean of the four.

A side state is the set of other pins held high while an arc switches. For an
OR gate the data arc has one side state (every other pin low) and the CLK arc
one per pin. For the AND-OR gate the data arc of A1 has A2 high and the B path
in one of its three off states (both low, B1 high, B2 high), and the CLK arc has
six states with one path on. The reference point (0.0966 ns, 23.4 fF) runs
every side state. Every other point runs each data arc in the side state that
was slowest for it at the reference point, and the CLK rise and the second CLK
fall in the state whose CLK rise was slowest there. The CLK fall after each
data arc is still run for every pin.

Each cell carries a ``cell_footprint`` of its name without the drive
(``epidom_or8_fb``), so that the drives of one function share it, as the kit's
do. The clock buffer, once drawn, is written as a plain buffer: one
positive-unate arc from A with rise and fall tables, A's capacitance, leakage
with A low and high, and no constraints.

Every cell is ``dont_use``, since it is instantiated on purpose, so that
synthesis never maps ordinary logic onto a domino gate and a resizer never
swaps one in (``tests/test_synthesis.py`` maps ``c & (a | b | d | e)`` with
yosys and ABC on both libraries).

One transient per grid point measures every arc of a cell. It runs through a
fixed sequence of edges, each followed by time for X to settle into the load.
It starts with two idle CLK cycles with every pin low, of which the second
gives the CLK pin's energy. For every data arc in turn, its side pins rise in
precharge, CLK rises, the pin rises (the data arc), CLK falls, and, where the
high pins form a CLK state that the point runs, CLK rises again (the CLK arc)
and falls. Then the pins fall. Then every pin rises in precharge, CLK rises and
falls (the precharge with every pin high), and every pin falls. At the first
load column and the reference point, the data edges in precharge that give the
pin energies and capacitances follow at the end, so that they leave the
history of the arcs alone. A run fails when X is not within 5% of its rail at
the end of any edge's slot.

Constraints
-----------

The sign-off run does not simulate the constraints of these cells (its arcs
check prints them as not simulated, since no allowed input sequence shows
them), so ``tests/test_constraints.py`` stands in for it. It runs its own
decks on the OR8 at both corners and at the 0.0186 ns and 0.51636 ns grid
points, and checks that the cell works at each published figure and is
disturbed 30% short of it. At tt it also runs the OR8 and the HS OR8 as a
block would, with every pin rising 50 ps after the CLK fall and a precharge of
1 ns or 3 ns before the CLK rise, and checks that both work at the published
setup. At ss it runs the HS OR8 with the characteriser's setup cycle at
0.51636 ns data and 2.5074 ns CLK transitions, at leads in a band of failing
leads and above it, and checks that every lead above the published setup
works.

Setup (``setup_rising``, fall_constraint)
   The clock runs. A run starts at the end of an evaluation with every pin
   low, in which the footer has grounded FOOT. Its operating point is taken
   from DYN high, since the keeper loop also holds with DYN low, and a run
   whose X does not start low stops the characterisation. CLK falls, and
   no sooner than 1 ns into the precharge every data pin rises and then falls
   with the others, as the second review asks. The lead is the time from the data's
   50% fall to the CLK 50% rise.

   The pins rise as late as the domino rule allows. Their rise ends as CLK
   starts to rise, or as their own fall starts if that comes first, so FOOT
   has had the least time to charge through the input devices. The lower
   FOOT is at the CLK rise, the sooner DYN discharges while the pins are still
   high. At the fastest data transition (0.0186 ns) the rising pins also
   couple DYN above VDD, which the precharge device removes over the next
   100 ps or so, so there a lead must also work with the pins high 50 and
   100 ps before that moment. The cell works at a lead when X stays below 10%
   of VDD through 1 ns of evaluation and DYN is back above 90% of VDD at its
   end, in every one of these runs.

   The table holds the least lead above which every lead that was run
   works. The search of an entry scans its range in 4 steps, from the pins
   falling 1 ns after the CLK rise ends, where the cell fails, to their fall
   ending 0.3 ns before the CLK rise starts, where it works. Then every lead
   from the scan's last failing lead to the top of the range runs, at most
   200 ps apart: each step of the first scan is split evenly, and its own
   leads keep their verdicts. Bisection of the last bracket stops once it is
   no wider than 2 ps or 1% of the entry, whichever is larger, and the entry
   is the bracket's upper end. The ends of each bracket have known verdicts,
   so only its inner leads are simulated. A lead runs with the pins high
   50 ps ahead only once it has worked with them high at once, and 100 ps
   ahead only once it has worked with both.

   A band of failing leads above the entry that is 200 ps wide or wider is
   always found. A narrower one can be stepped over. Bands occur. A probe
   beside the project mapped every entry of the six cells at both corners,
   with leads 25 ps apart over the whole range and with each of the
   characteriser's pins-high times. Its script is not committed. It ran on
   2026-12-24 on the extracted netlists of commit 865386c, whose layouts this
   commit keeps. It found three bands, all in the HS OR8 at the slowest CLK
   transition. The leads that fail lie between:

   ====== =============== ================== ==========
   Corner Data transition Failing leads (ps) Entry (ps)
   ====== =============== ================== ==========
   tt     0.0186 ns       -520 to -295       -290
   ss     0.0186 ns       -1120 to -570      -559
   ss     0.51636 ns      -1055 to -805      -783
   ====== =============== ================== ==========

   So the narrowest band is between 225 and 275 ps wide. Every band now lies
   below its entry. On the map, none of the 26881 leads above the entries of
   the committed Liberty files fails. Most entries are negative, because the
   footer and the input devices need time to discharge DYN. At the published
   setup X approaches its 10% bound and DYN dips to about half of VDD (OR8,
   0.51636 ns at both pins, tt: X 8.2% and DYN 54% of VDD in
   ``tests/test_constraints.py``), so the setup is a boundary and not a
   margin.

   The same probe ran every published entry with other cycles:

   - **Other pins-high times:** the pins high 25, 75, 150 and 200 ps ahead,
     768 cases. 4 of them fail, with X at 10.0% to 10.5% of VDD.
   - **Early data:** the pins start to rise 50 ps after the CLK fall ends, and
     CLK stays low for 0.4, 1 or 3 ns between its ramps, or longer where the
     pins' rise needs it. The pins are high before CLK starts to rise, and
     fall at the lead. 576 cases. 3 of them fail, with X at 10.0% or 10.1%.

   Each failing case works once its lead is raised by at most 0.89 ps, about
   a step of the last bisection. The largest shares of the entry are 0.64%
   (AND-OR at ss) and 1.06% (OR8 at tt), both with 0.0186 ns at both pins and
   the pins high 25 ps ahead. Both are within the 2 ps or 5% of the
   requirements.

Hold (``hold_falling``, fall_constraint)
   Zero at every point. It states the domino rule, under which no data pin
   falls until CLK has fallen. It is not an electrical boundary: a data fall in
   evaluation after X has risen leaves X high until CLK falls, which
   ``tests/test_constraints.py`` shows, and the Verilog model drives X to x
   for it.

CLK low width (``min_pulse_width``, fall_constraint)
   From an evaluation with every pin high, CLK falls and the pins fall as late
   as the setup of that slew allows, and no later than the start of the CLK
   rise. The width works when the following evaluation with every input low
   meets the setup's bound. The data slew equals the CLK slew.

CLK high width (``min_pulse_width``, rise_constraint)
   The pins of one path high through precharge (the state of the slowest CLK
   rise at the reference point). The width works when X rises above 90% of VDD before
   the CLK 50% fall.

Both widths are taken at the smallest load (1 fF), and neither is taken
shorter than the full CLK ramp, because a shorter pulse does not reach its
rail. From a CLK transition of 0.51636 ns upwards that floor sets most entries
(0.862, 2.106 and 4.179 ns), and the cell itself needs less: at 70% of the
high width the OR8 still evaluates at both corners, which
``tests/test_constraints.py`` keeps as a listed miss.

The widths at the fastest CLK transition, in ps, from the committed Liberty
files:

================ ========= ======== ========= ========
Cell             tt high   tt low   ss high   ss low
================ ========= ======== ========= ========
epidom_or4_fb_1  165       209      269       320
epidom_or8_fb_1  191       251      315       387
epidom_or16_fb_1 248       396      420       615
epidom_or8_ck_1  178       208      289       313
epidom_or8_hs_1  180       196      303       294
================ ========= ======== ========= ========

Verilog models
--------------

The models in ``verilog/`` take their path delays from the typical tables at
the reference point, and their setup and hold checks from the largest entry of
each table. Their CLK widths are interpolated at the reference slew, as STA
does, which gives 0.27 to 0.48 ns. The largest width entries (up to 4.18 ns)
belong to a 2.5 ns CLK edge, and a simulator that checks timing would flag
every phase of the 2 ns clock of the routed block (doc/block.rst) with them.

Runs
----

The driver starts the leakage runs, then the setup runs and the reference
point, then the other arcs points and the width runs, which use the setup and
the side states chosen at the reference point. A setup job is one row of the
table (one data transition) and a width job is one cell and corner. The four
searches of a job run in step, so that each scan pass, and each set of pins-high times
within it, is one ngspice process. A pool of workers, one
per core or as many as ``--workers`` gives, runs them, longest first, and
prints a line as each one ends. Every run has its own folder under
``build/characterise`` and one ngspice thread, so the results do not depend on
the number of workers, which ``tests/test_characterise.py`` checks with one and
four. A failed measurement, a missing netlist, a garbled waveform file or an
ngspice error stops the run with the name of the job.

The accuracy comes from the tolerances (``reltol=1e-4``, ``trtol=0.15``,
Gear integration) and a largest step of 100 ps, never from the print step. At
one point (OR4 A0 to X, tt, 0.3294 ns, 1 fF) the delay and transition lie
within 0.4 ps and 0.6 ps of a run with ``reltol=1e-5``, ``trtol=0.1`` and a
2 ps step (``tests/test_characterise.py``, which allows 1 ps).

Looser transient tolerances move the entries with the least margin in the
sign-off arcs check (OR16 CLK-to-X fall at ss, 0.174 ns and 1 fF, margins of
1.08 ps and 4.19 ps) by far more than a quarter of their margin, so
``trtol=0.15`` is kept.

============================ ========= ========== ============ ========== ==========
Options (``klu``, Gear)      Arcs CPU  UNG bench  Fall         Fall       UNG at ss
                             (s)       CPU (s)    transition   delay (ps) (V)
                                                  (ps)
============================ ========= ========== ============ ========== ==========
reltol=1e-4, trtol=0.15      10.4      145        64.26        526.75     0.45433
reltol=1e-4, default trtol   3.5       78         76.49        517.10     0.45429
reltol=1e-4, trtol=1         6.3       108        67.52        524.85     0.45433
reltol=1e-5, trtol=0.05      24.0      326        63.06        527.25     0.45433
============================ ========= ========== ============ ========== ==========

The figures come from a probe beside the project (its scripts are not
committed), run on 2026-12-23 on the extracted OR16 of commit 5248584 with the
sign-off bench inputs. CPU times are the user and system time of ngspice, the
median of five arcs runs and the mean of two UNG bench runs, on a shared
machine, so the ratios hold to about 15%. The UNG was bisected to 0.05 mV,
because the bench's 2 mV step leaves a bracket wider than a quarter of its
margin, and it moved by no more than 0.05 mV under any setting. At the tt
reference point the default tolerance moved an X crossing by up to 4.9 ps.
The tighter setting shows that ``trtol=0.15`` itself puts the fall transition
1.2 ps above a converged run.

The largest step was tried by the same rule, at the same OR16 point and, for
the CPU time alone, at the OR8 reference point at tt (0.0966 ns, 23.4 fF).
The tolerances set the step, so the ceiling seldom binds. At 100 ps it limits
1.2% of the steps of the OR16 run and 3.0% of those of the OR8 run. No setting
up to 500 ps moves the fall transition by more than 0.05 ps or the fall delay
by more than 0.08 ps, against the quarter margins of 0.27 ps and 1.05 ps, but
none saves CPU time that the runs can resolve either, so the step stays at
100 ps.

============ ========== ========== ============ ========== ==========
Largest      OR16 at ss OR8 at tt  Fall         Fall       Rise
step (ps)    CPU (s)    CPU (s)    transition   delay (ps) delay (ps)
                                   (ps)
============ ========== ========== ============ ========== ==========
100          4.82       2.12       64.277       527.081    423.819
200          4.90       2.11       64.325       527.156    423.829
300          4.89       2.11       64.323       527.076    423.824
500          4.82       2.09       64.323       527.076    423.824
============ ========== ========== ============ ========== ==========

These figures come from a second probe beside the project (its scripts are not
committed either), run on 2026-12-23 on the extracted netlists of commit
19fb545 with ``reltol=1e-4`` and ``trtol=0.15``. It runs the characteriser's
own arcs deck, with the data edges in precharge, and reads the figures as the
Liberty tables take them. CPU times are the user and system time of ngspice,
the median of five arcs runs at each step. The deck differs from the sign-off
bench of the table above, so the two CPU columns cannot be compared.

A third probe beside the project, with the same deck and point on the
extracted OR16 of commit 55175ce, run once per setting on one core, gave,
against 4.81 s of CPU time and a fall transition of 64.277 ps with the options
in use: ``reltol=1e-3`` 2.51 s
and 66.669 ps, ``reltol=3e-4`` 3.50 s and 64.887 ps, and trapezoidal
integration 3.86 s and 63.611 ps. Each moves the transition by more than a
quarter of its margin, so none is used.

Before the scans reused their ends, the same 24 searches of the three
footer-feedback cells, run both ways on one core in that probe, took 6.6% more
ngspice CPU time for the same results, about 2.4% of the step.

In the ``.ci/run`` of commit 8dedc15, with every side state run at every
point and scans of 24, 12 and 8 steps, the five cells took 2000 core-seconds,
over the plan's 1800 for the step, which are meant to hold the whole library of
ten cells. Nearly all of a job's time is ngspice's, and nearly all of
ngspice's time is spent evaluating the device models (1.95 of 2.16 s in one
OR8 arcs run at tt), four Newton iterations per time point, so the step costs
what the tolerances and the number of edges ask for. The work was therefore
cut in the number of edges. Away from the reference point the CLK rise and the
second CLK fall run in one side state instead of one per pin, and a width
search runs 21 transients instead of 43.

The chosen side state was checked against the waveforms of the ``.ci/run`` of
commit a8848ba, which ran every pin at every point. Across the 49 points of
each cell and corner, the chosen pin's CLK rise lies below the slowest pin's by
at most the figures below, and the spread between pins is small at every
point, because the pins differ only in their place along DYN.

================ ================ ================ =================
Cell             CLK rise missed  CLK fall missed  Spread of the
                 (ps, tt / ss)    (ps, tt / ss)    CLK rise (ps)
================ ================ ================ =================
epidom_or4_fb_1  0.25 / 0.33      0.04 / 0.14      0.34 / 0.40
epidom_or8_fb_1  0.29 / 0.36      0.04 / 0.07      0.49 / 0.51
epidom_or16_fb_1 0.36 / 0.36      0.06 / 0.19      0.43 / 0.50
epidom_or8_ck_1  1.54 / 1.49      0.24 / 0.16      1.54 / 2.25
epidom_or8_hs_1  0.86 / 0.57      0.27 / 0.16      0.86 / 1.15
================ ================ ================ =================

With both cuts, no entry of the Liberty files moved by more than 0.21% against
those of commit a8848ba. The largest moves are 3.7 ps in a setup entry of
-2.43 ns and 2.1 ps in a CLK rise of 2.70 ns. The entry with the least margin
in the sign-off arcs check (OR16 CLK-to-X fall at ss, 0.174 ns and 1 fF) moved
from 64.277 to 64.331 ps in transition and by 0.01 ps in delay, within a
quarter of its margins.

On 2026-12-24 the six cells at two corners took 1343 ngspice runs, of which
the setup searches ran 6197 transients, and 1874 core-seconds in 241 s on 8
workers (``python -m epidom.characterise`` on this machine). The
characteriser of commit 865386c, run the same morning, took 1080 ngspice runs,
5021 setup transients and 1860 core-seconds. The time of one job varied by up
to 20% between runs that morning, so the counts are the steadier measure. At
about 0.12 core-seconds a transient and 0.23 an ngspice start, the denser
setup search costs about 200 core-seconds more, 11% of the step. Of the job
time the arcs take 56%, the setup searches 36%, of which the fastest data
transition takes 37%, and the width searches 8%. The closing note of each
landing gives the step's figures in ``.ci/run``.

Checks of the figures
---------------------

The sign-off run compares every delay and transition table at one grid point
and at sharp bends with its own ngspice runs, within 5% or 2 ps, and the pin
capacitance, the leakage states and each pin's energy within a factor of 1.35.
Those points are index points of the tables. Between the first two load
points (1 fF and 23.4 fF) the delay is concave in load, so STA's
interpolation reads the delay low at light loads.
The energy and leakage are also compared at one point each with a second
simulation of another kind (``tests/test_energy_leakage.py``):

=========================== ======================= ==================== ===============
Figure (OR8)                Liberty                 Second simulation    Difference
=========================== ======================= ==================== ===============
leakage, !CLK, pins low, tt 142.19 pW               141.40 pW            after 200 us
leakage, !CLK, pins low, ss 766.36 pW               766.36 pW            after 200 us
CLK energy, rise, tt        18.28 fJ                18.47 fJ             +1.0%
CLK energy, fall, tt        39.33 fJ (pins high)    35.43 fJ (A0 high)   -9.9%
=========================== ======================= ==================== ===============

The energy runs are ten clock cycles of 4 ns with A0 held high, at 0.0966 ns
and 23.4 fF, and a rough estimate from the extracted capacitances and the
kit's gate and junction parameters gives 42.5 fJ for the same cycle. Note that
the leakage states are settled values: the foot node floats in precharge and
takes tens of microseconds to settle, and for the first microseconds of a
precharge the cell draws about twice the published figure.

OpenSTA adds the internal power of every arc and pin that switches. In a cycle
that evaluates, the CLK-to-X arcs hold the whole energy of both CLK edges, so
the CLK pin's own energy carries ``when`` every data pin low and counts in idle
cycles alone. OpenSTA weighs such a ``when`` by the duty of each of its pins,
taken as independent, and not by case analysis. The first idle cycle after the
operating point charges FOOT and KG and costs 15.1 fJ on the extracted OR8 at
tt, and every later one 13.0 fJ, so the pin's energy is taken from the second.
``tests/test_power.py`` compares OpenSTA's internal power over one 4 ns cycle
of the extracted OR8 at tt (0.0966 ns edges, 23.4 fF) with a transient of the
same cycle, whose supply energy is taken less leakage and, where X rises, less
C VDD\ :sup:`2`, and allows 10%. With every pin low, X is held quiet in
OpenSTA, which would otherwise carry CLK through the cell as a clock.

================= ============================ ============== =========
OR8 cycle, tt     OpenSTA, earlier power view  OpenSTA, now   Transient
================= ============================ ============== =========
A0 high           72.6 fJ                      57.6 fJ        53.9 fJ
every pin low     15.1 fJ                      13.0 fJ        13.0 fJ
================= ============================ ============== =========

The A0-high cycle reads 3.7 fJ (6.9%) high, because the CLK-to-X fall energy
is taken in the costlier precharge with every pin high (39.3 fJ against 35.4 fJ
with A0 alone high, in the table above).
