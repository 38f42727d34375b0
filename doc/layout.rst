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
