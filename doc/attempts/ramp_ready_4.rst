ramp_ready, attempt 4
=====================

Attempt 4, not kept as first sized. The supply-proof revision: M5 and M6 cascoded by M5C and
M6C on vpc, one high-Vt header on vddh, and a run flag from two like-for-like checks ANDed
in the start-up's NOR (design review R31, R38). The reference check copies one M4 finger
(M11) with its drain held at node a by the matched pair M14 and M12, both at M2's current
per square on a shared source, and compares it through M15, M16 and M17 and M13 and M10
with 0.85 of an M3 finger (M9). The leg check runs one finger of M6 and M6C into a copy of
MD (W = 0.42 um, L = 8 um) and compares its mirror with 0.93 of an M3 finger (M9B).

On the schematic of commit 450dd4c (``signoff sim signoff/oribias.toml ramp --schematic
--corner C --at tramp=1e-4``, and the skew configuration for the other four) the 100 us
ramp read 0.40% at tt, 0.17% at ss, 0.49% at ff, 0.38% at fs_hot, 0.41% at fs_cold, 0.42%
at sf_hot and 0.17% at sf_cold, every case met. The start-up bench with 30 mismatch samples
at ss then failed 16 samples: M15, at 0.2 V of VDS, copied 0.80 to 0.93 of M11's current,
and at ss, 1.62 V the reference sits on M4's knee, so the check had almost no margin (design
notes, "Run flag held low by mismatch at ss"). A part that never raises ready is worse than
a late one, so this sizing was not kept.
