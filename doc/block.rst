Routed block
============

``epidom_block`` (block/epidom_block.v) is an any-bit detector on a registered
32-bit word. It places every row cell of the library and is placed and routed
with OpenROAD-flow-scripts on the ihp-sg13g2 platform, so that the library is
tried in a real block. ``kit_block`` (block/kit_block.v) is the same function
built from kit cells only and is routed with the same floorplan settings for
comparison.

=============== ====== ===================================================
Port            Width  Description
=============== ====== ===================================================
clk             1      clock, 2.0 ns period, 50% duty cycle
word            32     input word, registered on the falling edge of clk
nibble_any      8      bit i is set when any bit of nibble i was set
byte_any        4      bit i is set when any bit of byte i was set
half_any        2      bit i is set when any bit of half-word i was set
word_any        1      set when any bit of the word was set
=============== ====== ===================================================

The outputs are registered on the falling edge of clk that follows the one
that registered the word, in both designs.

================ ================= ======== ==========================================
Instance         Cell              Count    Inputs
================ ================= ======== ==========================================
nibble[i].gate   epidom_or4_fb_1   8        launch[4i] to launch[4i+3]
bytes[i].gate    epidom_or8_fb_1   4        launch[8i] to launch[8i+7]
half[i].gate     epidom_or16_fb_1  2        launch[16i] to launch[16i+15]
word_gate        epidom_or4_fb_1   1        the four OR8 outputs
domino_clock     sg13g2_buf_8      1        clk, driving the 15 domino CLK pins
================ ================= ======== ==========================================

Clocking
--------

The domino gates precharge while clk is low and evaluate while it is high.
Their CLK pins are driven by ``domino_clock``, a kit buffer that stands in for
epidom_clkbuf_4 until that cell is drawn. The 32 launch flip-flops
(sg13g2_dfrbpq_1 on an inverted clock) register the word on the falling edge
of clk, the edge that starts the precharge, so the data inputs settle while
the gates precharge and are steady through the evaluation. The 15 capture
flip-flops register the domino outputs on the next falling edge, before the
buffered domino clock falls and the precharge pulls the outputs low. The OR4
``word_gate`` is a second domino stage in the same evaluation.

A block that launches and captures on the rising edge instead passes OpenSTA
with the same Liberty files but captures wrong data (design review O1). The
timing run below therefore checks the data-pin setup and hold constraints of
the Liberty files, and the gate-level simulation runs the routed netlist with
the routed delays.

block/block.sdc states a 2.0 ns clock, 50 ps of uncertainty, and input and
output delays of 20% of the period against the falling edge. The clock stops
at the domino outputs (``set_sense -stop_propagation``), because they carry
data. The evaluation path from a domino CLK pin through X to a capture
flip-flop is still timed as a data path that starts at the clock.

Flow
----

``make block`` runs the flow in build/epidom_block/flow with block/config.mk
and copies the final odb, GDS, netlist, SPEF and SDC to build/epidom_block.
``make twin`` does the same for kit_block with block/twin.mk. Both use
OR_SEED 42 and NUM_CORES from ``nproc``.

The epidom LEF, the typical Liberty file and the GDS from ``make gds`` are
added with ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS. The platform
builds its library list from ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, so
these are set as well. Every epidom cell is on DONT_USE_CELLS, so synthesis
never maps logic onto them. FILL_CELLS holds the kit's fill cells alone,
because decap cells break rule M1.b beside the row cells.

Three hooks keep the domino gates and their clock as written:

block/dont_touch.tcl (PRE_FLOORPLAN_TCL and POST_CTS_TCL)
    sets dont_touch on every epidom instance and on domino_clock, so that
    remove_buffers and repair_timing cannot delete or resize them (design
    review O2). global_connect skips an instance that is dont_touch, and the
    routed block then fails LVS with floating cell supplies, so the script
    connects VDD and VSS first.

block/cts.tcl (PRE_CTS_TCL)
    TritonCTS takes a domino gate for a clock gate, since its CLK pin is not a
    register clock. Left alone it builds trees on the domino outputs and adds
    delay buffers ahead of the domino clock to balance them against the
    capture flip-flops, which broke the data-pin hold checks by 0.24 ns in a
    trial run. The script passes the domino clock net and every domino output
    net to ``set_cts_config -skip_nets``, and lifts dont_touch from
    domino_clock so that the tree can reach its input.

SKIP_CTS_REPAIR_TIMING
    is set because the CTS step would otherwise repair timing while the
    driver's hold is lifted. The repair after global routing still runs.

``make block-cells`` reads build/epidom_block/6_final.v, which the flow writes
from the final odb, and fails unless every cell of ``library.cells`` in
signoff/epidom.toml is instantiated (epidom/block_cells.py).

Sign-off
--------

The ``[routed]`` entry of signoff/epidom.toml names build/epidom_block/6_final.odb
and 6_final.gds. ``signoff run`` checks that the block uses every row cell as
now drawn and runs the kit's DRC and LVS on the routed GDS. The fault
block_cell_dropped writes the two OR16 gates as static ORs, and the routed
check then fails.
