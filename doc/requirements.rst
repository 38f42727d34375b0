Requirements for the parts still to come
========================================

The characteriser and the noise benches are not built yet. The rules below come
from the second review of the plan and from runs on the schematics, and the
parts must follow them when they land. Each rule keeps its case open in
``signoff/pending`` until then.

Characterisation
----------------

Setup of the data pins
   Every data pin is high through precharge and all of them fall together
   before CLK rises. The setup found this way is written for every pin, at
   every corner and for each fan-in. A setup measured with one pin falling is
   never published on its own: on the OR16 schematic at tt it is -146 ps, and
   all sixteen pins falling at that time fire X (1.19 V), whereas the setup
   with all sixteen falling is +89 ps.

Precharge arcs
   The CLK-to-X fall, the minimum CLK low pulse width and the precharge energy
   are taken with every data pin held high through precharge. On the OR16
   schematic at tt this makes the fall 71 ps slower (448 ps against 377 ps) and
   the minimum low width 123 ps longer (590 ps against 467 ps) than with A0
   alone. The width search states where the data falls, which must be no later
   than the start of the CLK rise and no later than the all-pin setup.

Noise benches
-------------

Pulse positions
   The window in which a keeper controlled by CLKD is still off is measured in
   the same run, on the netlist being judged and at the bench's own CLK edge,
   and at least one pulse falls inside it. On the OR8 schematic at tt, CLKD
   crosses VDD/2 only 18.6 ps after CLK reaches 90% with a 96.6 ps CLK edge,
   and 38.6 ps after with an 18.6 ps edge, so the bench uses the 18.6 ps edge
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
