Attempts on unmet rows
======================

Each attempt on a row that was unmet: what was changed, where it was run, and the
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

Attempt 1 is recorded on its own in "ramp_ready, attempt 1".

Attempt 2 is recorded on its own in "ramp_ready, attempt 2".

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

Attempt 3 is recorded on its own in "ramp_ready, attempt 3".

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

Attempts 4 and 5, the supply-proof revision. Attempt 4 is recorded in "ramp_ready, attempt
4" and attempt 5 in "ramp_ready, attempt 5". They answer the analysis above with an output
chain of far less supply sensitivity (cascoded legs) and a run flag whose two checks each
compare like with like, so that neither moves with the process skew. Attempt 5 meets the
row at the three corners and at the four skew corners, on the schematic and on the
extracted core, and the row left the pending list with it.
