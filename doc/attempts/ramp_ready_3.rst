ramp_ready, attempt 3
=====================

Attempt 3, kept. M4 is copied at node a's voltage. M11, one M4 finger, feeds a PMOS cascode
M12 (pfet_01v8_lvt, W = 2 um, L = 1 um) whose gate is on vb, so that M11's drain sits near
vb + VGS2, which is node a. M13 and M10 (nfet_01v8, W = 5 um, L = 4 um) mirror that current
onto lowhd against M9, now 0.9 of one M3 finger. lowhd therefore falls once M4 delivers 0.9
of M3's current. The same change turns the detector off from the bypass release (design
review R16): the gates of M9 and M11 (vpd) follow vp through a pass gate (MGN, MGP) while
the bypass is closed, and are pulled to VDDA from the release on, while MDL holds lowhd low.
The design notes ("Turning the headroom detector off") give the two ways of turning it off
that were tried first.

Figures on commit 702bc3b (schematic netlists), ``signoff sim signoff/oribias.toml ramp
--schematic --corner C --at tramp=T`` for each corner and ramp, 2026-12-25. Case "up" has
VCCD from t = 0, case "late" raises VCCD after VDDA. In the late case, which wakes at the
full supply, the error is the step that the bypass release leaves (design review R21).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us, up
     - 1 us, late
     - 100 us, up
     - 100 us, late
     - Release on the 100 us ramp, up
   * - tt
     - 0.45%
     - 0.45%
     - 1.48%
     - 0.45%
     - 76.9 us (VDDA = 1.38 V)
   * - ss
     - 0.33%
     - 0.33%
     - 0.27%
     - 0.33%
     - 99.1 us (VDDA = 1.61 V)
   * - ff
     - 0.54%
     - 0.54%
     - 4.11%
     - 0.54%
     - 60.0 us (VDDA = 1.19 V)

The last column gives the supply at which the release came on the 100 us ramp; the ramp
bench prints it for each case.

A variant with M12 at L = 2 um, which lifts M11's drain above node a, read 1.02% at tt and
2.18% at ff on the 100 us ramp (on the tree of commit eca745c, whose detector was switched
at its sources), but at ss (1.62 V, -40 C, with nominal and with low resistors) lowhd never
fell and ready never rose, so it was not kept.

M9 was later cut to 0.85 of an M3 finger so that the detector trips under mismatch at ss
(see "Attempts on unmet rows", detector trip under mismatch). With that size, on the
extracted core in the CI run on commit b62339d (2026-12-25), the 100 us ramp read 8.05% at
ff, 1.80% at tt and 0.024% at ss, and the 1 us ramps and the VCCD-late case at most 0.18%.
