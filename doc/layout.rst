Layout
======

The footer-feedback OR cells share one floorplan. The evaluation stack sits in
the middle of the cell, the keeper side (output inverter, M5, M4, M1 and the
keeper-gate pull-up) lies to its left, and the footer side (MFB, MFT and the
two clock inverters) to its right. Only the stack grows with the fan-in, by one
contacted gate pitch (0.51 um) per input, so the three cells come from one
macro, ``layout/or_fb.rb``, with the shared frame in ``layout/frame.rb``.

Frame
-----

The frame is that of the kit's row cells (values read from ``sg13g2_inv_1``).

============== ====================================================
Item           Drawn
============== ====================================================
height, site   3.78 um, CoreSite 0.48 um
VSS, VDD rails Metal1, y -0.22 to 0.22 and 3.56 to 4.00
NWell          y 1.75 to 4.17, 0.24 um past each side
taps           Activ y -0.15 to 0.15 (pSD) and 3.63 to 3.93, contacts every 0.48 um
pSD            y 1.76 to 3.60 over the pmos row
pins           Metal1 with a pin shape (8/2) and a label (8/25)
============== ====================================================

Devices
-------

The devices are drawn as Activ, GatPoly and Cont rectangles by the macro
itself. Every terminal gets one contact row at a height chosen for its net,
which leaves Metal1 free to run across the devices at the other heights. The
kit's SG13_dev PCells are not used: they strap every terminal with Metal1 over
its full width and mark it as a pin, so no horizontal Metal1 could pass over a
device and every crossing would need a track of its own.

Rows and tracks
---------------

=========== ============ ==================================================
Height (um) Row or track Use
=========== ============ ==================================================
0.40-0.69   pins         data inputs A0..An-1, one pad under each input gate
0.52        bottom       DYN to the gates of M4 and M1 (poly comb)
0.70-1.44   nmos         0.74 um devices, narrow ones at the top (keeper side) or bottom (footer side)
0.85        low row      KG, footer-side contacts
0.95        FOOT row     F columns of the stack
1.29        DYN row      D columns of the stack, FOOT on the footer side
1.66        track 1      CLK from M1 to M5, CLKD to MFB
2.03        track 2      CLK from the clock pin to MPRE, DYN from M4 to MON and the MK drain
2.40        track 3      CLKB to MDN2/MDP2 and M2, KG to the MK gate
2.62-3.30   pmos         MOP reaches down to 2.26
=========== ============ ==================================================

Vertical connections that must cross a track are short Metal2 jumpers: DYN up
to the MPRE drain, DYN from track 2 to the MK drain, KG from its nmos contact to
the M3 drain, CLKB from MDN1 and CLKD from MDN2 to their pmos drains. All Metal2
is blocked in the LEF.

OR8 stick diagram
-----------------

Each column is a diffusion column at the x given (um), each device sits between
two columns, ``*`` is a contact, ``J`` a Metal2 jumper, and ``===`` a Metal1
line. On the keeper side the nmos and pmos columns do not line up, so both
rows of x are given. The stack's middle columns repeat F and D up to D7 and F8.

::

    nmos x     0.26  0.77  1.28        2.30  2.81  3.32  ..    6.38  6.89  7.40  7.97  8.48  8.99  9.56
    pmos x     0.26  0.77  1.34  1.85  2.36  2.81  3.32  ..    6.38  6.89  7.40  7.97  8.48  8.99
    nmos col   X     VSS   N4          KG    F0    D1    ..    D7    F8    VSS   CLKD  CLKB  VSS   F'
    pmos col   X     VDD   DYN   KG    NKP   VDD   DYN                     VDD   CLKD  CLKB  VDD
    pmos dev      MOP   MK          M3    M2    MPRE                          MDP2        MDP1
    pmos cont  X*    VDD*  DYN*J KG*===J     VDD*  DYN*J                   VDD* CLKD*J CLKB*J VDD*
    track 3             KG*======KG       CLKB*========================================CLKB
    track 2       DYN*=====J=====DYN*     CLK===*============================================CLK pin
    track 1             CLK*==============CLK      DYN J                CLKD*====CLKD J
    nmos dev      MON   M5       M4       M1    A0        ..      A7    MFB   MDN2        MDN1  MFT
    row 1.29   X*                DYN===============DYN*==..====DYN*  FOOT*=========================FOOT
    row 0.95         VSS*                    FOOT*===================FOOT*
    row 0.85                           KG*J                                VSS* CLKD*J CLKB*J VSS* FOOT*
    bottom     DYN comb: M4 and M1 gates joined in poly, contact and Metal1 drop under M4
    pins                                        A0    A1  ..      A7

The CLK pin is a pad on track 2 over the U-shaped poly that ties the MDN1/MDP1
gate to the MFT gate. CLK drops to track 1 over the M1 gate and runs left to
the M5 gate, whose contact sits right of the gate to keep its head clear of the
MON gate head. M5 and M4 share the N4 diffusion, which has no contact. The
full-width part of the VSS column starts 0.07 um left of its centre, which
clears the MON gate and still leaves the M5 source its 0.23 um extension. M4
and M1 take DYN from the comb. The wide M4 gate reaches up to a head on track
2, where the DYN line picks up the MON/MOP gate and the MK drain jumper and
where the M3 gate starts. KG is contacted on the 0.85 um row so that the DYN
row passes over it, and its jumper lands beside the M3 drain, from which Metal1
runs down to the MK gate on track 3. MPRE and M2 have gates of their own,
contacted on tracks 2 and 3. FOOT leaves the stack on the 0.95 um row, climbs
at F8 to the 1.29 um row, passes over the footer side and drops to the MFT
drain at 9.56 um.

Widths
------

================ ===== ========== ====== ===== ================================== ========
Cell             Sites Width (um) Area   Goal  Nearest kit gates                  Kit area
================ ===== ========== ====== ===== ================================== ========
epidom_or4_fb_1  17    8.16       30.845 29.03 sg13g2_or4_1                       14.52
epidom_or8_fb_1  21    10.08      38.102 36.29 two sg13g2_nor4_1, sg13g2_nand2_1  29.03
epidom_or16_fb_1 29    13.92      52.618 54.43 four sg13g2_nor4_1, sg13g2_nand4_1 54.43
================ ===== ========== ====== ===== ================================== ========

Areas are in um2 and come from the lvs item of ``signoff run``. The keeper side
and the footer side take ten gate pitches, a break and the narrow-device
offsets beside the stack, so the OR4 and OR8 stay one site over their goals.

NAND-keeper cells
-----------------

The two OR8 peers, the conditional-keeper cell ``epidom_or8_ck_1`` and the HS
domino cell ``epidom_or8_hs_1``, share a floorplan of their own. In both, the
keeper gate KG is a NAND of CLKD and DYN. The output inverter and the NAND lie
left of the evaluation stack, and MFT and the two clock inverters lie to its
right. The keepers and MPRE sit in the pmos row over the first stack columns,
and the pmos row is empty over the rest of the stack. Both cells are drawn by
``layout/nand_keeper.rb`` on the frame of ``layout/frame.rb``. The macros
``layout/or_ck.rb`` and ``layout/or_hs.rb`` pass it the device widths of their
schematics. The two cells differ only in MK1, which the HS cell does not have,
and in the MFT width (0.55 um and 0.35 um).

Every nmos device takes one contacted pitch of 0.51 um, except MNN1, which
follows MNN2 across the uncontacted NN node at 0.31 um. Six nmos nodes (X, KG,
FOOT, VSS, CLKB and CLKD) belong to an odd number of devices, so the nmos row
needs three diffusion strips with two breaks, whatever the order of the
devices. With the 0.26 um and 0.255 um margins at the cell edges the row is at
least 8.475 um long, so 18 sites is the narrowest width with one finger per
device.

Columns
~~~~~~~

The diagram gives the diffusion columns of the conditional-keeper cell, with
x in um, and each device between its two columns. The stack's middle columns
repeat F and D up to D7 and F8. The nmos and pmos columns line up only in the
output inverter and the clock inverters.

::

    nmos x     0.26  0.77        1.62  2.19  2.70  3.21  ..  5.76  6.27  6.81  7.35  7.86  8.37
    nmos col   X     VSS   NN    KG    F0    D1    F2    ..  D7    F8    VSS   CLKB  VSS   CLKD
    nmos dev     MON   MNN2  MNN1        MPD0  MPD1            MPD7  MFT   MDN1        MDN2
    pmos x     0.26  0.77  1.31  1.85  2.42  2.96  3.50                  6.81  7.35  7.86  8.37
    pmos col   X     VDD   KG    VDD   DYN   VDD   DYN                   VDD   CLKB  VDD   CLKD
    pmos dev     MOP   MNP2  MNP1  MK1   MK2   MPRE                        MDP1        MDP2

In the HS cell the VDD column right of MNP1 is at 1.82 um and ends the NAND's
pmos diffusion. DYN starts a diffusion of its own at 2.39 um, and MK and MPRE
lie 0.03 um left of MK2 and MPRE in the conditional-keeper cell.

MON and MOP share one gate, and so do MNN2 and MNP2. A poly plate joins these
two gates above the nmos row, and its contact over the VSS column (1.42 um)
takes DYN from the stack row. The MNN1 gate (x 1.365 um) and the MNP1 gate
(x 1.565 um) are offset, because NN has no contact while the pmos KG column
between MNP2 and MNP1 has one, and they meet in the CLKD contact head on track
1. The NAND pull-ups hang from the top of the pmos row (3.00 to 3.30 um), and
the KG column is contacted on the top row. MOP reaches down to 2.26 um, since
no other net's track crosses the output inverter.

Rows and tracks
~~~~~~~~~~~~~~~

=========== ============ ===================================================================
Height (um) Row or track Use
=========== ============ ===================================================================
0.40-0.69   pins         data inputs A0..A7, one pad under each input gate
0.70-1.44   nmos         0.74 um stack, the other devices from the bottom edge
0.85        low row      VSS, KG, CLKB and CLKD contacts, KG from its contact to the KG jumper
0.95        FOOT row     F columns of the stack
1.29        DYN row      D columns of the stack, DYN to the gate plate contact and the DYN jumper
1.66        track 1      CLKD from its column to the MNN1/MNP1 gate
2.03        track 2      KG to the MK2 (HS: MK) gate, CLKB to the MDN2/MDP2 gate
2.40        track 3      CLK pin over the MPRE, MFT and MDN1/MDP1 gates, X to the MK1 gate (CK)
2.62-3.30   pmos         MOP from 2.26, NAND pull-ups from 3.00
2.77        pmos row     DYN to the keeper and MPRE drains, clock inverter contacts
3.15        top row      pmos KG contact, VDD contacts of the left-hand group
=========== ============ ===================================================================

The VDD contact right of MFT sits 0.03 um above the pmos row, with no wide pad,
so that its line ends clear of the CLK pin and leaves room for the CLKB jumper.

Metal2
~~~~~~

Three vertical Metal2 jumpers carry the nets that must cross a track. They
are the same in both cells, and the LEF blocks them.

====== ======= ============ =============================================
Net    x (um)  y (um)       Joins
====== ======= ============ =============================================
KG     1.38    0.705-3.295  low row, track 2 and the pmos KG contact
DYN    1.80    1.145-2.915  DYN row and the pmos row
CLKB   7.225   0.705-2.915  MDN1 drain, track 2 and MDP1 drain
====== ======= ============ =============================================

On the vertical Metal2 grid of the platform's technology LEF (0.48 um pitch,
offset 0, wire 0.20 um, space 0.21 um) the jumpers block the tracks at 1.44,
1.92 and 7.20 um. Of the 19 tracks from x = 0 to 8.64 um, the two on the cell
edges included, 16 stay free. To keep it at one track per jumper, the break
left of the stack is 0.06 um wider than a pitch, which gives the DYN pad room
beside the FOOT line. The KG and DYN jumpers are 0.42 um apart, which leaves
0.22 um of Metal2 space between them, and the CLKB jumper moves onto the
nearest track as far as its pads allow.

The router does not use that grid. The platform's make_tracks.tcl lays Metal2
at a 0.42 um pitch from x = 0, and on it the jumpers block 4 or 5 of the 20 or
21 tracks over the cell, depending on where the cell is placed (a track is
counted as blocked where a 0.20 um wire on it would come within 0.21 um of a
jumper).

Sizes
~~~~~

================ ===== ========== ====== ================================= ========
Cell             Sites Width (um) Area   Nearest kit gates                 Kit area
================ ===== ========== ====== ================================= ========
epidom_or8_ck_1  18    8.64       32.659 two sg13g2_nor4_1, sg13g2_nand2_1 29.03
epidom_or8_hs_1  18    8.64       32.659 two sg13g2_nor4_1, sg13g2_nand2_1 29.03
================ ===== ========== ====== ================================= ========

Areas are in um2 and come from the lvs item of ``signoff run``. Both peers are
three sites narrower than the footer-feedback OR8.

AND-OR cell
-----------

``epidom_ao22_fb_1`` is the footer-feedback gate with two series pairs between
DYN and FOOT in place of the OR4's four parallel input devices. It has the
devices, rows and tracks of the OR cells, but the stack, the keeper side and
the footer side are all drawn tighter than in ``layout/or_fb.rb``, so it has a
macro of its own, ``layout/ao_fb.rb``, on the frame of ``layout/frame.rb``.
The cell is 15 sites wide, two fewer than the OR4.

Columns
~~~~~~~

The diagram gives the diffusion columns with x in um, and each device between
its two columns. Nodes without an x have no contact. The nmos row has two
diffusion strips, the second holding the clock inverters.

::

    nmos x     0.26  0.77              2.16  2.67        3.49        4.31  4.82  5.39  5.90  6.41  6.92
    nmos col   X     VSS   N4          KG    F     NA    D     NB    F'    VSS   F''   CLKB  VSS   CLKD
    nmos dev      MON   M5       M4       M1    MPA2  MPA1  MPB1  MPB2  MFB   MFT         MDN1  MDN2
    pmos x     0.26  0.77  1.34  1.85        2.67  3.18                                5.90  6.41  6.92
    pmos col   X     VDD   DYN   KG    NKP   VDD   DYN                                 CLKB  VDD   CLKD
    pmos dev      MOP   MK          M3    M2    MPRE                                      MDP1  MDP2

The stack runs F, MPA2, NA, MPA1, D, MPB1, NB, MPB2, F', so that MPA1 and MPB1
are the devices next to DYN, as in the schematic. The two devices of a pair sit
at the GatPoly space (0.31 um gate pitch), and the stack is 1.64 um from F to
F', 0.40 um shorter than the OR4's. F is shared with M1 and F' with MFB. FOOT
joins F and F' on the 0.95 um row, below the D contact, and climbs at F' to the
1.29 um row, on which it passes MFB to the MFT drain F''.

A contact head cannot sit beside the end cap of a gate 0.31 um away, so the
heads of MPA2 and MPB2 step outwards below the stack, the head of MPA1 steps
towards D below the stack, and MPB1 is contacted above the stack on track 1.
A1, A2 and B2 are pin pads of 0.32 by 0.29 um on the pin row. B1 is a pad of
0.41 by 0.22 um between the DYN row and track 2, the smallest that meets the
Metal1 area rule there.

The keeper side has the OR cells' devices and wiring, 0.14 um shorter. NKP has
no contact, so M2 follows M3 at the GatPoly space and takes its contact head on
the right. The VDD column that M2 shares with MPRE is full height only from
0.04 um left of its centre, which keeps M2 at a contacted half-pitch from it
and still gives MPRE its 0.23 um source. This pmos chain puts F at 2.67 um. On
the nmos side the same F follows from the M4 gate, 0.07 um from the KG column
and 0.18 um from the M5 head on track 1. The M4 head on track 2 then needs
0.18 um to the MK head on track 3, so the MK contact sits 0.045 um right of
its gate (0.085 um in the OR cells), as far left as the MON head allows, and
the MOP source below the MK channel is narrowed to keep 0.07 um from that
head.

On the footer side, F', MFB, VSS, MFT and F'' end the first strip, and the
clock inverters share a VSS column on the second, with MDP1 and MDP2 above them
on the same gates. A GatPoly bar on track 2 joins the MFT and MDN1 gates and
carries the CLK contact, and the CLK pin lies on the track 2 line above it,
from the MFT gate to 0.24 um left of the CLKB jumper, clear of that jumper's
pad on track 3. CLKB runs on track 3 from the MDN2 gate past its jumper to M2,
and CLKD on track 1 from its jumper to the MFB gate. The VDD contact between
MDP1 and MDP2 is raised by 0.03 um and has no wide pad, which keeps its line
clear of CLKB and of the CLKD jumper.

Rows and tracks
~~~~~~~~~~~~~~~

=========== ============ ===================================================================
Height (um) Row or track Use
=========== ============ ===================================================================
0.40-0.69   pins         A2, A1 and B2 pads
0.52        bottom       DYN to the gates of M4 and M1 (poly comb)
0.70-1.44   nmos         0.74 um devices, MFT at the bottom of the first strip, clock inverters on the second
0.85        low row      KG, VSS, F'', CLKB and CLKD contacts
0.95        FOOT row     FOOT from F to F'
1.29        DYN row      DYN from the comb to D, FOOT from F' to F''
1.66        track 1      CLK from M5 to M1, DYN to the MPRE drain jumper, B1 pad, CLKD to MFB
2.03        track 2      DYN from MON to the M4 head and the MK drain jumper, CLK from M1 to the CLK pin
2.40        track 3      KG to the MK gate, CLKB from its jumper to MDN2 and M2
2.62-3.30   pmos         MOP from 2.26
2.77        pmos row     DYN to the MK and MPRE drains, KG, VDD and clock inverter contacts
=========== ============ ===================================================================

Stack nodes
~~~~~~~~~~~

NA and NB are each a 0.18 um length of diffusion between two gates, with no
contact and no Metal1 of their own. Only the FOOT line crosses them. Their
capacitance, which sets the charge-sharing droop of DYN, is almost all
junction capacitance, which the device models add from the drain and source
areas. The figures below are from ``build/extracted/epidom_ao22_fb_1.spice``
(``signoff extract``). Wiring is the sum of the node's coupling capacitors,
and the VSS share is included in it.

===== ============================== ============= =============
Node  Diffusion, AD + AS (um2)       Wiring (fF)   To VSS (fF)
===== ============================== ============= =============
NA    0.133                          0.010         0.000
NB    0.133                          0.011         0.001
DYN   0.586 (MPA1, MPB1, MPRE, MK)   2.80          0.51
===== ============================== ============= =============

Metal2
~~~~~~

Five vertical Metal2 jumpers carry the nets that cross a track, and the LEF
blocks them.

====== ======= ============ ====================================================
Net    x (um)  y (um)       Joins
====== ======= ============ ====================================================
DYN    1.43    1.885-2.915  track 2 and the MK drain
KG     2.16    0.705-2.915  the low row and the pmos row
DYN    3.18    1.515-2.915  track 1, from the D contact, and the MPRE drain
CLKB   5.82    0.705-2.545  the MDN1 drain and track 3, which joins the MDP1 drain
CLKD   6.78    0.705-2.965  the MDN2 drain, track 1 and the MDP2 drain
====== ======= ============ ====================================================

The DYN jumper at 1.43 um and the CLKB and CLKD jumpers move towards the
nearest track of the platform's 0.48 um Metal2 grid as far as their pads allow,
and block one track each. The KG jumper lies between the DYN comb and the FOOT
line on the low row, and the MPRE drain jumper between the VDD contact at F and
the B1 pad, so each of them blocks two. Of the 16 tracks from x = 0 to 7.20 um,
the two on the cell edges included, 9 stay free. On the router's 0.42 um grid
from x = 0, 7 to 10 of the 17 or 18 tracks over the cell stay free, depending
on where the cell is placed.

Size
~~~~

================ ===== ========== ====== ============================ ========
Cell             Sites Width (um) Area   Nearest kit gates            Kit area
================ ===== ========== ====== ============================ ========
epidom_ao22_fb_1 15    7.20       27.216 sg13g2_a22oi_1, sg13g2_inv_1 16.33
================ ===== ========== ====== ============================ ========

Areas are in um2 and come from the lvs item of ``signoff run``, and the kit
area from the kit's LEF. Both diffusion strips are at their minimum pitches,
and the pmos columns at the two ends keep 0.11 um from the cell edges, so that
the frame's pSD encloses them by 0.18 um. That leaves 0.02 um to spare at 15
sites.
