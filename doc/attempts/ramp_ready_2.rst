ramp_ready, attempt 2
=====================

Attempt 2, not kept. Attempt 1 with M2 doubled to W = 40 um (four fingers) to give M4 more
VSD at ss. Node a fell by only 27 mV (1.237 V to 1.210 V), lowhd still settled at 0.70 V at
ss and 1.62 V, and ready did not rise; the loop's phase margin at tt rose to 85.5 deg.
