Attempts on unmet rows
======================

Each attempt on a row that is still unmet: what was changed, where it was run, and the
figure it reached. An attempt that was not kept is undone in the design; its figures stay
here so that they can be cited.

ramp_ready (project row: outputs at the rise of ready within 1% of their final value)
-------------------------------------------------------------------------------------

Baseline, kept. Headroom detector M9 (pfet_01v8_lvt, W = 6 um, L = 4 um, 0.6 of one M3
finger) against M10 (one M1 finger, gate on vb). The whole sign-off run of 2026-12-25
(``signoff run signoff/oribias.toml``, first run of the day) read 10.9% at ff and 4.75% at
tt on the 100 us ramp, 0.58% at ss, and at most 0.29% on the 1 us ramp. At ff, ok_a rose
with VDDA near 1.07 V and vb 7% below its final value; ready followed at 1.13 V. After the
charge tolerance of the clocked benches was tightened (design notes, "Sequencer miscount at
ff with 100 ns steps"), ``signoff sim`` read 10.38% at ff, 4.75% at tt and 0.58% at ss.

Attempt 1, not kept. M9 widened to W = 9 um, so that lowhd falls only when M4 delivers
about 0.9 of M3's current instead of 0.6. ``signoff sim`` runs on a copy of the tree: the
100 us ramp read 1.68% at ff, where ready now rose at VDDA = 1.32 V, and 0.75% at tt (1 us
ramps 0.29% and 0.22%), but at ss and
1.62 V the wake of the dc bench never raised ready: lowhd settled at 0.73 V, on the trip
point, with the reference running (vb 0.573 V).

Attempt 2, not kept. Attempt 1 with M2 doubled to W = 40 um (four fingers) to give M4 more
VSD at ss. Node a fell by only 27 mV (1.237 V to 1.210 V), lowhd still settled at 0.70 V at
ss and 1.62 V, and ready did not rise; the loop's phase margin at tt rose to 85.5 deg.

Analysis. At ss and 1.62 V, M4 keeps 0.38 V of VSD, enough for saturation, so the
reference regulates there; the detector misreads the ratio because M10 works at a drain
voltage near the trip point of lowhd while M1 sits at about 1.2 V, and at L = 2 um the
low-Vt NMOS's drain-induced barrier lowering gives M1 several percent more current. A
detector that holds its copy of M1 at the drain voltage of node a, or that copies M4 itself
at node a's voltage, would remove that bias; that is the next attempt.
