ramp_ready, attempt 5
=====================

Attempt 5, kept. Attempt 4 with its margins moved from current ratios into voltages and its
matched pairs enlarged (design notes, "Fixed ratio trips at ss and ff" and "Run flag held
low by mismatch at ss"). M14 and M15 are W = 5 um, L = 4 um, so M14 runs at four times M2's
current per square and h sits 40 to 50 mV above node a. M12 is W = 40 um, L = 4 um, M16 and
M17 W = 80 um, L = 2 um, which gives M15 0.3 V of VDS. M9 is 0.8 and M9B 0.85 of an M3
finger, and the copy of MD is W = 0.84 um, L = 16 um, whose drain sits above vbc so that the
leg check releases last at the fast corners.

Schematic, 100 us ramp (``signoff sim ... ramp --schematic``): 0.60% at tt, 0.29% at ss and
0.54% at ff on commit ed9ca97, 0.51% at fs_hot, 0.43% at fs_cold, 0.52% at sf_hot and 0.25%
at sf_cold (fs_hot and sf_cold on commit 173371b, which differs only in the header's width
and vpc's sink). The 1 us ramps and the case with VCCD late read 0.16 to 0.38% on commit
173371b, the step that the bypass release leaves (design review R21). The start-up bench
started all 30 samples at ss and at ff on commit ed9ca97. On the extracted core the 100 us
ramp read 0.45% at ff on commit d47b687 (``signoff sim signoff/oribias.toml ramp --corner
ff``).

In the CI run on commit 211681a (extracted core) the row read 0.35% at tt, 0.048% at ss
and 0.24% at ff, and 0.263% at worst over the four skew corners, every case met.
