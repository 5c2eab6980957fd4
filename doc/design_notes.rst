Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix.
Figures come from ngspice runs of the schematic netlists at the corner named. Runs marked
"scratch" were block decks outside the repository, with ideal pd and bypass controls.

Reference starved at the slow corner
------------------------------------

With the PMOS mirror at W/L = 2.5 (W = 10 um, L = 4 um) the reference left M2 in triode at
ss, -40 C and 1.62 V: node vp sat at 0.60 V against vb at 0.59 V (scratch). The lvt PMOS needs
about 1.0 V of VSG at that size. We widened every mirror device to W = 40 um (W/L = 10),
which brings VSG to about 0.85 V and leaves M2 about 0.2 V of VDS. M1 went to W/L = 10 in
four 5 um fingers, so that one finger can serve as the replica in the headroom detector.

Filter capacitor half depleted
------------------------------

The first filter used three 20 x 20 um nfet_01v8_lvt MOS capacitors on vbn. At vbn near
0.62 V they gave 0.83 pF each (2 fF/um2, not 8), so R_F alone put 4.3 pA/rtHz on the output
and the total reached 6.9 pA/rtHz at tt (scratch, limit 6). We moved C_F to two 50 x 50 um
MIM capacitors, which hold their value at any bias and can sit above the mirrors.

Cascode gate diode flicker noise
--------------------------------

The vbc diode (W = 3 um, L = 2 um) added 3.4 pA/rtHz of flicker noise at 100 kHz through the
bottom devices' finite output resistance. We raised its gate area to 18 um2 (W = 3 um,
L = 6 um) and, with the same step, lowered the bottom devices' W/L from 20 to 5 (L = 8 um),
which halves their gm and so every noise current that enters through vbn. The output noise
fell to 3.3 to 3.5 pA/rtHz at the three corners (scratch), and compliance stayed within 0.2%.

Run flag raised before the reference regulates
----------------------------------------------

On a 100 us supply ramp at ss with en high, the start-up sensor emptied node x at vb near
0.48 V, while VDDA was 1.31 V, and ok_a rose with the outputs 95% low (scratch). A first
detector, a small copy of M2 and M3 with a weaker PMOS diode, did not flag it, because at low
VDDA the starved device is M4, not M2: node a rises towards VDDA and M4 leaves saturation.
The detector now compares M4's current, copied by one finger of M1 (M10, gate on vb), with
0.6 of one M3 finger (M9). While M4 is starved, M9 wins and lowhd stays high, which holds
ok_a low. ok_a then rose at 1.41 V with vb 2% below its final value.

Bypass switch open on a slow ramp
---------------------------------

After that fix the outputs still lagged by about 9 us on the 100 us ramp at ss, because the
regular-Vt NMOS bypass switch, with its source near 0.75 V, barely conducts until VDDA
passes 1.5 V. We changed the switch and its dummies to nfet_01v8_lvt and doubled the switch
width to 8 um. The outputs then came within 1% at 90.2 us, 3.2 us after ok_a (scratch).

Sequencer miscounts in ngspice
------------------------------

The first whole-circuit wake at tt raised ready 21 cycles after the bypass release instead
of 5: the counter's top bit failed to clear on one edge, while the synthesised netlist passed
every gate-level Icarus case. The clock then reached all 14 flops from the bench's single
sky130_fd_sc_hd__buf_1. Synthesis now puts one sky130_fd_sc_hd__clkbuf_4 on the clock.

Later runs still lost counter bits, at random edges, once a flop captured the value that its
own clock edge had just produced. The gate-level logic has no such race, and the result moved
with ngspice's step control, so the cause is the accuracy of the transient solution. A
stand-alone run (scratch) of the sequencer through ten wake cycles at ss, -40 C gave the wrong count
with the default tolerances and 10 ns steps, and the right count on every cycle with 1 ns
steps, or with reltol = 1e-4 at steps of up to 200 ns. The configuration therefore sets
reltol = 1e-4 for every simulation, and the clocked benches limit the step to 100 ns and
run from time zero, since a .tran start time also upset the count.

Static analyses lost the sequencer state
----------------------------------------

The .dc, .ac and .noise benches first took their nodesets from wrnodev, which leaves out the
inner nodes of the kit's flops (their names end in #). The operating point then fell back to
the power-down state. The benches now write all node voltages at the end of the wake to an
ASCII raw file, and benches/restart.py turns the last point into nodesets, flop nodes
included, before the operating point is solved.

Noise read 3e4 times low at the tighter tolerance
-------------------------------------------------

Once reltol = 1e-4 was set for every simulation, the noise bench read 1e-4 pA/rtHz at tt
instead of 3.3 pA/rtHz, on the same operating point. Running the same .noise with reltol set
back to 1e-3 after the operating point restored 3.30 pA/rtHz. The static benches therefore set
the default reltol again once the woken state is loaded, and keep 1e-4 for the wake alone.

Sequencer miscount at ff with 100 ns steps
------------------------------------------

The first whole sign-off run (2026-12-25) gave no pd_current figure: at ff, 85 C the pd
bench never raised ready, because the bypass counter lost its bits on some clock edges
(7 went to 1, 5 stayed 5). The flops' outputs fell in the first step after the breakpoint at
the clock's rising edge, before the buffered clock had moved, so the fault is in the
transient solution, not in the logic. The flops' inner nodes hold of the order of 1 fF, so a
flop that flips moves about 1e-15 C, below ngspice's default charge tolerance of 1e-14 C:
the truncation-error control never sees such a node, and a step that flips it is accepted.

Reruns of the same 12 us wake (scratch, at tt, ss and ff) gave the right counts (25 cycles
from bias_ok to the release, 5 more to ready) with steps of at most 10 ns, with trtol = 1,
with reltol = 1e-5, or with chgtol = 1e-16, and wrong ones at ff with 30 ns or 100 ns steps,
with a breakpoint every 10 ns, with vntol = 1e-7 or abstol = 1e-14, and with chgtol = 1e-16
at the default reltol. A second run of the wake bench then showed a count of 33 instead of 25
in its second burst at tt, where an Icarus run of the RTL with the same en and bias_ok edges
gave 25; the ready count of 5 had passed that burst, since only the first burst's release
was checked. With chgtol = 1e-16 the same burst released after 25 cycles, as in Icarus.

The wake and ramp benches now set chgtol = 1e-16, which costs about three times the CPU time
of their clocked stretches, and both print figures only where the counts come out right:
ready five cycles after the release, and the release 26 to 28 cycles after bias_ok in the
first two bursts. The pd bench and the static benches' wakes, which need only to end in
READY, run with steps of at most 10 ns at no extra cost, and give no figure if ready is low.

Line sweep lost the sequencer state at ff
-----------------------------------------

The line bench first swept VDDA in a .dc analysis from the woken nodesets. At ff the second
point of the sweep, 0.5 mV or 10 mV from the first, already showed pd and byp high and the
reference off; separate .op runs at each supply lost the state at some points too, and
gmin, rshunt or a larger iteration limit did not change it (all scratch). The bench now moves
VDDA in a transient after the wake, with the clock stopped, and takes each output at 1.62 V
and at 1.98 V after more than five R_F C_F. The spread read 1.08% at tt against 1.16% from
the .dc sweep, which took the spread over 19 points against the value at 1.8 V.

Noise at ff read from the zero-current state
--------------------------------------------

In the CI run of 2026-12-25 the noise bench at ff printed 0.009 pA/rtHz for output 1 and
3.49 pA/rtHz for the other three. Each .noise solves its own operating point, and the first
one after the nodesets were loaded failed Newton, gmin and source stepping and ended, through
ngspice's transient fallback, in the zero-current state; the guard then checked only that
R_F and R_S made some noise (1e-8 pA/rtHz passed). Runs with the .op first, with the .op
twice, with a larger DC iteration limit, or with a discarded .noise straight before the
counted ones all kept one dead run (scratch); a discarded .noise before the .op left every
counted run in the running state. The bench now runs that discarded .noise, all four
counted runs list their contributions, and each must show R_F and R_S thermal noise at
more than 0.01 and 0.001 pA/rtHz, a tenth or less of a running reference's and far above
a dead one's. The cause inside ngspice was not found.

Static benches without the sequencer
------------------------------------

The first sign-off run took 215 CPU-minutes, four times the plan's budget, because every
static bench clocked the sequencer's transistor-level cells for 6.5 us to wake the core
(design review R19). The same flops were behind the two failures above: an operating point
that had to hold their state could fall back to power-down, and at the crossings the noise
bench fell to the zero-current state and the line bench never raised ready (design review
R30).

The static benches (dc, line, comp, noise, loop, pd and match) and the mismatch start-up
bench now wake the core through the level shifters from bench sources behind kit buffers:
pd falls at 1 us and byp at 5 us, and the run ends at 8 us. No flop is left in the circuit
whose state an operating point could lose, so the .dc sweep of the line bench holds its
state again and reads seven supply points, and the noise bench needs no discarded .noise.
The noise bench still prints nothing unless every output reads more than 1 pA/rtHz, which
only a running reference gives. The dc bench at tt took 2.4 s of CPU against 57 s before
(``signoff sim signoff/oribias.toml dc --corner tt``, commit 336eada). The pd bench keeps a
transistor-level sequencer held in OFF with its clock stopped, for the logic's leakage.

Resistor heads at the kit's widths
----------------------------------

The kit's res_high_po generators draw only widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um, so
R_S could not stay at four bars of 1 x 40 um. Four bars of 1.41 x 56.4 um, the same 40
squares each, raised the outputs to 19.711 uA at tt against 19.538 uA
(`signoff sim signoff/oribias.toml dc --corner tt`, 2026-12-25). The kit's model gives each
bar a head of 345.8 Ohm x 1 um / (w + 0.16 um), which falls from 299 to 221 Ohm at the wider
bar. We lengthened the bars to 56.85 um, which restores each bar's 13.1 kOhm in the model,
and the same run gave 19.541 uA. R_F became 40 straight bars of 0.35 um for the same reason
of drawing; their 32 extra heads add about 23 kOhm, so the bars are 99.2 um long rather than
100 um, and R_F stays at 3.90 MOhm. C_F became six MIM units of 28.87 x 28.87 um, the area of
the two 50 um units, since the generator stops at 30 um.

MIM units too close
-------------------

The first drawing stacked the two rows of C_F units 0.4 um apart, so that their met3 plates
abutted, and both DRC decks flagged capm.2a (0.84 um) and met4.2 between the rows
(`signoff run signoff/oribias_core.toml --only drc,lvs`). The rows are now 1 um apart, and a
met3 sheet under the block joins the bottom plates.

Generators moved the edit cell
------------------------------

With each device cell made just before its first instance, `identify` failed for the later
instances ("There isn't a selected subcell"), because the generator leaves its own cell in
edit. The script now makes every device cell first and then loads the top cell. Saving the
top cell under a path also renamed it to that path, and signoff found no cell oribias_core,
so the script now changes into the output folder before it saves.

Tap distance in Magic's full rules
----------------------------------

A trial cell with one 10 um nfet and no tap nearby failed Magic's LU.2 (every n-diffusion
within 15 um of a p-tap), which the KLayout deck does not check. The drawn core therefore has
an li tap strip on each side of every device row, tied to VSS at the left spine, or to VDDA
in the PMOS row's well. The met1 stubs cross these strips without contact. M12, whose body
is its source, has a well and a tap of its own on hdcopy, 1.27 um clear of the row's well.

Start-up node renamed under a layout fault
------------------------------------------

The start-up's node x was first labelled x. A matched extraction calls it xstartup_x, the
schematic's flat name, but a run of the planted layout fault kept the label's name, so a
bench that probes xdut.xstartup.x would have found no such node there. The label now reads
xstartup_x, and both runs give that name.

Headroom detector outside the start-up current
----------------------------------------------

The start-up current in the dc bench read the injector's enable device alone (2e-14 A at
tt), while the headroom detector (M9, M10), which gates ok_a, drew 1.49 uA from VDDA in
steady state (design review R16). Every NMOS of the start-up circuit and the detector now
returns to VSS through the core port vss_su, which the top level ties to VSS and a bench
drives from a 0 V source, so the figure survives extraction. The detector runs only while
the bypass is closed. The dc bench then read 0.019 nA at tt, 0.006 nA at ss and 3.03 nA at
ff (``signoff sim signoff/oribias.toml dc --schematic``, commit 702bc3b), the last being the
leakage of M9 and M11 at 85 C.

Turning the headroom detector off
---------------------------------

The first switches that turned the detector off were regular-Vt PMOS devices in series
with M9 and M11. Below about 1.1 V at ff they barely conducted, M9 could not hold lowhd
high, and on the 100 us ramp ok_a rose at VDDA = 0.83 V with M4 delivering a fifth of M3's
current (ramp bench, ff, uncommitted variants).

The next version fed M9 and M11 from one low-Vt switch at their sources and coupled lowhd
to VDDA with a 0.2 pF MIM. The ramps came right, but the wake bench at tt (commit eca745c)
read a settle time of 3.96 us against 2.31 us before. bias_ok came 1.1 us after pd fell,
because M10 keeps only a tenth of its current to discharge the MIM, and the last crossing of
the 1% band came 11 ns after the release. The switch pulls the sources of M9 and M11 down
at the release, and their gate capacitance carries that step into vp.

The detector is now switched at its gates. vpd, the gate node of M9 and M11, follows vp
through a pass gate while the bypass is closed and is pulled to VDDA from the release on.
Opening the pass gate leaves the gate charge on vpd, so vp does not move. The pass gate
needs its PMOS (MGP): with the NMOS alone, whose source sits near 1.5 V at ff, vpd took
over 5 us to follow vp after pd fell, and the release on the 1 us ramp came 2.7 us late
(ramp bench, ff, commit 6e46005). The lowhd capacitor is gone.

Run flag held low by mismatch at ss
-----------------------------------

With M9 at 0.9 of an M3 finger, one of 30 mismatch samples at ss raised bias_ok only when
the bench released the bypass, which turns the detector off (``signoff sim
signoff/oribias.toml mcstart --corner ss --schematic``, commit 9b12d60). The bench then
counted the sample as started. At ss and 1.62 V, M11's drain sits 0.16 V above node a, so
the copy delivers only 4% more than M9 without mismatch, and lowhd settled at 0.68 V in
that sample. The sequencer counts the bypass time only once bias_ok is high, so the part
would have stayed in WAKE. M9 is now 0.85 of a finger, and the bench requires bias_ok
before the release. The cost is an earlier release on a slow supply ramp at ff (document
"Attempts on unmet rows", ramp_ready).

Bypass release kicked through a spine
-------------------------------------

The crossing runs on the extracted core (``make crossings``, commit 95e3cc0) read output
errors at ready of 0.34 to 0.58% at three crossings, where the schematic had read under
0.1% at every corner. Scratch runs of a static wake with the bypass released at 5 us gave
0.31% at tt on the extracted core and -0.03% on the schematic. The extraction held 4.15 fF
between byp_ab and vbn_raw, whose met1 spines ran side by side over the height of the
core. byp_ab rises at the release while MSW still conducts, so the kick on the diode node
reached C_F. With that one capacitor deleted the error fell to 0.06%. A smaller MSW made it
worse (0.62% at tt), since the dummies' charge then no longer hid the kick. The spines
are now ordered with the logic nets at the far side and the static bias nets next to vbn_raw
and vbn, which leaves 0.85 fF. The same scratch runs then read -0.05% at tt, 0.11% at ss,
-0.13% at ff and -0.10 to 0.11% at the five crossings.

Crossing runs
-------------

The crossings of the architecture are run by ``make crossings`` outside CI, with the core
extracted from its layout as in sign-off. The table holds the run on commit 59eaa5e
(2026-12-25, build/crossings), the worst figure of each bench at each crossing. Every row
is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss -40 C 1.62 V, R low
     - ss -40 C 1.98 V, R low
     - ff 85 C 1.62 V, R high
     - ff -40 C 1.98 V, R high
     - ss 85 C 1.62 V, R low
   * - iout, dc bench (12 to 28 uA)
     - 26.79
     - 27.14
     - 14.36
     - 18.09
     - 22.22
   * - active current (60 uA)
     - 53.2
     - 53.8
     - 28.5
     - 35.8
     - 44.2
   * - start-up and detector current (10 nA)
     - 0.006
     - 0.012
     - 2.84
     - 0.011
     - 0.077
   * - line (3%)
     - 1.32
     - 1.32
     - 1.12
     - 1.30
     - 1.07
   * - compliance (1%)
     - 0.048
     - 0.048
     - 0.071
     - 0.067
     - 0.130
   * - noise at 100 kHz (6 pA/rtHz)
     - 3.83
     - 3.85
     - 2.95
     - 3.08
     - 3.63
   * - phase margin (60 deg)
     - 82.7
     - 81.2
     - 82.4
     - 80.9
     - 82.7
   * - power-down current (100 nA)
     - 0.29
     - 0.31
     - 22.6
     - 0.28
     - 1.08
   * - settle time, worst burst (5 us)
     - 3.66
     - 3.36
     - 3.56
     - 3.36
     - 3.66
   * - output error at ready, worst burst (0.25%)
     - 0.188
     - 0.115
     - 0.216
     - 0.070
     - 0.083

The wake bench's three bursts counted 26 cycles to the release and 5 to ready at every
crossing. On the extracted core the last exit from the 1% band comes a few nanoseconds
after the release, at the crossings and at the corners alike (3.34 to 3.66 us in the CI run
on commit b62339d), where the schematic's came near 2.3 us at tt. The release's kick takes
the outputs past 1% for those few nanoseconds, and they are back within the errors at ready
above before ready rises. The settle row holds with this, but the glitch is left in the
outputs. The highest
output, 27.1 uA at ss, -40 C with low resistors, leaves 3% of margin to the limit (design
review R9).

Icarus cannot step back in time
-------------------------------

The first ramp bench with the sequencer's RTL under d_cosim logged "time reversal" errors
from the Icarus shim at each output change of the sequencer. d_cosim cuts an analog step
short when the logic's output falls inside it, and the retried step can land before the
time that Icarus has already reached. The cosimulation's output delay is now 50 ns and the
longest step of the run is 50 ns, so a step never has to be cut, and the sequencer's
outputs all come 50 ns after the clock edge.

Start-up fault hidden by the drawn core
---------------------------------------

The planted start-up fault first changed the start-up schematic alone. Once the benches
simulated the extracted core, the layout no longer matched the faulted schematic, and the pd
bench ran the unfaulted drawing. It read 23.7 nA at ff against the limit of 100 nA
(``signoff sim signoff/oribias.toml pd --corner ff`` on a copy of commit b82b689 with the
earlier patch), so pd_current could not catch the fault. The patch now draws MEN's gate on a
VDDA track of the core as well, the two views match, and the same run on a patched copy read
6712 nA. The same run on commit b82b689 itself reads 23.7 nA.

Core bench one node short
-------------------------

The core gained the port vss_su, but the core bench still instantiates it with eleven nodes.
ngspice stops with "Too few parameters for subcircuit type oribias_core", so core_iout has no
value and ``signoff run signoff/oribias_core.toml`` on commit b82b689 ends SIGNOFF FAIL with
every other check passed. The bench's instance now ties vss_su to ground, and the run ends
SIGNOFF PASS (commit ce00803 and the CI run named in the README).

Slow timing corner taken hot
----------------------------

The sequencer's flow first took the kit's ss, 100 C, 1.60 V view as its slow corner. Timed
on the same routed layout with ``flow/timing.tcl`` and each kit view in turn (scratch), the
worst setup slack read 77.65 ns with that view and 77.31 ns with the ss, -40 C, 1.60 V
view, because these cells are slower cold than hot at 1.60 V. The slow corner is now the
-40 C view. The fast corner stays at ff, -40 C, 1.95 V, which gave the least hold slack
of the fast views tried (0.210 ns, against 0.224 ns at 100 C).

Sequencer flow run
------------------

``make flow`` takes the sequencer through the kit's OpenROAD flow on sky130hd in
build/flow, with the Liberty corners slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V), a derate of 0.95 early and 1.05 late, and a 50 x 50 um die. The flow bench
(``flow/check.sh``) then times 6_final.odb with 6_final.spef in one openroad run for each
corner and reads the router's last violation count from its log. The kit has no view at
1.98 V, so the fast corner sits 30 mV below the top of the logic supply. The worst hold
path runs from the first to the second stage of the en synchroniser through 0.19 ns of
clock to Q, so the missing 30 mV is worth a few ps against 0.2 ns of slack.

The figures below come from a clean clone of commit 93c4c16, by ``make flow`` and
``signoff sim signoff/oribias.toml flow --corner tt --out build/flow_ci``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Reported
   * - Worst setup slack
     - 77.33 ns
     - 79.23 ns
     - 77.3275 ns
   * - Worst hold slack
     - 0.691 ns
     - 0.207 ns
     - 0.2067 ns
   * - Routing violations
     -
     -
     - 0

The flow's own finish report gives the same setup slack and 0.208 ns of hold slack with
both corners in one session. The netlist has 45 cells after synthesis and 73 instances
after place and route, with taps, the clock tree and one hold buffer, which the flow put on
the synchronised reset to meet the removal checks at the fast corner. The worst setup path
ends at an output, whose delay of 20 ns is a bound on clock to output rather than a timing
budget of the level shifters, which are not clocked.

The flow took 61.7 s of wall time and 75.8 s of CPU time (65.7 s user, 10.1 s system) on
two cores, from build/flow/time.txt. The flow bench takes about 1 s.

Ratio latches in the flow
-------------------------

The sixteen latches of the output ratio (design review R36) grew the sequencer from 54 to 85
cells in ``make seq`` (589 to 892 um2) and from 45 to 76 cells in the flow's synthesis. The
die went from 50 x 50 um to 60 x 60 um with a 50 x 50 um core. The placed design reads
1343 um2, 55% of the core, most of the growth being the flow's buffers on the 35 ports.

The latch gates are driven by pd, which is a data net, so they stay unclocked in timing.
code and oe are false paths at the inputs and the group lines at the outputs, because the
lines move only while pd is high and the core is in power-down. With those exceptions the
flow gives 77.21 ns of setup slack at the slow corner (77.33 ns before), 0.207 ns of hold
slack at the fast one (as before) and no routing violations (``make flow`` and ``signoff sim
signoff/oribias.toml flow --corner tt``). The flow took 61 s of wall time on two cores.

Schematics drawn with wires
---------------------------

Design review R18 found every leaf schematic drawn as a grid of devices with a net label on
each pin. We redrew the seven leaf cells with wires. The supply rail (VDDA, and VCCD in the
level shifters) runs along the top, VSS and vss_su along the bottom, inputs enter on the
left and outputs leave on the right. Labels remain on ports, on device bodies and on a few
nets that would otherwise cross a whole block (vb and hdcopy at M12, the bypass and
power-down controls in the reference and filter, and the latch nodes at the level shifters'
output stages). Every device keeps its instance name, symbol, parameters and sizing note.
``make schematic-png`` draws the pictures in doc from the schematics. It runs outside CI and
needs Debian's librsvg2-bin and pngquant.

MEN in the start-up schematic keeps its four pin labels and the two notes beside it line for
line, because the planted start-up fault patches those lines. Its gate has no wire, so the
fault's VDDA label cannot short pd_ab.

``make schematic-check`` on commit 21f00a9 netlists every cell as drawn there and as drawn
at f6e9a1a, the last commit with the old drawings, and compares the two with
scripts/compare_netlists.py. It requires the same .subckt line, the same devices with the
same model and parameters, and a one-to-one map of nets that takes every port onto itself.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Nets
     - Inner nets renamed
     - Result
   * - oribias_ref
     - 23
     - 20
     - 5
     - same circuit
   * - oribias_startup
     - 9
     - 11
     - 2
     - same circuit
   * - oribias_casbias
     - 4
     - 5
     - 1
     - same circuit
   * - oribias_filter
     - 51
     - 45
     - 39
     - same circuit
   * - oribias_mirror
     - 2
     - 5
     - 1
     - same circuit
   * - oribias_ls
     - 15
     - 9
     - 1
     - same circuit
   * - oribias_lsdn
     - 13
     - 8
     - 1
     - same circuit

netgen agrees: ``netgen -batch lvs "build/xschem_base/CELL.spice CELL"
"build/xschem/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl``
ends "Circuits match uniquely" for all seven. Note that netgen merges series resistors and
parallel capacitors first, so it compares the filter as 7 devices and the reference as 20.
A resistor moved within the chain would pass it, and only the device-by-device check
catches that. That check did catch the first filter drawing, whose capacitor bus missed CF1
and split vbn in two.

The unlabelled inner nets now carry xschem's names (net1 and on), and the extracted core's
inner nets follow them. Node x of the start-up keeps its label, because the layout labels it
as xstartup_x in the top cell. No bench probes an inner net of a leaf cell. On the same commit ``signoff extract signoff/oribias.toml oribias_core`` matches
the layout (with MEN's gate moved to VDDA in the schematic alone it fails on pd_ab and
VDDA), and ``signoff sim signoff/oribias.toml dc --corner tt`` reads 19.5396 uA per output
and 38.7708 uA of active current, as in the run that the README names.

Real-number model
-----------------

The model bench fits the core model to the drawn core at each corner. Six operating points
of the core alone (-40, 27 and 85 C at 1.62 and 1.98 V, each after a wake from power-down)
give I0, a1, a2 and s: the mean of the two supplies at each temperature is the model at
1.8 V, a quadratic through those three means gives I0, a1 and a2, and the slope between the
supplies gives s. One wake of the core with the filter bypassed throughout gives t_start
(pd_a falling to ok_a rising), and the model's output is made to cross half its final value
and enter the 1% band at the same times as the transistors' output, which sets t_lag and
tau. The parameters are written to the run folder as oribias_params.txt, read back and
checked, and then the model runs in Icarus against the whole circuit: the core with its
level shifters at -40, -10, 27, 55 and 85 C, and one wake with the sequencer's RTL under
d_cosim, whose ready time and output currents at ready are compared too.

With ``signoff sim signoff/oribias.toml model --corner C`` on commit d990010 the worst error
was 0.032% at tt, 0.11% at ss and 0.16% at ff, against the limit of 3%. The transistors'
ready time reads 50 to 150 ns later than the model's, from the bridge delay of d_cosim and
the level shifters between the sequencer and the core.

Model's run flag raced the clock
--------------------------------

The first core model updated bias_ok and the outputs together on a 10 ns grid from time
zero, so a testbench whose clock edges fall on that grid (a 10 MHz clock started at zero,
as in the model bench) sampled bias_ok in a race between two processes at the same time.
The sequencer's bench found it and moved its own clock edges off the grid. The model now
raises bias_ok at exactly t_start after pd falls, in a process of its own, and only the
output currents keep the 10 ns update.

Whole-circuit wake started with the core running
------------------------------------------------

The model bench's first whole-circuit wake released reset at 0.3 us and raised en at
1.02 us. The operating point at t = 0 had the core running, because the sequencer's bridged
outputs start low, so the core had under 1 us of power-down before the wake (outputs at
0.02 uA when en rose). en now rises at 3.02 us, which leaves the core 2.9 us in power-down.

Model outputs rose too early
----------------------------

The first model let the outputs rise from zero with tau as soon as bias_ok rose, with tau
set by the 1% settling time alone. Its settling time matched the transistors', but its
wake waveform rose about 0.6 us ahead of theirs (datasheet wake plot, tt), because the
outputs wait for the reference and vbn to slew after ok_a. The model gained t_lag, the time
from bias_ok to the outputs leaving zero, fitted from the transistors' half-value crossing
(644 ns at tt, with tau 209 ns).

Model fault
-----------

The planted model fault gives output 4 three bottom fingers in the core netlist and in the
layout script's array row, so that LVS still matches. ``signoff sim signoff/oribias.toml
model --corner ss`` on the patched tree read 24.9% (output 4 at 14.72 uA against 19.60 uA
for the others), and the dc bench's iout row stayed met at 14.69 uA.

Supply dip in READY
-------------------

Design review R34 and R37 found that ready stays high when VDDA dips in READY, since the
run flag is turned off from the release (R16). The ramp bench now carries two dip cases,
each with its own VDDA source and its own copy of the level shifters and core. Each wakes
on a 1 us ramp with en high and settles for about 446 us after the bypass release, more
than five R_F C_F. At 450 us VDDA falls from the corner's supply to 1.5 V or to 1.2 V in
1 us, stays there for 20 us, and returns in 1 us. The clock keeps running throughout, so
the sequencer would drop ready if bias_ok fell, and the run goes on for 440 us after VDDA
returns so that a slow recovery is seen.

The figure is the largest error of any output against its own value at the start of the
dip, over every point from then to the end of the run at which ready is high
(dip_err_pct_15 and dip_err_pct_12). A case whose ready is low at the start of the dip,
or whose release came less than 430 us before it, prints 100. The deck also says whether
ready fell and when the outputs came back within 1%. These figures are recorded, and are
not rows of any configuration.

We ran the 1 us ramp on commit 46b53fe at tt, ss and ff (``signoff sim
signoff/oribias.toml ramp --corner C --at tramp=1e-6``) and at fs_hot and sf_cold with the
skew configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Dip to 1.5 V (%)
     - Dip to 1.2 V (%)
     - 1.2 V, worst after VDDA returns (%)
     - 1.2 V, back within 1% after VDDA returns
   * - tt
     - 0.45
     - 2.26
     - 1.27
     - 18 us
   * - ss
     - 0.23
     - 11.03
     - 6.85
     - 166 us
   * - ff
     - 0.66
     - 1.71
     - 0.76
     - at once
   * - fs_hot
     - 0.66
     - 3.40
     - 1.80
     - 36 us
   * - sf_cold
     - 0.22
     - 11.46
     - 6.69
     - 170 us

In every case ready stayed high. The dip to 1.5 V keeps every output within 1% at the five
corners, and the dip to 1.2 V does not at any of them, so the deepest dip that keeps every
output within 1% with ready high lies between the two. Finer levels have not been run.
Repeated runs of the same deck differ in the fourth digit (2.2564% against 2.2569% at tt).

The table above was run on the core of the specification's build. On the supply-proof
revision the CI run of commit 211681a read, from the 1 us ramp runs of both configurations
(largest error with ready high, and when the outputs came back within 1% after a dip to
1.2 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Dip to 1.5 V (%)
     - Dip to 1.2 V (%)
     - 1.2 V, back within 1% after VDDA returns
   * - tt
     - 0.36
     - 3.28
     - 42 us
   * - ss
     - 0.16
     - 60.5
     - 281 us
   * - ff
     - 0.57
     - 1.70
     - at once
   * - sf, 85 C, 1.98 V
     - 0.55
     - 2.42
     - 6 us
   * - fs, 85 C, 1.98 V
     - 0.58
     - 3.84
     - 33 us
   * - sf, -40 C, 1.62 V
     - 0.16
     - 66.4
     - 295 us
   * - fs, -40 C, 1.62 V
     - 0.18
     - 7.93
     - 138 us

Ready stayed high in every case. The dip to 1.5 V still keeps every output within 1% at
every corner. At the cold corners the dip to 1.2 V now costs far more than before (66% at
sf, -40 C against 11.5%). The reference needs about 1.45 V there, so at 1.2 V the outputs
collapse, and they come back with R_F C_F after VDDA returns. We have not traced why the
earlier build lost less. Of the two levels, 1.5 V is the deepest dip that holds.

Only the run with the 1 us ramp carries the dip cases. A .if cannot leave them out of the
other run, because ngspice keeps every model of the kit when a deck holds a .if, and some
of those models refer to parameters that the corner files do not define. On the 100 us ramp
the two cases therefore stay in the netlist with VDDA, VCCD and en at zero, and their
sequencers wait in reset with no clock. At tt the 1 us run took 35 s of CPU time before
and 148 s after, and the 100 us run 53 s and 92 s (ngspice alone, in the run folders of
``signoff sim signoff/oribias.toml ramp --corner tt``, before and after run side by side on
a shared machine). The ramp bench is therefore allowed 30 minutes a run, since under a full
CI run the benches in parallel stretch its wall time far past its CPU time.

The dip cases have since left the ramp bench (design review R46). They cost about four times
the ramp's own CPU time and gate nothing, so they now run in ``sweeps/dip.sp``, a deck of
their own under ``make records``, at the three corners of the project's configuration and
the four skew corners (``sweeps/dips.toml``). The deck and its figures are those of the old
dip cases. Both lanes share the case subcircuit with the ramp bench
(``benches/ramp_case.spice``), and the sequencer lane with its clock sits in
``benches/ramp_lane.sv``. Without the dip cases, the ramp bench's 1 us run at tt took 40 s
of CPU time on commit 866f98b, which made the split on the core of commit 39f38cf (``signoff
sim signoff/oribias.toml ramp --corner tt --at tramp=1e-6``, on a machine where W, one wake
run at tt of 39f38cf, is 17.0 CPU-minutes). The dip deck on the same commit read 0.36% for
the dip to 1.5 V and 3.28% for the dip to 1.2 V at tt (``signoff sim sweeps/dips.toml dip
--corner tt``), as the ramp bench's dip cases did in the CI run of commit 211681a.

``make record-dip`` on commit 13ef5b8, with the output settings, read at most 0.62% for the
dip to 1.5 V at the seven corners (fs, 85 C) and 1.72% (ff) to 67.7% (sf, -40 C) for the
dip to 1.2 V, with ready high throughout in every case. The datasheet's dip table is written
from that run.

Ready far off at the skew corners
---------------------------------

Before any change for the supply-proof revision we ran ``signoff run
signoff/oribias_skew.toml`` on commit 8803040, whose core is the drawn core of the
specification's build, extracted. On the 100 us ramp ready rose with every output at 5.7%
of its final value at fs, 85 C, 1.98 V (ramp_ready 94.3%, release at 49.0 us with VDDA
near 0.97 V), 24.4% off at fs, -40 C, 1.62 V and 1.94% off at sf, 85 C, 1.98 V. The 1 us
ramps stayed under 0.13%. Power-down current read 77.4 nA at fs, 85 C, 1.98 V with VCCD off
(77.4 nA with it on), against 25 nA for the new row, while sf and the cold corners read
0.2 to 4.6 nA. iout (17.6 to 22.8 uA) and the phase margin (81.1 to 82.8 degrees) held.
The causes are those of design review R31 and R32: the old detector's PMOS copy of M2's
VGS moves with the process skew, the uncascoded legs let the outputs follow VDDA, and the
three lvt legs M4, M5 and M6 leak 21.6 nA each at fs with VDDA across them. The fix is the
cascoded legs, the header and the run flag of the entries below.

Run flag stuck between the rails
--------------------------------

The first reference check took M11's copy straight from M15's drain onto lowhd. M15's
source is node s, which sits near vb, so lowhd could not fall below about 0.6 V and the
run flag's NOR read it as high: at ss on a slow ramp ok_a never rose (scratch, ideal
controls). M15's current is now turned round by the PMOS pair M16 and M17 onto M13, and M10
compares it with M9 at a node that swings to vss_su.

Fixed ratio trips at ss and ff
------------------------------

With M14 at M2's own current per square (h at node a) and M9 at 0.85 of an M3 finger, the
reference check tripped on 100 us ramps at 1.55 V at ss but at 1.24 V at ff, where vb was
still 1.4% low and the outputs 2 to 4% low (scratch). Two things differ between the
corners. At ss, 1.62 V the reference sits on M4's knee, so M4 delivers only 0.975 of M3's
current at the top of the ramp, while at ff the outputs need M4 at 0.99 or more. A tighter
ratio cannot serve both. We moved the margin from a current ratio into a voltage: M14 runs
at four times M2's current per square, so h sits 40 to 50 mV above node a and the replica
starves before M4 does, and M9 went to 0.8 of a finger. The leg check got the same kind of
margin, from a copy of MD drawn narrow and long (W = 0.84 um, L = 16 um), whose drain sits
above vbc. At the fast corners the leg check now releases last. A copy at L = 24 um left
the replica starved at every supply, so L = 16 um keeps well clear of that edge.

Run flag held low by mismatch at ss
-----------------------------------

The start-up bench with 30 mismatch samples at ss (``signoff sim signoff/oribias.toml
mcstart --corner ss --schematic``, commit 450dd4c) failed 16 samples. Scratch runs of the
failing seeds showed M15 copying only 0.80 to 0.93 of M11's current. M15 worked at 0.2 V of
VDS under the narrow PMOS pair, against M14's 0.5 V, and the small lvt pairs added their
own spread. M16 and M17 went to W = 80 um, L = 2 um, which gives M15 0.3 V, and M14, M15 and
M12 to L = 4 um. On commit ed9ca97 the bench started all 30 samples at ss and at ff.

Detector leakage through the turn-around pair
---------------------------------------------

With M16 and M17 at L = 1 um on vddh, the dc bench read 13.3 nA of start-up and detector
current at ff (limit 10 nA). After the release h and d15 float up to vddh, so M17 is off
only by VSG = 0 and leaks into M13, which returns to vss_su. MDS, a regular-Vt switch that
opens at the release, now feeds the pair's sources (vdet). The figure fell to 3.6 nA at ff
(``signoff sim signoff/oribias.toml dc --corner ff --schematic``, commit 173371b).

Power-down pull-ups bypassed the header
---------------------------------------

The first header cut power-down current at fs, 85 C, 1.98 V only to 30.6 nA (pd bench,
schematic). MPU held vp at VDDA, and M3, a diode from vp to vddh, conducted 20.5 nA back
into vddh and on through the off legs. MHD and MHL did the same through M9 and M9B (4.4 and
4.8 nA). The three pull-ups now sit on vddh, which floats down with every low-Vt PMOS at
VSG = 0, and the figure is 4.8 nA (``signoff sim signoff/oribias_skew.toml pd --corner fs_hot
--schematic``, commit 173371b).

Legs followed the vpc sink
--------------------------

The line row for the cascoded legs (line_fine, 0.3%) first read 0.335% at ss on the
schematic. vb moves 0.18% over 1.62 to 1.98 V, from M4's channel-length modulation against
the diode M3. The legs added 0.14%, because M5's VSD rose 30 mV over the range: vpc's sink
(then W = 5 um, L = 2 um) carried more current as its drain followed VDDA, which raised the
diode's VSG. Doubling the header to 12 fingers gave 0.320%, and the sink at W = 10 um,
L = 8 um 0.273% at ss, 0.231% at tt and 0.221% at ff (line bench, schematic, commit
ed9ca97). A cascode on M4 would remove most of the reference's share, but at tt and ss it
left M4 without headroom at 1.62 V (scratch), so it was not kept.

Mismatch over 300 samples
-------------------------

The 30-sample mismatch row read 0.333% on the extracted core against 0.257% on the
schematic (design review R35). 30 samples give sigma to about 25%, so we ran 300 samples of
the match bench at tt on commit f25ae68, on both netlists (``signoff sim
signoff/oribias.toml match --corner tt --samples 300``, with and without ``--schematic``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Sigma of (I1 - I4) over their mean, 300 samples
     - Spread
   * - schematic
     - 0.256%
     - -0.69 to +0.75%
   * - extracted core
     - 0.286%
     - -0.87 to +0.91%

The two differ by 12%, within the spread that 300 samples still leave (about 8% on each
sigma), and the mirrors' drawing adds no systematic error between outputs. The runs took
12 and 21 CPU-minutes.

Start-up fault made harmless by the header
------------------------------------------

The planted start-up fault ties MEN's gate to VDDA, so that the injector sinks from vp in
power-down, where MPU used to hold vp at VDDA. With the header, MPU pulls vp to vddh, which
floats down once MHDR is off, and the injector then has nothing to draw from. Scratch
operating points of the schematic core in power-down read 0.18 nA from VDDA at ff with the
fault and 0.18 nA without it (0.14 nA with and without at fs, 85 C). No row can catch the
slip any more, because it no longer does harm. The fault stays in the configuration as a
listed miss, and a fault aimed at the new part takes over its row: the header with its gate
tied to VSS, which keeps vddh at VDDA in power-down while vpc is held at VSS, so the vpc
diode alone draws 3.5 to 8.8 uA (scratch, ss to fs, 85 C) and pd_current must catch it.

Release ring on the extracted core
----------------------------------

The wake bench on the extracted core showed a fast ring at the bypass release (design review
R33). At tt, burst 1, iout1 rose 1.54% about 0.3 ns after byp fell, then dropped 2.90% below
its value and came back inside 1% after 5 ns, so the settle row read the release time. vbc
has no capacitor of its own and only the diode's 10 to 15 kOhm to hold it, so a logic edge
through a few femtofarads moves it by millivolts, and the cascodes pass that to every output.

We reproduce the release in a scratch deck: the extracted core with the level shifters,
woken as in the dc bench (pd falls at 1 us, byp at 5 us), with a 0.1 ns step limit around
the release. It reads the largest output error within 20 ns after byp falls, and the step
that the release leaves on C_F, both against the outputs just before the release.

On the older layout (commit fe94074) byp_a and vbc ran side by side in met2 in the channel
above the PMOS row (6.17 fF), and lowhd (7.01 fF) and ok_a (3.74 fF) also ran beside vbc. The
peak error read 2.91% at tt, 3.16% at ss and 2.72% at ff. The fix there (commit ca02482) moved
the logic tracks next to the device rows, added CD, and kept vpd beside vbn on purpose, which
brought the peak to 0.33%, 0.26% and 0.45%.

The current layout has the header, the cascoded legs and the new run flag checks, and its
tracks differ. byp_a and byp_ab no longer run beside vbc, and the ring at the release stays
under 1%, but three switching lines still sat next to the bias nets:

- lowhd beside vbc in the channel above the PMOS row (8.73 fF), falling by about 80 mV at
  the release.
- ok_a beside vbc in the top channel (3.50 fF), with a 35 to 45 mV blip.
- vpd beside vbn in the top channel (5.08 fF), rising from vp to VDDA (about 0.7 V).

The release step was -0.28% at tt and -0.51% at ff, against the 0.25% release_err row. vpd's
coupling was hiding part of the switch's charge, since without it the step read -0.47% at
tt. The byp lines carry 47 to 55 fF of wiring, which slows their edges, and more of MSW's
channel charge then leaves into C_F than on the schematic.

We changed three things (commit cdf83fc):

- The track lists give vbc, vbn and vbn_raw only static neighbours (supplies, bias nodes and
  each other). Every switching line now keeps under 0.6 fF to each of them.
- CD, a 10 um by 10 um nfet_01v8 (about 0.85 pF) from vbc to VSS, is drawn in the cascode
  bias schematic as on the older layout and placed beside MPD. It takes the dip on vbc
  within 20 ns from 2.4 to 1.4 mV at tt.
- vpd no longer runs beside vbn. The dummy on the vbn side, MDM2, balances the switch's
  charge instead, at W = 3.5 um (was 1 um). In the scratch deck 2, 3 and 4 um gave -0.30%,
  -0.12% and +0.05% at tt. The dummy's channel charge follows the switch's over process and
  temperature, where a wiring capacitor does not, so the spread over the corners fell from
  0.50% to 0.11%. The schematic alone now reads +0.14% at tt.

Extracted coupling to the bias nets, in fF (before on commit 98c5b96, after on commit
cdf83fc). No switching net has any extracted capacitance to the outputs, before or after.

.. list-table::
   :header-rows: 1

   * - Net
     - vbc before
     - vbc after
     - vbn before
     - vbn after
     - vbn_raw before
     - vbn_raw after
   * - byp_a
     - 0.33
     - 0.37
     - 0.35
     - 0.35
     - 0.43
     - 0.43
   * - byp_ab
     - 0.33
     - 0.34
     - 0.14
     - 0.32
     - 0.43
     - 0.43
   * - pd_a
     - 0.50
     - 0.55
     - 0.11
     - 0.11
     - 0.18
     - 0.18
   * - pd_ab
     - 0.26
     - 0.28
     - 0.07
     - 0.07
     - 0.14
     - 0.14
   * - lowhd
     - 8.73
     - 0.39
     - 0.22
     - 0.07
     - 0.42
     - 0.26
   * - lowleg
     - 0.42
     - 0.39
     - 0.07
     - 0.07
     - 0.27
     - 0.26
   * - ok_a
     - 3.50
     - 0.36
     - 0.07
     - 0.22
     - 0.13
     - 0.27
   * - vpd
     - 0.40
     - 0.38
     - 5.08
     - 0.12
     - 0.38
     - 0.31
   * - x
     - 1.06
     - 0.53
     - 0.00
     - 0.12
     - 0.13
     - 0.25

Scratch deck figures. The step is read 300 ns after the release, once vbc has recovered
and long before R_F C_F matters. On the older layout it was read after 60 ns, and
on the current layout vbc's dip still showed there (-0.46% at tt before the change).

.. list-table::
   :header-rows: 1

   * - Layout
     - Peak error within 20 ns, tt / ss / ff
     - Release step, tt / ss / ff
   * - Commit 98c5b96
     - 0.40% / 0.29% / 0.58%
     - -0.28% / -0.01% / -0.51%
   * - Commit cdf83fc
     - 0.28% / 0.20% / 0.34%
     - -0.02% / +0.04% / -0.07%

After the change no output leaves 0.35% at any time in the 350 ns after the release, at any
of the three corners. The wake bench has not been rerun on this layout.

Crossing runs of the supply-proof revision
------------------------------------------

``make crossings`` ran again on commit cb96611 (2026-12-26), with the core extracted from
its layout as in sign-off and the revision's project rows added to the crossings. The table
gives the worst figure of each bench at each crossing. Every row of the specification is met
at every crossing. The project's line_fine row (0.3%) is missed at ss, -40 C with passives
low, where the line bench reads 0.31% at either supply, and is listed in the pending list.
The reference's own share, about 0.18% at every corner, comes from M4's channel-length
modulation against the diode M3 (see "Legs followed the vpc sink").

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss -40 C 1.62 V, R low
     - ss -40 C 1.98 V, R low
     - ff 85 C 1.62 V, R high
     - ff -40 C 1.98 V, R high
     - ss 85 C 1.62 V, R low
   * - iout, dc bench (12 to 28 uA)
     - 26.51
     - 26.60
     - 14.17
     - 17.60
     - 22.08
   * - active current (60 uA at tt)
     - 55.3
     - 55.9
     - 29.7
     - 37.1
     - 46.0
   * - start-up and detector current (10 nA)
     - 0.022
     - 0.035
     - 4.21
     - 0.034
     - 0.113
   * - line (3%, project 0.3%)
     - 0.313
     - 0.313
     - 0.228
     - 0.233
     - 0.249
   * - compliance (1%)
     - 0.047
     - 0.047
     - 0.070
     - 0.067
     - 0.128
   * - noise at 100 kHz (6 pA/rtHz)
     - 3.81
     - 3.82
     - 2.94
     - 3.04
     - 3.62
   * - phase margin (60 deg)
     - 77.5
     - 74.5
     - 76.2
     - 74.1
     - 76.8
   * - power-down current (100 nA, project 25 nA)
     - 0.84
     - 2.75
     - 3.89
     - 2.59
     - 3.32
   * - settle time, worst burst (5 us, project 3.5 us)
     - 1.79
     - 1.66
     - 2.87
     - 2.22
     - 2.11
   * - output error at ready, worst burst (0.25%)
     - 0.037
     - 0.006
     - 0.102
     - 0.058
     - 0.063

Against the first cut's crossings, power-down current fell from up to 22.6 nA to 3.9 nA,
settling from up to 3.66 us to 2.87 us now that the release no longer rings, and the phase
margin from 80.9 to 82.7 degrees to 74.1 to 77.5 degrees. M12's gate (W = 40 um, L = 4 um)
now loads node a beside CC, and the new checks load vp, but the change in phase margin has
not been traced to either. The highest output, 26.6 uA at ss, -40 C with low resistors,
keeps 5% of margin to the limit.

Headroom of the cascoded legs at ss
-----------------------------------

Operating points of the schematic core at ss, -40 C and VDDA = 1.62 V, woken from power-down
with ideal controls (scratch, commit 211681a), with passives high and low:

.. list-table::
   :header-rows: 1

   * - Drop or VSD (V)
     - passives high
     - passives low
   * - header MHDR
     - 0.009
     - 0.012
   * - M4
     - 0.38
     - 0.35
   * - M2 (VDS)
     - 0.20
     - 0.15
   * - M5, M6
     - 0.48, 0.48
     - 0.54, 0.52
   * - M5C, M6C
     - 0.39, 0.18
     - 0.30, 0.08

M5 and M6 keep their 0.45 V or more, and the header costs M4 about 10 mV. M6C, whose drain
is vbc, runs out of VSD first: with low resistors the higher current (26.5 uA per output
against 19.3 uA) lifts vbc, and M6C sits at 0.08 V, in triode. M6 still sets the leg's
current, but the cascode no longer shields it, which fits the 0.31% line figure of the
crossing with low resistors.

Output ratio array
------------------

Each output is now eight units of 5 uA. A unit is two bottom halves of 5 um by 8 um under
two cascode halves of 5 um by 2 um, the old 10 um finger split in two. One unit conducts
whenever oe is high, and groups of one, two and four units follow the three code bits, so
an output sinks 5 uA x (code + 1). A group is switched at its cascode gates. A pfet_01v8_lvt
(W = 2 um, L = 0.5 um) passes vbc to the group's cascode line and an nfet_01v8 (0.42/0.5)
holds the line at VSS, both gated by the group's off line from its shifter. The PMOS's drive
is vbc itself, which does not fall with VDDA on a slow ramp (design review R52). The bottom
gates stay on vbn, so every unit that conducts runs at the unit's own density, and
compliance does not move with the code.

Each group keeps its own mid node between the bottom devices and the cascodes. With one mid
node for the output, a group whose cascode is off would still conduct through the cascodes
of the groups that are on.

The lines are active high (off), because the up-shifter's default with VCCD absent is a high
output. In power-down the lines follow the sequencer's latches, which are transparent then,
but vbc is held at VSS, so every unit is off whatever the setting.

The array holds the 64 output halves and the bias branch's four in four bottom rows of 17
places with a dummy at each end, each with a cascode row in the same order. The script
writes two rows and derives the other two by turning them about the array's centre, so
every unit's two halves are point-symmetric by construction (R44). The bias branch takes
the centre column. The 16 switch pairs sit in a row below the array, with the PMOS halves
in a well of their own on VDDA, and the off lines leave the core on the right with the
other logic lines, away from vbc, vbn and vbn_raw. The core grew from 58407 um2 to
94746 um2 (334.0 um by 283.7 um), and its extracted wiring capacitance from 3039 fF to
5736 fF. The 16 group lines are labelled in the top cell with their flat names
(xmirror1_cu to xmirror4_c4), so that benches can probe them on any extraction.

The ratio bench wakes the core from bench sources at each code with the bypass closed, then
once with every oe low. On the extracted core (scratch configuration, branch work merged as
commit 52fadf0) every output followed (code + 1)/4 of its code-3 current within 0.0013% at
tt, 0.0016% at ss and 0.0051% at ff, and an output with oe low sank 0.022 nA, 0.015 nA and
0.29 nA. At tt the outputs read 4.81, 19.23 and 38.45 uA at codes 0, 3 and 7.

Gate load of the ratio array
----------------------------

A unit whose cascode is off keeps its bottom device on vbn in triode, so it loads vbn with
its whole gate, while a conducting unit loads it with about two thirds (R51). The gates on
vbn therefore grow as the code falls, and most with every output off. The old C_F of six
MIM units is now one (about 1.7 pF), chosen at code 3, where the gates alone come close to
the old total. ``sweeps/filtertau.sp`` (under ``make records``) injects a small current at
vbn_raw and reads the -3 dB point of vbn against vbn_raw, which is 1/(2 pi R_F C_total)
whatever the diode's impedance. On the schematic (commit b68d037) it read, in us:

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss
     - ff
   * - code 0
     - 77.6
     - 85.8
     - 69.1
   * - code 3
     - 73.3
     - 81.7
     - 65.0
   * - code 7
     - 67.7
     - 76.3
     - 59.6
   * - every output off
     - 79.0
     - 87.2
     - 70.4

The old core spanned 61 to 86 us. The settling waits hold at least five of the largest
time constant of the code each bench runs at: the wake bench's bursts are 500 us apart and
the ramp bench takes its final values at least 430 us after each release (both at code 3,
at most 82 us), and the codewake bench takes them 700 us after en (codes 0 and 7). The slowest wake is at code 0, which the
project's settle_code row runs at ss beside code 7.

Wake bench time
---------------

W, one wake run at tt of commit 39f38cf, took 1013 s of user time (17.0 CPU-minutes) on the
machine of this revision (``git worktree add build/w39 39f38cf``, ``make build`` and
``signoff sim signoff/oribias.toml wake --corner tt`` there, under ``/usr/bin/time -v``).

To find where the wake spends its time, the same deck was rerun with its time points counted
per window after the run (scratch copies of the deck on commit 39f38cf). Of 72,783 saved
points, the three clocked windows took 20,137 (0 to 9 us), 32,174 (499 to 513 us) and
20,170 (999 to 1008 us), and the three quiet stretches between them about 100 each. In
burst 1 the points came at about 3,700 per us while the gated clock ran, up to ready, and at
about 1,170 per us after ready, when only the raw clock still toggled the kit's clock gate
(4,195 points from 4.5 us to the window's end at 8.1 us).

Two cuts were tried:

- The clock gate moved into the event-driven domain (an XSPICE latch and AND behind bridges,
  in place of the kit's dlclkp), so that a blocked raw cycle would cost the analog solution
  nothing. The points after ready fell from 4,195 to 968, but those before ready rose from
  15,944 to 28,533, since every edge now passed two bridges. The first 10 us took 497 s of
  analysis against 349 s, so the change was dropped.
- Each burst's clock window now ends about 1.1 us after the latest ready seen at any corner
  (3.95 us after en in the CI run of commit 211681a) instead of about 3 us. The cycles cut
  come after ready, when the kit gate has already stopped the macro's clock, so they tested
  nothing. In burst 1 this removes about 2,300 of 20,100 points.

Before ready every cycle is needed: the synchronisers, the 26-cycle bypass count and the
five cycles to ready.

Release kick at code 0
----------------------

The codewake bench at ss on the extracted core read a settling time of 3.70 us at code 0,
against 2.15 us at code 3 and 2.05 us at code 7 (``signoff sim signoff/oribias.toml codewake
--corner ss --at code=C`` on commit 52fadf0). At code 0 the last crossing of the 1% band
came 4 ns after the bypass release, so the figure reads the release time, as it did before
the release ring was cut (design review R33). A scratch rerun of the code-0 deck, measured
over the 2 us after the release, gave peaks of +0.61%, +0.80%, +0.83% and +0.99% on outputs
1 to 4 about 3.4 ns after byp fell and dips of -0.40% to -0.68% about 3 ns later, with vbn
moving +0.32 mV and -0.42 mV and vbc -3.1 mV about 66 ns after the release. At ready, 0.5 us
later, the outputs were within 0.036% of their final value. A kick on vbn moves every
conducting unit by the same fraction whatever the code, so we suspect the cascode side,
where one conducting unit per output meets the same step on vbc, but the cause has not
been traced. settle_code held at 3.70 us against its 5 us in the CI run of commit a920b34,
and settle_margin is run at code 3. After the up-shifter gained MNclr (next note), the same
bench read 2.22 us at code 0 and 2.05 us at code 7, so the kick stayed inside 1%. The
shifter is the only change between the two runs, so the kick depends on the shifters'
edges at the release, which were not measured. The release_err row watches the error that
the release leaves at ready.

Bench time of the ratio revision
--------------------------------

The ratio made every bench that simulates the extracted core dearer, and far more than the
1.6 that design review R50 expected of the wake. One wake run at tt on the grown netlist
took 2664 s of user time, 2.61 W, before the clock windows were cut (``signoff sim
signoff/oribias.toml wake --corner tt`` on commit 52fadf0, beside other runs on 8 cores),
and it met every row there: settling 1.91 to 2.03 us, the output error at ready 0.019% at
most, 19.22 uA on every output.

The ramp bench's 1 us run at tt took 40 s of CPU time on the core of commit 39f38cf and
231 s on the ratio core. Solving it with KLU brought that to 184 s. A scratch copy that
ended 20 us after the late case's VCCD rose, instead of 470 us, took 92 s, so half of the
run is spent before ready and half in the long wait for the filter with time steps held to
50 ns by d_cosim. The circuit grew on every side:

.. list-table::
   :header-rows: 1

   * - Extracted core
     - commit 39f38cf
     - ratio core
   * - devices
     - 206
     - 352
   * - capacitors
     - 541
     - 1761
   * - nets joined by a coupling capacitor
     - 84
     - 128
   * - level shifters beside each core in a bench
     - 3
     - 19

A scratch run of the same ramp with every coupling capacitor moved to ground had not
finished after 152 s of CPU time, against 184 s for the whole run with the couplings in
place, so the devices rather than the coupling seem to set the time per step. The budget of section "CI time" in the README is not met, and the
README gives each bench's time in W from the CI run.

Crossing runs of the ratio revision
-----------------------------------

``make crossing-dc`` and likewise for line, comp, noise, loop, pd and ratio ran on commit
b88edd7 (pd and comp again on the next commit, which only gave them more time, after a
first run under the load of all seven at once was cut off). The wake was not run at the
crossings in this revision. Every row met its limit except line_fine, as before:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss -40 C 1.62 V passives low
     - ss -40 C 1.98 V passives low
     - ff 85 C 1.62 V passives high
     - ff -40 C 1.98 V passives high
     - ss 85 C 1.62 V passives low
   * - output current (12 to 28 uA)
     - 26.51
     - 26.60
     - 14.17
     - 17.60
     - 22.08
   * - line (3%, project 0.3%)
     - 0.313
     - 0.313
     - 0.228
     - 0.233
     - 0.250
   * - noise at 100 kHz (6 pA/rtHz)
     - 3.73
     - 3.73
     - 2.94
     - 3.05
     - 3.55
   * - phase margin (60 deg)
     - 77.1
     - 74.2
     - 75.8
     - 73.8
     - 76.5
   * - ratio error (1%)
     - 0.0016
     - 0.0016
     - 0.0069
     - 0.0018
     - 0.0030
   * - output with oe low (1 nA)
     - 0.017
     - 0.021
     - 0.293
     - 0.015
     - 0.162

Compliance read at most 0.133% (ss 85 C), power-down current at most 4.43 nA (ff 85 C), the
start-up current at most 4.21 nA and the active current at most 55.9 uA (ss -40 C 1.98 V,
where the output current is highest).

Shifters slow to reach their default without VCCD
-------------------------------------------------

The CI run of commit a920b34 failed pd_margin at sf, -40 C, 1.62 V with VCCD off: 34.4 nA
against the project's 25 nA (5.9 nA before the output settings). A longer scratch run of the
same deck read 34.5 nA averaged over 30 to 40 us after VCCD fell, 22.2 nA at 50 to 60 us,
13.7 nA at 90 to 100 us, 7.0 nA at 190 to 200 us and 3.0 nA at 390 to 400 us, so the current
was a slow settling, not a steady path. Each up-shifter whose input was low before VCCD
fell keeps its input inverter's output (inb) near a PMOS threshold once VCCD is gone, since
MPinv can only discharge it down to that level, and inb then holds the input NMOS MNinb
partly on against the default pull-up for hundreds of microseconds. Fourteen shifters sit in
that state at code 3 (pd, byp and the twelve enabled group lines), against two before.

An NMOS MNclr (0.42/4) from inb to VSS, gated by q, now clears inb as soon as the default
pulls q up. With VCCD present it is off whenever inb is high, and it is long enough for
MPinv to win when the input falls.

The change was checked on the same machine with the benches it touches, not with a second
whole CI run: ``signoff run signoff/oribias_skew.toml`` ended SIGNOFF PASS (pd_margin
7.03 nA at worst, 1.30 nA at sf, -40 C with VCCD off; ramp_ready 0.275%), and ``signoff sim
signoff/oribias.toml BENCH`` at tt, ss and ff read, for pd, 1.24 to 5.02 nA; for ramp,
ramp_ready 0.360% at worst; for codewake, 2.22 and 2.05 us at codes 0 and 7 at ss; for dc,
line, noise, loop, comp and model the CI run's figures within the last digit printed; and
for ratio (nominal) 0.0051% and 0.295 nA at worst. mcstart's nominal runs started at every
corner. The wake at tt counted 26 and 5 cycles in every burst and read settling of 1.91 to
2.03 us, 19.22 uA on every output at ready and 0.023% at most at ready against the settled
value. The 30-sample runs (mcstart, match, ratio_mismatch) and the wake at ss and ff were
not rerun.
