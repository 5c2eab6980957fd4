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

Release ring on the extracted core
----------------------------------

The wake bench on the extracted core showed a fast ring at the bypass release (design review
R33): at tt, burst 1, iout1 rose 1.54% about 0.3 ns after byp fell, then dropped 2.90% below
its value and came back inside 1% after 5 ns. The settle row therefore read the release
time, 3.34 to 3.66 us over the corners. The ring is far too fast for vbn behind R_F and C_F.

We reproduced it in a scratch deck: the extracted core with the level shifters, woken as in
the dc bench (pd falls at 1 us, byp at 5 us), with a 0.1 ns step limit around the release.
vbc fell by 10.5 mV at tt, and the cascodes passed the step to every output. The extraction
held 6.17 fF between byp_a and vbc, whose met2 tracks ran side by side in the channel above
the PMOS row. vbc has only the diode's 10 to 15 kOhm to hold it, so a 1.8 V edge through a few
femtofarads moves it by millivolts. With that one capacitor deleted from the extracted netlist
the peak error fell from 2.91% to 0.56% at tt. lowhd (7.01 fF) and ok_a (3.74 fF) also ran
beside vbc.

We changed two things (commit ca02482):

- The logic tracks now lie next to the device rows, and vbc, vbn and vbn_raw have only
  static neighbours. byp_a to vbc fell to 0.24 fF, byp_ab to vbc to 0.51 fF, and each byp
  line keeps 0.43 fF to vbn_raw.
- A 10 um by 10 um nfet_01v8 (CD, about 0.85 pF) decouples vbc to VSS. It takes the dip
  that is left on vbc from 2.2 to 1.4 mV at tt.

The first version also took vpd away from vbn, and the release then left the outputs 0.20% low
at tt and 0.32% low at ff (scratch), against the 0.25% release_err row. The byp lines carry
26 and 34 fF of wiring, which slows their edges from 0.2 to 0.45 ns and changes how the
switch's charge splits between vbn and vbn_raw. The schematic with those loads added read
-0.33% at tt. In the old layout, vpd's rise of about 0.9 V at the release reached vbn through
5.25 fF and cancelled most of this by chance. vpd's spine and its top-channel track now run
beside vbn on purpose (6.3 fF). The lasting fix belongs to the switch's dummies (R21).

Largest output error within 20 ns of the release, against the value before it (scratch):

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - ss
     - ff
   * - Before (commit fe94074)
     - 2.91%
     - 3.16%
     - 2.72%
   * - After (commit ca02482)
     - 0.33%
     - 0.26%
     - 0.45%

What is left is about the size of the schematic's own error in the same deck (0.45% at tt).
The step left by the release, which decays with R_F C_F, read +0.01% at tt, +0.20% at ss and
-0.17% at ff after the change, against +0.00%, +0.18% and -0.17% before.

The wake bench at tt on commit ca02482 read these figures (the deck that ``signoff sim
signoff/oribias.toml wake --corner tt`` assembles, run by ngspice alone, because the first
run passed the bench's 30 minutes on a shared machine):

.. list-table::
   :header-rows: 1

   * - Burst
     - settle_us
     - release_err_pct
   * - 1
     - 2.40
     - 0.019
   * - 2
     - 2.37
     - 0.020
   * - 3
     - 2.31
     - 0.020

The last exit from the 1% band now comes before the release (3.45 us after en), where it
came a few nanoseconds after it before.
