Attempts on unmet rows
======================

Each attempt on a row that is still unmet: what was changed, where it was run, and the
figure it reached. An attempt that was not kept is undone in the design; its figures stay
here so that they can be cited.

ramp_ready (project row: outputs at the rise of ready within 1% of their final value)
-------------------------------------------------------------------------------------

Baseline, replaced by attempt 3. Headroom detector M9 (pfet_01v8_lvt, W = 6 um, L = 4 um,
0.6 of one M3 finger) against M10 (one M1 finger, gate on vb). The whole sign-off run of
2026-12-25 (``signoff run signoff/oribias.toml``, first run of the day) read 10.9% at ff
and 4.75% at tt on the 100 us ramp, 0.58% at ss, and at most 0.29% on the 1 us ramp. At
ff, ok_a rose with VDDA near 1.07 V and vb 7% below its final value; ready followed at
1.13 V. After the charge tolerance of the clocked benches was tightened (design notes,
"Sequencer miscount at ff with 100 ns steps"), ``signoff sim`` read 10.38% at ff, 4.75% at
tt and 0.58% at ss.

Attempt 1, not kept. M9 widened to W = 9 um, so that lowhd falls only when M4 delivers
about 0.9 of M3's current instead of 0.6. ``signoff sim`` runs on a copy of the tree: the
100 us ramp read 1.68% at ff, where ready now rose at VDDA = 1.32 V, and 0.75% at tt (1 us
ramps 0.29% and 0.22%), but at ss and
1.62 V the wake of the dc bench never raised ready: lowhd settled at 0.73 V, on the trip
point, with the reference running (vb 0.573 V).

Attempt 2, not kept. Attempt 1 with M2 doubled to W = 40 um (four fingers) to give M4 more
VSD at ss. Node a fell by only 27 mV (1.237 V to 1.210 V), lowhd still settled at 0.70 V at
ss and 1.62 V, and ready did not rise; the loop's phase margin at tt rose to 85.5 deg.

Analysis after attempt 2. At ss and 1.62 V, M4 keeps 0.38 V of VSD, enough for
saturation, so the reference regulates there; the detector misreads the ratio because M10
works at a drain voltage near the trip point of lowhd while M1 sits at about 1.2 V, and at
L = 2 um the low-Vt NMOS's drain-induced barrier lowering gives M1 several percent more
current. A detector that holds its copy of M1 at the drain voltage of node a, or that
copies M4 itself at node a's voltage, would remove that bias; that is the next attempt.

Ramp bench with the sequencer's RTL. From here on the ramp bench runs the sequencer as RTL
in Icarus from t = 0, so the sequencer sits in WAKE while VDDA rises, and it adds a case
in which VCCD rises after VDDA (design review R14, R15, R27). Its final values are taken
more than 430 us after the bypass release. The baseline detector read 6.47% at tt and
10.71% at ff on the 100 us ramp in this bench, with the release at 56.8 us (VDDA = 1.12 V)
at ff (``signoff sim signoff/oribias.toml ramp --corner tt --at tramp=1e-4``, and
``--corner ff``, 2026-12-25, on an uncommitted tree that held the baseline detector with
the start-up returns already on vss_su). The VCCD-late case read 0.47% at tt and 0.57% at
ff, which is the step that the bypass release itself leaves (design review R21).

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

Analysis after attempt 3. At ff the row is out of the detector's reach. With the bypass
held closed through a 100 us ramp at ff (scratch rerun of the bench), the outputs sit
1.77% under their value at 1.98 V when VDDA is 1.4 V, 1.07% under it at 1.6 V and 0.49%
under it at 1.8 V, while vb is already within 0.35% of its final value at 1.4 V. The
outputs follow VDDA through the PMOS legs M5 and M6 and the cascode generator (line row,
0.96% over 1.62 to 1.98 V at ff), and after the release the filter carries that drift into
the settled value. A release at ff must therefore wait until VDDA is near 1.8 V. A
detector of M4's headroom trips near 1.1 to 1.2 V at ff, and any threshold that waited
for 1.8 V at ff would never be reached at ss, where VDDA ends at 1.62 V. The row stays
pending, with 4.11% at ff as its best figure. Meeting it would take an output chain with
several times less supply sensitivity below 1.6 V, which the headroom at ss, 1.62 V leaves
no room for in this topology.

Detector trip under mismatch, after attempt 3. The start-up bench with mismatch
(``signoff sim signoff/oribias.toml mcstart --corner ss --schematic``, 30 samples, on
commit 9b12d60) showed one sample, seed 6, in which bias_ok rose only when the
bench released the bypass, 4 us after pd fell: lowhd settled at 0.68 V, because at ss and
1.62 V M11 sits 0.16 V above node a, near triode, and M11 delivered only 1.025 times M9's
current, against 1.038 without mismatch. In the macro the sequencer waits for bias_ok
before it counts the bypass time, so such a part would stay in WAKE. The bench now
requires bias_ok before the bypass release, and M9 was cut so that the trip leaves margin
at ss. Scratch reruns of seed 6 read a ratio of 1.13 with M9 at 0.8 of an M3 finger and
1.07 at 0.85; nominal ss read 1.17 and 1.10.

The trip then comes earlier on the ramp at tt and ff, where M11 has more headroom than M4.
On the schematic netlists (``signoff sim signoff/oribias.toml ramp --schematic --corner C
--at tramp=1e-4``, 2026-12-25) the 100 us ramp read 25.2% at ff and 2.53% at tt with M9 at
0.8, and 9.38% at ff, 2.11% at tt and 0.24% at ss with M9 at 0.85 (the schematic of commit 95e3cc0),
against 4.32% at ff and 1.72% at tt with 0.9. M9 is kept at 0.85, since a part that never
raises ready is worse than an early ready on a slow ramp. The 1 us ramps stay under 0.1%
at every corner. A detector whose copy of node a tracks it across corners (M12 is a PMOS
whose VSG spreads from 0.75 to 1.01 V over the corners, while M2's VGS spreads from 0.47 to
0.57 V) would remove both errors, but was not built; the row stays pending.

On the extracted core, in the CI run on commit b62339d (2026-12-25), the 100 us ramp read
8.05% at ff, 1.80% at tt and 0.024% at ss, and the 1 us ramps and the VCCD-late case at
most 0.18%.
