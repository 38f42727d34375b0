Keeper sweep study
==================

The study sweeps the late keeper of each topology on schematics and reads
every sweep at the reference delay of the footer-feedback gate of the same
fan-in and corner, which is the iso-delay test of "A high-speed,
leakage-tolerant domino circuit with footer feedback" (section Simulation
results). The swept keeper is MK of the footer-feedback and HS gates and MK2
of the conditional-keeper gate, whose MK1 stays at 0.15/0.13 um. The OR8
gates are the cell schematics. The OR16 peers are the study schematics
``study/epidom_or16_ck.spice`` (MFT two fingers of 0.41/0.13 um) and
``study/epidom_or16_hs.spice`` (MFT 0.58/0.13 um), whose footers bring the
reference delay at tt with the OR8 peers' keeper (0.31/0.13 um) within 1% of
``cells/epidom_or16_fb_1.spice``. Their inputs stay at 0.74/0.13 um.

The tables below were written by ``python3 -m epidom.study --workers 8 --out
build/study --doc doc/study.rst`` (``make study``) at commit 2269e90, in 239 s
of wall time and 1873 core-seconds on 8 workers.
``make study`` is not part of ``.ci/run``, because its core-seconds would
take the 2-core estimate of the CI run past its 48 minutes.

Method
------

The reference delay is CLK to X rise with A0 high at 96.6 ps and 23.4 fF
(``epidom/sweep.py``). Every candidate keeper is first run through the
late-input rule R2 at ss, and only keepers whose A0-to-X delay stays within
1.25 times that with the 0.15/0.13 um keeper are swept.

UNG is found by the search of the noise benches (``epidom/noise.py``) at
1 fF, the worse load. The 1 ns and 10 ns pulses start at the first position
only, as in the reduced set of the mismatch bench, because every position gives
the same UNG there on the footer-feedback OR8 and a later pulse only finds a
late keeper already on. The 300 ps pulse is searched at all five positions and the
lowest is taken, because on the footer-feedback OR8 at tt a later position
gives the lowest (0.579 V at 100 ps against 0.588 V at the first position).
The 30 ps pulse reaches unity gain nowhere, so its column is the highest X
peak under a full-supply 30 ps pulse over every position and both loads, as a
share of VDD. The hot corner is the typical models at 125 C and 1.2 V.

Each sweep is read as a curve of its figure against its delay. Where the
target delay lies between two keeper sizes the figure and the keeper width are
interpolated linearly, and where several segments cross the target the
strongest keeper is taken, as rule R2 takes the strongest keeper that passes.
A sweep that does not reach the target is never extrapolated. Its nearest point
is given with its own delay (``nearest``), and every ratio that rests on such
a point is marked with an asterisk. A ratio is the footer-feedback UNG over
the peer's, and at 30 ps the peer's X peak over the footer-feedback gate's, so
that above 1 favours footer feedback in every column.

The OR8 target is the footer-feedback OR8 on the extracted netlist, and the
OR16 target is ``cells/epidom_or16_fb_1.spice``.

====== ========================================= ===== ===== ==============
Fan-in Footer-feedback netlist                   tt ps ss ps tt at 125 C ps
====== ========================================= ===== ===== ==============
OR8    ``build/extracted/epidom_or8_fb_1.spice`` 286.9 445.8 293.6
OR16   ``cells/epidom_or16_fb_1.spice``          312.3 496.8 325.0
====== ========================================= ===== ===== ==============

Iso-delay figures
-----------------

======= =========== ============= ========= ========= ======== ====== ======= ======= ======== ====== =======
Gate    Corner      Delay ps      Keeper um X 30 ps % 300 ps V 1 ns V 10 ns V r 30 ps r 300 ps r 1 ns r 10 ns
======= =========== ============= ========= ========= ======== ====== ======= ======= ======== ====== =======
OR8 fb  tt          286.9         MK 0.479  27.7      0.656    0.635  0.634   \-      \-       \-     \-
OR8 ck  tt          276.0 nearest MK2 0.310 3.7       0.768    0.741  0.737   0.134*  0.854*   0.857* 0.860*
OR8 hs  tt          289.2 nearest MK 0.200  3.6       0.679    0.621  0.612   0.132*  0.966*   1.023* 1.036*
OR8 fb  ss          445.8         MK 0.444  4.6       0.628    0.584  0.578   \-      \-       \-     \-
OR8 ck  ss          415.3 nearest MK2 0.310 5.0       0.711    0.673  0.669   1.086*  0.883*   0.868* 0.865*
OR8 hs  ss          445.8         MK 0.264  4.8       0.756    0.620  0.598   1.039   0.830    0.942  0.968
OR8 fb  tt at 125 C 293.6         MK 0.463  29.6      0.598    0.577  0.575   \-      \-       \-     \-
OR8 ck  tt at 125 C 293.6         MK2 0.304 4.3       0.718    0.682  0.677   0.146   0.833    0.845  0.850
OR8 hs  tt at 125 C 313.4 nearest MK 0.200  4.3       0.627    0.559  0.548   0.143*  0.953*   1.032* 1.050*
OR16 fb tt          312.3         MK 0.300  5.2       0.560    0.530  0.527   \-      \-       \-     \-
OR16 ck tt          312.3         MK2 0.307 4.7       0.658    0.626  0.622   0.909   0.852    0.847  0.848
OR16 hs tt          312.3         MK 0.285  4.4       0.607    0.561  0.556   0.851   0.922    0.946  0.949
OR16 fb ss          496.8         MK 0.300  5.7       0.556    0.496  0.487   \-      \-       \-     \-
OR16 ck ss          473.3 nearest MK2 0.340 6.2       0.656    0.589  0.577   1.080*  0.848*   0.842* 0.844*
OR16 hs ss          484.5 nearest MK 0.400  5.7       0.679    0.577  0.562   1.006*  0.820*   0.859* 0.867*
OR16 fb tt at 125 C 325.0         MK 0.300  8.3       0.498    0.462  0.460   \-      \-       \-     \-
OR16 ck tt at 125 C 326.4 nearest MK2 0.150 5.6       0.559    0.520  0.515   0.673*  0.891*   0.889* 0.894*
OR16 hs tt at 125 C 325.0         MK 0.208  5.2       0.521    0.460  0.453   0.632   0.956    1.004  1.017
======= =========== ============= ========= ========= ======== ====== ======= ======= ======== ====== =======

Footer feedback at the peer's delay
-----------------------------------

A late keeper barely moves the reference delay, so a peer's sweep covers a few
picoseconds and can miss the target. The footer-feedback sweep covers a wide
range of delay, and read at the delay of each peer's reading above it gives
the comparison at one delay on both sides. The ratios are formed as above.

======= =========== ============= ============= ============ ============ =========== ========= ========== ======= ======== ====== =======
Peer    Corner      Peer delay ps fb delay ps   fb keeper um fb X 30 ps % fb 300 ps V fb 1 ns V fb 10 ns V r 30 ps r 300 ps r 1 ns r 10 ns
======= =========== ============= ============= ============ ============ =========== ========= ========== ======= ======== ====== =======
OR8 ck  tt          276.0         276.0         MK 0.404     33.1         0.635       0.613     0.612      0.112   0.827    0.827  0.830
OR8 hs  tt          289.2         289.2         MK 0.494     26.7         0.660       0.640     0.638      0.136   0.972    1.030  1.043
OR8 ck  ss          415.3         415.3         MK 0.318     4.7          0.594       0.546     0.540      1.060   0.835    0.812  0.807
OR8 hs  ss          445.8         445.8         MK 0.444     4.6          0.628       0.584     0.578      1.039   0.830    0.942  0.968
OR8 ck  tt at 125 C 293.6         293.6         MK 0.463     29.6         0.598       0.577     0.575      0.146   0.833    0.845  0.850
OR8 hs  tt at 125 C 313.4         299.5 nearest MK 0.500     27.4         0.609       0.588     0.587      0.155*  0.970*   1.053* 1.071*
OR16 ck tt          312.3         312.3         MK 0.300     5.2          0.560       0.530     0.527      0.909   0.852    0.847  0.848
OR16 hs tt          312.3         312.3         MK 0.300     5.2          0.560       0.530     0.527      0.851   0.922    0.946  0.949
OR16 ck ss          473.3         473.3         MK 0.155     5.8          0.534       0.466     0.454      1.068   0.814    0.793  0.786
OR16 hs ss          484.5         484.5         MK 0.248     5.7          0.546       0.481     0.471      1.001   0.805    0.833  0.839
OR16 ck tt at 125 C 326.4         326.4         MK 0.309     8.2          0.500       0.465     0.463      0.675   0.895    0.895  0.900
OR16 hs tt at 125 C 325.0         325.0         MK 0.300     8.3          0.498       0.462     0.460      0.632   0.956    1.004  1.017
======= =========== ============= ============= ============ ============ =========== ========= ========== ======= ======== ====== =======

Sweeps
------

Each row is one keeper size. R2 is the late-input delay at ss over that with
the 0.15/0.13 um keeper, and a keeper above the bound is not swept. Each
corner gives the reference delay, then the 30 ps X peak and the UNG at 300 ps,
1 ns and 10 ns.

======= ========= ===== ===== ============================ ===== =========================== ============== ============================
Gate    Keeper um R2 ss tt ps tt X % / UNG V               ss ps ss X % / UNG V              tt at 125 C ps tt at 125 C X % / UNG V
======= ========= ===== ===== ============================ ===== =========================== ============== ============================
OR8 fb  MK 0.15   1.000 254.5 55.5 / 0.579 / 0.551 / 0.549 391.9 4.9 / 0.559 / 0.506 / 0.496 261.2          55.6 / 0.509 / 0.476 / 0.474
OR8 fb  MK 0.20   1.008 254.2 55.4 / 0.577 / 0.549 / 0.548 393.9 4.8 / 0.562 / 0.510 / 0.500 262.3          53.8 / 0.513 / 0.480 / 0.479
OR8 fb  MK 0.25   1.034 257.9 49.6 / 0.590 / 0.563 / 0.560 401.7 4.8 / 0.574 / 0.524 / 0.517 266.6          48.3 / 0.527 / 0.499 / 0.496
OR8 fb  MK 0.30   1.066 263.1 43.4 / 0.604 / 0.580 / 0.577 411.3 4.7 / 0.589 / 0.541 / 0.534 271.9          42.6 / 0.545 / 0.518 / 0.516
OR8 fb  MK 0.35   1.103 268.9 38.0 / 0.620 / 0.596 / 0.595 422.2 4.7 / 0.603 / 0.556 / 0.551 277.9          37.9 / 0.562 / 0.537 / 0.535
OR8 fb  MK 0.40   1.144 275.4 33.4 / 0.634 / 0.612 / 0.610 434.2 4.7 / 0.617 / 0.572 / 0.566 284.5          33.9 / 0.577 / 0.555 / 0.554
OR8 fb  MK 0.45   1.190 282.5 29.6 / 0.648 / 0.627 / 0.626 447.5 4.6 / 0.629 / 0.586 / 0.580 291.6          30.4 / 0.595 / 0.573 / 0.571
OR8 fb  MK 0.50   1.241 290.2 26.3 / 0.662 / 0.641 / 0.640 462.1 4.6 / 0.643 / 0.600 / 0.594 299.5          27.4 / 0.609 / 0.588 / 0.587
OR8 ck  MK2 0.15  1.000 275.8 3.8 / 0.730 / 0.698 / 0.693  413.1 5.1 / 0.687 / 0.625 / 0.615 290.6          4.4 / 0.666 / 0.624 / 0.618
OR8 ck  MK2 0.20  1.019 274.5 3.7 / 0.729 / 0.696 / 0.691  413.5 5.1 / 0.688 / 0.629 / 0.621 289.5          4.4 / 0.673 / 0.630 / 0.626
OR8 ck  MK2 0.25  1.091 275.1 3.7 / 0.745 / 0.713 / 0.709  414.3 5.0 / 0.700 / 0.649 / 0.641 291.2          4.3 / 0.693 / 0.652 / 0.648
OR8 ck  MK2 0.28  1.152 275.6 3.7 / 0.757 / 0.727 / 0.723  414.8 5.0 / 0.707 / 0.662 / 0.655 292.5          4.3 / 0.707 / 0.670 / 0.663
OR8 ck  MK2 0.30  1.200 275.9 3.7 / 0.763 / 0.737 / 0.732  415.2 5.0 / 0.709 / 0.669 / 0.664 293.4          4.3 / 0.716 / 0.680 / 0.674
OR8 ck  MK2 0.31  1.227 276.0 3.7 / 0.768 / 0.741 / 0.737  415.3 5.0 / 0.711 / 0.673 / 0.669 293.9          4.3 / 0.721 / 0.685 / 0.680
OR8 ck  MK2 0.32  1.256 276.1 not swept                    415.5 not swept                   294.3          not swept
OR8 ck  MK2 0.34  1.322 276.4 not swept                    415.8 not swept                   295.1          not swept
OR8 ck  MK2 0.40  1.620 277.2 not swept                    416.7 not swept                   297.6          not swept
OR8 hs  MK 0.15   1.000 293.2 3.7 / 0.680 / 0.624 / 0.615  442.9 4.8 / 0.690 / 0.570 / 0.549 313.5          4.3 / 0.616 / 0.548 / 0.537
OR8 hs  MK 0.20   1.019 289.2 3.6 / 0.679 / 0.621 / 0.612  441.8 4.8 / 0.700 / 0.579 / 0.556 313.4          4.3 / 0.627 / 0.559 / 0.548
OR8 hs  MK 0.25   1.092 291.3 3.6 / 0.707 / 0.648 / 0.638  444.8 4.8 / 0.742 / 0.610 / 0.587 320.4          4.2 / 0.663 / 0.593 / 0.582
OR8 hs  MK 0.28   1.153 293.1 3.6 / 0.729 / 0.668 / 0.659  446.9 4.8 / 0.773 / 0.632 / 0.610 326.1          4.2 / 0.690 / 0.616 / 0.605
OR8 hs  MK 0.30   1.202 294.4 3.6 / 0.745 / 0.684 / 0.673  448.2 4.8 / 0.797 / 0.648 / 0.625 330.3          4.2 / 0.709 / 0.634 / 0.623
OR8 hs  MK 0.31   1.230 295.1 3.6 / 0.754 / 0.690 / 0.680  449.0 4.8 / 0.809 / 0.655 / 0.632 332.5          4.2 / 0.718 / 0.643 / 0.630
OR8 hs  MK 0.32   1.259 295.7 not swept                    449.7 not swept                   334.8          not swept
OR8 hs  MK 0.34   1.327 297.0 not swept                    450.9 not swept                   339.8          not swept
OR8 hs  MK 0.40   1.632 300.6 not swept                    454.6 not swept                   357.8          not swept
OR16 fb MK 0.15   1.000 302.1 5.6 / 0.540 / 0.504 / 0.501  473.1 5.8 / 0.534 / 0.466 / 0.454 312.3          8.8 / 0.468 / 0.424 / 0.421
OR16 fb MK 0.20   1.007 301.7 5.6 / 0.540 / 0.502 / 0.499  475.4 5.8 / 0.536 / 0.469 / 0.456 313.6          8.8 / 0.473 / 0.429 / 0.426
OR16 fb MK 0.25   1.032 306.2 5.4 / 0.549 / 0.515 / 0.513  484.9 5.7 / 0.546 / 0.482 / 0.472 318.6          8.6 / 0.484 / 0.445 / 0.441
OR16 fb MK 0.30   1.063 312.3 5.2 / 0.560 / 0.530 / 0.527  496.8 5.7 / 0.556 / 0.496 / 0.487 325.0          8.3 / 0.498 / 0.462 / 0.460
OR16 fb MK 0.35   1.099 319.3 5.1 / 0.573 / 0.545 / 0.543  510.2 5.7 / 0.567 / 0.510 / 0.501 332.2          8.1 / 0.510 / 0.479 / 0.477
OR16 fb MK 0.40   1.139 327.1 5.0 / 0.585 / 0.559 / 0.557  525.0 5.7 / 0.580 / 0.522 / 0.515 340.1          7.9 / 0.524 / 0.495 / 0.493
OR16 fb MK 0.45   1.183 335.7 4.8 / 0.598 / 0.573 / 0.571  541.5 5.6 / 0.591 / 0.535 / 0.529 348.9          7.6 / 0.538 / 0.510 / 0.509
OR16 fb MK 0.50   1.232 345.2 4.8 / 0.610 / 0.585 / 0.584  559.9 5.6 / 0.603 / 0.548 / 0.541 358.4          7.5 / 0.552 / 0.524 / 0.524
OR16 ck MK2 0.15  1.000 310.8 4.8 / 0.629 / 0.598 / 0.593  467.6 6.2 / 0.607 / 0.542 / 0.531 326.4          5.6 / 0.559 / 0.520 / 0.515
OR16 ck MK2 0.20  1.013 307.6 4.7 / 0.627 / 0.596 / 0.593  466.5 6.2 / 0.611 / 0.546 / 0.535 326.4          5.5 / 0.563 / 0.524 / 0.518
OR16 ck MK2 0.25  1.058 309.4 4.7 / 0.640 / 0.609 / 0.604  468.8 6.2 / 0.626 / 0.559 / 0.549 331.7          5.5 / 0.579 / 0.540 / 0.534
OR16 ck MK2 0.28  1.093 310.9 4.7 / 0.649 / 0.618 / 0.613  470.4 6.2 / 0.636 / 0.569 / 0.558 335.6          5.5 / 0.588 / 0.551 / 0.545
OR16 ck MK2 0.30  1.119 311.9 4.7 / 0.655 / 0.624 / 0.620  471.4 6.2 / 0.643 / 0.574 / 0.565 338.4          5.5 / 0.596 / 0.557 / 0.552
OR16 ck MK2 0.31  1.133 312.5 4.7 / 0.659 / 0.627 / 0.623  471.8 6.2 / 0.646 / 0.579 / 0.567 339.9          5.5 / 0.599 / 0.562 / 0.555
OR16 ck MK2 0.32  1.148 313.1 4.7 / 0.662 / 0.630 / 0.626  472.3 6.2 / 0.649 / 0.581 / 0.570 341.4          5.5 / 0.604 / 0.565 / 0.559
OR16 ck MK2 0.34  1.180 314.1 4.7 / 0.668 / 0.637 / 0.632  473.3 6.2 / 0.656 / 0.589 / 0.577 344.6          5.5 / 0.612 / 0.573 / 0.566
OR16 ck MK2 0.40  1.295 317.0 not swept                    475.9 not swept                   354.7          not swept
OR16 hs MK 0.15   1.000 307.9 4.4 / 0.579 / 0.530 / 0.526  468.4 5.8 / 0.587 / 0.489 / 0.472 323.2          5.2 / 0.512 / 0.451 / 0.443
OR16 hs MK 0.20   1.011 305.8 4.4 / 0.579 / 0.529 / 0.524  467.2 5.8 / 0.593 / 0.494 / 0.477 324.1          5.2 / 0.518 / 0.457 / 0.449
OR16 hs MK 0.25   1.051 309.1 4.4 / 0.593 / 0.546 / 0.541  471.1 5.8 / 0.610 / 0.513 / 0.497 330.2          5.2 / 0.537 / 0.477 / 0.471
OR16 hs MK 0.28   1.081 311.9 4.4 / 0.605 / 0.559 / 0.554  474.0 5.8 / 0.621 / 0.525 / 0.510 334.8          5.2 / 0.549 / 0.493 / 0.487
OR16 hs MK 0.30   1.104 313.8 4.4 / 0.613 / 0.568 / 0.562  475.9 5.8 / 0.631 / 0.534 / 0.518 338.2          5.2 / 0.559 / 0.502 / 0.496
OR16 hs MK 0.31   1.116 314.8 4.4 / 0.616 / 0.571 / 0.566  476.8 5.8 / 0.635 / 0.538 / 0.522 340.0          5.2 / 0.563 / 0.507 / 0.502
OR16 hs MK 0.32   1.128 315.8 4.4 / 0.621 / 0.576 / 0.571  477.7 5.8 / 0.639 / 0.542 / 0.528 341.8          5.2 / 0.568 / 0.513 / 0.507
OR16 hs MK 0.34   1.155 317.8 4.4 / 0.629 / 0.585 / 0.580  479.4 5.8 / 0.649 / 0.551 / 0.536 345.6          5.1 / 0.577 / 0.523 / 0.516
OR16 hs MK 0.40   1.250 324.0 4.4 / 0.655 / 0.612 / 0.607  484.5 5.7 / 0.679 / 0.577 / 0.562 358.5          5.1 / 0.607 / 0.554 / 0.548
======= ========= ===== ===== ============================ ===== =========================== ============== ============================

The plots of each figure against the delay are written to
``build/study/ung_30ps.svg``, ``ung_300ps.svg``, ``ung_1ns.svg`` and
``ung_10ns.svg``, one panel per fan-in and corner, with the target delay as a
dashed line.
