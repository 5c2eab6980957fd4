ramp_ready, attempt 1
=====================

Attempt 1, not kept. M9 widened to W = 9 um, so that lowhd falls only when M4 delivers
about 0.9 of M3's current instead of 0.6. ``signoff sim`` runs on a copy of the tree: the
100 us ramp read 1.68% at ff, where ready now rose at VDDA = 1.32 V, and 0.75% at tt (1 us
ramps 0.29% and 0.22%), but at ss and
1.62 V the wake of the dc bench never raised ready: lowhd settled at 0.73 V, on the trip
point, with the reference running (vb 0.573 V).
