Requirements for the parts still to come
========================================

The noise benches are not built yet. The rules below come from the second
review of the plan and from runs on the schematics, and the benches must follow
them when they land. Each rule keeps its case open in ``signoff/pending`` until
then. The characteriser's rules are in ``doc/characterisation.rst``.

Noise benches
-------------

Pulse positions
   The window in which a keeper controlled by CLKD is still off is measured in
   the same run, on the netlist being judged and at the bench's own CLK edge,
   and at least one pulse falls inside it. On the OR8 schematic at tt, CLKD
   crosses VDD/2 only 18.4 ps after CLK reaches 90% with a 96.6 ps CLK edge,
   and 38.7 ps after with an 18.6 ps edge, so the bench uses the 18.6 ps edge
   and also places pulses from the CLK 50% crossing. A pulse position is given
   by the pulse's start.

Mismatch samples
   With ``samples = 30`` signoff runs the bench once per sample, each run with
   its own seed, and a run keeps its device draw across ``alterparam`` and
   ``reset``. The whole unity-noise-gain search of a sample (both end checks,
   every bisection step, every pulse position and load) therefore runs in one
   ngspice process. A test of the bench runs two samples and fails when they
   print the same figure, which would mean that no device draw took place.

The figures above come from ``tests/test_review_cases.py`` (printed with
``pytest -s``), which runs the same decks on the committed schematics.
