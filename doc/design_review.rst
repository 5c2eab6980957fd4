Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, for ordinary
operation, limits and mode changes, and budgets. A second reading of the plan added R10 to
R13. Each finding below was worked as a concrete failing case. The last column names the
bench or run that covers it in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - en falls and rises again: the bypass is never re-armed, so vbn recharges through
       R_F alone (about 0.36 ms to 1%) while ready rises on its count.
     - serious
     - en low or reset sends the sequencer to OFF in the next cycle, with pd = 1, byp = 1,
       ready = 0 and the counter cleared.
     - wake bench, bursts 2 and 3 (settle row on every burst); seq bench, the one-cycle en
       gap and the en dropout in the bypass window, checked cycle by cycle.
   * - R2
     - ss, 1.62 V, -40 C: the slew into 27 pF, a PMOS switch half that is off at vbn near
       0.7 V and 1% = 0.65 mV leave 2 to 6% error at release.
     - serious
     - C_F of 10 pF (MIM) with R_F of 4 MOhm, a low-Vt NMOS bypass switch, N_BYP counted
       from bias_ok and N_RDY from the release.
     - wake bench at every corner, with the event times printed.
   * - R3
     - en high during a 100 us VDDA ramp: the timers run while VDDA is near 0.06 V, and the
       outputs settle through R_F long after ready.
     - serious
     - ok_a from the start-up, carried to VCCD by oribias_lsdn as bias_ok; the sequencer
       counts N_BYP from bias_ok and falls back to WAKE when it drops.
     - ramp bench at 1 us and 100 us with the clock running (startup_ramp and ramp_ready
       rows).
   * - R4
     - VCCD = 0 with VDDA up: the level shifter latch keeps its power-up state and the core
       may run.
     - serious
     - oribias_ls defaults to power-down without VCCD (see R10 for the second pull).
     - pd bench at vccd = 0, 1.62 and 1.98 V (pd_current row).
   * - R5
     - Static benches settle in the zero-current state, and noise read across the 1 kOhm
       load adds about 4 pA.
     - serious
     - Every bench wakes from power-down first; .dc, .ac and .noise start from nodesets of
       the woken state; each bench prints figures only while vb is between 0.3 and 0.8 V
       and ready is high; noise is sensed by noiseless H sources with noiseless loads.
     - each bench's running-state guard; the noise bench prints R_F and R_S thermal noise
       and gives no figure unless every output shows both at a running reference's level.
   * - R6
     - An unlimited injector drives each PMOS leg to about 0.3 mA and pushes M2 into triode.
     - moderate
     - Injector of W/L = 0.42/10 um behind an enable device.
     - wake bench prints the peak output current of each burst.
   * - R7
     - A ramp or line run clocking the transistor-level sequencer for thousands of cycles
       exceeds the CPU budget.
     - serious
     - Only the wake bench clocks through its bursts; static benches clock 6.5 us to wake,
       line stops the clock after its wake and moves VDDA in time, and the ramp bench ends
       50 us after its ramp.
     - CI time in the README.
   * - R8
     - The settled value is taken too soon after the release.
     - serious
     - The wake bench stops the clock after ready and takes each burst's final value more
       than five R_F C_F (about 350 us) after its release.
     - wake bench, settle row.
   * - R9
     - ss, -40 C with res_high_po at its low corner puts the output near the 28 uA limit.
     - moderate
     - M1 at W/L = 10 in moderate inversion, between the wide-device and zero-TC extremes.
     - ``make crossings``, recorded in the design notes ("Crossing runs"): 27.1 uA at ss,
       -40 C, 1.98 V, low resistors, the highest output of the five crossings.
   * - R10
     - VCCD is lost in READY: one weak pull-down on pd_ab is overpowered by the PMOS that
       pd_a holds on, and one pull-up on pd_a leaves pd_ab undriven.
     - serious
     - Without VCCD a PMOS gated by VCCD pulls one latch node of each shifter high, and an
       NMOS driven by that node pulls the other low, so both outputs agree on power-down.
     - pd bench at vccd = 0 removes VCCD in READY (pd_current row at ff).
   * - R11
     - 100 us ramp at ss: the sensor trips near vb = 0.42 V, before the reference regulates,
       and the bypass opens with the current about 10% low.
     - serious
     - A headroom detector (M9, M10) holds ok_a low while M4 is starved; the bypass switch
       is a low-Vt NMOS so that it conducts on a slow ramp.
     - ramp bench, ramp_ready row (output at the rise of ready within 1% of its final
       value). It is met at ss but missed at tt and ff on the 100 us ramp, where the
       detector lets ok_a rise while the outputs still follow VDDA. The row stays on the
       pending list with its three attempts, recorded in "Attempts on unmet rows" and named
       on the row.
   * - R12
     - One-cycle en gap from READY: the synchroniser still shows the old bias_ok in WAKE and
       the bypass count starts 0.9 us early.
     - serious
     - The bias_ok synchroniser is held cleared in OFF, and the N_BYP counter is cleared in
       every WAKE cycle in which bias_ok is low.
     - wake bench, burst 3; seq bench, where the logic fault (the synchroniser not cleared
       in OFF) is caught by logic_bench.
   * - R13
     - The model fits one temperature per corner, so a model with no temperature
       dependence passes the 3% row while the transistors fall by about 9% from 27 to 85 C.
     - moderate
     - The model must be fitted over -40 to 85 C at each process corner, and model.err_pct
       must be the worst error over several temperatures, some of them outside the fit.
     - model bench: the parameters come from the drawn core at -40, 27 and 85 C and both
       supply ends, and model.err_pct is the worst output against the whole circuit at
       -40, -10, 27, 55 and 85 C, where -10 and 55 C take no part in the fit.

Review of the first cut
-----------------------

The first cut's netlists, benches, logs and CI record were read against the specification,
and its benches were rerun at tt and at further corners. Its findings continue the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The ramp bench took its final value 50 us after the ramp, before the filter had
       settled (R_F C_F of 61 to 86 us), so ramp_ready compared with a value still moving.
     - serious
     - The ramp bench stops the clock after ready and runs on for more than five R_F C_F
       after the release; the final value is read at the run's end and printed.
     - ramp bench, rows startup_ramp and ramp_ready, both ramps at tt, ss and ff.
   * - R15
     - Start-up with the core enabled while VDDA rises from zero was never simulated: the
       sequencer held pd high until VDDA reached 1 V.
     - serious
     - Clock, rst_n and en run from t = 0 with VCCD up, and the sequencer runs as its RTL
       under d_cosim behind kit buffers. A second case in the same run raises VCCD after
       VDDA.
     - ramp bench, cases "up" and "late", at 1 us and 100 us ramps at tt, ss and ff.
   * - R16
     - startup_off counted the injector alone, while the headroom detector that gates ok_a
       drew 1.49 uA in steady state at tt.
     - serious
     - Every NMOS of the start-up circuit and of the detector returns through the core port
       vss_su, which the benches sense; the detector's gates are pulled to VDDA from the
       bypass release on, so it is off in SETTLE and READY.
     - dc bench, row startup_off, on the extracted core at tt, ss and ff.
   * - R17
     - The crossings ran dc and noise only, and their results were recorded nowhere.
     - moderate
     - ``make crossings`` runs dc, line, comp, noise, loop, pd and wake at the five crossings
       of the architecture, each in its own folder.
     - design notes, "Crossing runs", with the run that made the table.
   * - R18
     - No leaf schematic held a wire. Each device sat in a grid with a net label on every
       pin, so the design could not be read from its drawing.
     - moderate
     - Every leaf schematic redrawn with wires, rails at the top and bottom and signals
       from left to right, with labels on ports and long nets only, and its netlist
       unchanged device for device.
     - ``make schematic-check`` (scripts/compare_netlists.py against the drawings of
       f6e9a1a, and netgen): every cell the same circuit (design notes, "Schematics drawn
       with wires"); a picture of each in doc.
   * - R19
     - signoff run took 215 CPU-minutes against a budget of 50 (100 once the core is drawn):
       every static bench clocked the transistor-level sequencer for 6.5 us to wake the
       core, the ramp bench clocked it for 55 us, and the mismatch run repeated the clocked
       wake 30 times.
     - serious
     - The static benches (dc, line, comp, noise, loop, pd, match) and the mismatch
       start-up bench wake the core through the level shifters from kit-buffered bench
       sources. The pd bench keeps the sequencer's cells in OFF with the clock stopped, for
       the logic's leakage.
     - CPU time of each bench in the README; ``signoff sim signoff/oribias.toml dc --corner
       tt`` took 57 s of CPU before and 2.4 s after.
   * - R20
     - A burst of the wake bench that failed printed nothing, so the rows passed on the
       others, and the bypass count window passed a count one cycle long.
     - serious
     - Every burst prints its figures; a burst with a missing event, a wrong count or no
       running reference at its end prints a settle time of 1000 us, zero output currents
       and a release error of 100%. The bypass count must be N_BYP + 1 = 26 cycles and
       the ready count N_RDY = 5 cycles, each within half a cycle.
     - wake bench at tt, ss and ff, rows settle, function, function_tt and release_err.
   * - R21
     - The bypass release stepped vbn 0.43 mV up (+0.46% at tt), which then decayed with
       R_F C_F, long after ready.
     - moderate
     - The dummy on the vbn side (MDM2) is cut from 4 um to 1 um, so that the charge of
       MSW and its two dummies leaves C_F almost unmoved. In the drawn core the met1 spines
       of byp_ab and vbn_raw no longer run side by side (design notes, "Bypass release
       kicked through a spine").
     - wake bench, project row release_err (at most 0.25%, every burst, tt, ss, ff, on the
       extracted core); the same figure at the five crossings in ``make crossings``.
   * - R22
     - The loop bench carried its own copy of the core to split node a, and dc read the
       injector by device name: on the extracted core both would read the wrong netlist.
     - serious
     - benches/loopbreak.py moves the gate of every MOS device with its gate on node a and
       its drain on vp to a new net, in whichever netlist the run was given, and drives it
       from node a through an ac source; the loop gain is read from node a alone.
     - tests/test_loopbreak.py (one device in a cell of the hierarchy, two fingers of a flat
       netlist, none, a missing core and a garbled instance); loop bench at tt, ss, ff.
   * - R23
     - .ci/run installed pytest with a bare pip, which Debian's Python refuses, and passed
       only because another Python came first on PATH; the top netlist named the kit's
       standard cells by a fixed path.
     - moderate
     - python3-pytest from Debian, tests run by /usr/bin/python3; make writes the include
       of the kit's standard cells from PDK_ROOT.
     - the CI run named in the README, with the plain system PATH and an empty HOME.
   * - R24
     - The pending list and the README named an issue.
     - minor
     - They cite the design review row or the design note instead.
     - reading the tree; the before-stop house checks.
   * - R25
     - Once the core is drawn, block runs of the reference would fail or read the
       schematic, and a slip carried into netlist and layout moves the fit and the
       transistors alike, so no circuit slip could fail the model row.
     - serious
     - The model bench's cell is oribias_core and its parameters come from the drawn
       core's own runs, with one value for all four outputs. The model fault gives output
       4 three bottom fingers in the core netlist and the layout script alike.
     - model bench; the model fault, caught by the model row while iout still passes
       (24.9% at ss against 3%, output 4 at 14.7 uA).
   * - R26
     - The layout as first planned could not match LVS: the bias branch's fingers shared
       the vbn line, the MIM's plates had no wires, and the core's netlist named children
       that were no longer listed.
     - serious
     - The bias branch's fingers have their own strap to vbn_raw, C_F is wired on met3 and
       met4, and the core's schematic key points at one netlist with its children.
     - ``signoff run signoff/oribias_core.toml`` (DRC, LVS, core bench row, layout fault).
   * - R27
     - The ramp bench would have clocked the transistor-level sequencer for about 900
       cycles on the 100 us ramp at ss.
     - serious
     - The ramp bench runs the sequencer as its RTL under d_cosim, and the clock stops one
       cycle after ready.
     - CPU time of each bench in the README.
   * - R28
     - A model that wraps the sequencer raises bias_ok after pd falls and drops it only
       after en, so the cases in which bias_ok drops in SETTLE or READY never run.
     - serious
     - The core model is its own module. The seq bench gates its bias_ok low or holds it
       high at any cycle, and checks pd, byp and ready every cycle against a reference
       written from the state table, with the N_BYP restart and latencies counted apart.
     - seq bench (logic_bench and logic_reset rows); the logic fault.
   * - R29
     - The model's wake-up times would have been typed in, equal at every corner, while
       the settle time moves over the corners.
     - moderate
     - One wake of the drawn core at each corner, with the filter bypassed, gives t_start,
       the lag of the outputs behind bias_ok and their time constant.
     - model bench, which prints the model's and the transistors' ready times at each
       corner.
   * - R30
     - At ss 85 C and ss -40 C with passives low the noise bench's operating point fell to
       the zero-current state, and at ff 85 C with both supplies at 1.62 V the line bench's
       clocked wake never raised ready.
     - serious
     - No static bench clocks the sequencer, so the woken state holds no flops to lose; the
       noise bench requires more than 1 pA/rtHz on every output, which only a running
       reference gives (the zero-current state read 0.009 pA/rtHz).
     - ``make crossings``: dc, line, comp, noise, loop and pd give figures at all five
       crossings (design notes, "Crossing runs").

Review of the drawn core, and revision 3
----------------------------------------

The drawn core, the model and the logic were read and their benches rerun outside the
locked corners (R31 to R35). The supply-proof part of revision 3 answers them, and its own
review added R37 to R45, of which the rows below are the ones built here. R36, R42 and R44
belong to the programmable ratio, R40 and R45 to the macro drawn whole.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - 100 us VDDA ramp with en high at fs, 85 C, 1.98 V: ready rose with every output at
       1.29 uA against 22.8 uA, and 24% off at fs, -40 C, 1.62 V. The old detector set its
       trip with a PMOS VSG standing in for M2's VGS.
     - serious
     - Cascoded legs, and a run flag from two like-for-like checks ANDed: M4 copied at node
       a's voltage against a copy of M3, and a replica of M6 with its cascode against a
       copy of M6, each with its own margin.
     - ramp bench at tt, ss, ff and the four skew corners (ramp_ready, startup_ramp); the
       failing cases recorded before the change (design notes, "Ready far off at the skew
       corners").
   * - R32
     - Power-down at fs, 85 C, 1.98 V drew 77.4 nA, the three lvt legs leaking with VDDA
       across them.
     - moderate
     - One high-Vt header (R39).
     - pd bench, pd_margin at tt, ss, ff and the skew corners.
   * - R33
     - At the bypass release the outputs rang past 1% on the extracted core, so settle read
       the release time (3.3 to 3.7 us).
     - moderate
     - Logic lines kept off vbc, vbn and vbn_raw in the layout, and vbc decoupled by a MOS
       capacitor (design notes, "Release ring on the extracted core").
     - wake bench on the extracted core, settle_margin (3.5 us) and release_err.
   * - R34
     - A VDDA dip to 1.2 V in READY at sf, -40 C left the outputs 11% off with ready high.
     - moderate
     - None to the design. The deepest dip that holds is measured and stated.
     - dip cases of the ramp bench (design notes, "Supply dip in READY"); the datasheet.
   * - R35
     - Extracted mismatch sigma read a third above the schematic's over 30 samples.
     - minor
     - None; 300-sample runs on both.
     - match bench with 300 samples, schematic and extracted (design notes, "Mismatch over
       300 samples").
   * - R37
     - ready stays high through a VDDA dip in READY, since nothing watches the headroom
       after the release.
     - serious
     - No watch in READY fits the 10 nA start-up budget here, so the dip is measured and
       stated rather than promised.
     - as R34.
   * - R38
     - A leg replica alone trips at 1.31 V at ss, before M4 has headroom, and the order of
       the two starvations reverses at ff.
     - serious
     - Both checks, ANDed. The reference check's replica starves 40 to 50 mV before M4
       (M14 at four times M2's current per square), the leg replica before the legs (MD's
       copy narrow and long). M9 and M9B are 0.8 and 0.85 of an M3 finger.
     - ramp bench at the seven corners; mcstart with 30 samples at ss and ff
       (startup_mismatch).
   * - R39
     - Stacked long lvt PMOS only halve the leakage.
     - moderate
     - MHDR, pfet_01v8_hvt, W = 120 um, L = 1 um, between VDDA and every low-Vt source,
       off in power-down, with the power-down pulls on vddh.
     - pd bench, pd_margin; the planted fault with the header tied on (pd_current).
   * - R41
     - A vpc diode of a fifth of a leg's W/L leaves M5 and M6 without headroom at ss, and a
       copy on vbn_raw would never start.
     - moderate
     - Diode W/L of 0.105 (W = 0.42 um, L = 4 um), sunk by a long nfet_01v8_lvt on vb,
       vpc held at VSS in power-down.
     - line_fine at tt, ss and ff; ramp and mcstart at ss.
   * - R43
     - A 3 us settle target sat inside the ss wake budget.
     - moderate
     - The project's row is settle at most 3.5 us.
     - wake bench, settle_margin.

Review of the ratio revision
----------------------------

The built supply-proof revision was reviewed again (R46 to R49), and the programmable ratio
was reviewed against the built netlists before it was built (R50 to R53), together with the
ratio's rows of the revision's own review (R36, R42, R44) and the shifters' leakage (R58).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - A clocked synchroniser for the 16 setting bits would add about 64 flops, pass the
       wake bench's run limit and overfill the flow's die.
     - serious
     - Sixteen latches, transparent while pd is high, holding from the edge at which pd
       falls. No synchroniser. The flow's die grew from 50 to 60 um square.
     - seq bench (every setting, reset with the new inputs); flow rows; the wake run's CPU
       time in the README.
   * - R42
     - Switching groups in a running core would move every output by tens of percent
       through vbn and vbc.
     - moderate
     - Settings are taken only while the macro is off, and every wake starts with the
       bypass closed.
     - seq bench: a change four or more cycles after en rises waits for the next OFF.
   * - R44
     - A one-finger group cannot sit on the array's centroid.
     - minor
     - Every unit is two 5 um halves placed point-symmetrically about the array's centre,
       each with its cascode half in the same column order.
     - layout script; ratio_err on the extracted core.
   * - R46
     - The supply-dip cases made the CI ramp bench about four times dearer and gate nothing.
     - moderate
     - The dips run in a deck of their own under ``make records``, at the corners of both
       configurations.
     - ``sweeps/dips.toml``; the README's bench time table.
   * - R47
     - The CI budget in absolute minutes differs threefold between machines.
     - moderate
     - Budgets are counted in W, one wake run at tt of commit 39f38cf on the same machine.
     - the README's CI time section, with W measured beside the run.
   * - R48
     - A VDDA dip to 1.2 V in READY leaves every output 60 to 66% low at the cold corners
       with ready high.
     - moderate
     - None in this revision. The datasheet states 1.5 V as the deepest dip that holds.
     - the dip record under ``make records``.
   * - R49
     - The planted start-up fault's opening lines described a failure that the header
       prevents.
     - minor
     - The patch now says what the slip does behind the header and why no row catches it.
     - the faults check of ``signoff/oribias.toml`` (a listed miss).
   * - R50
     - The ratio's devices make the wake about 1.6 times dearer, and code rows on the
       transistor-level wake would pass the bench budget.
     - serious
     - The ratio bench wakes the core from bench sources with the bypass closed. The code
       rows' settling comes from one-burst wakes with the sequencer's RTL (codewake bench).
       The wake's clock windows end 1.1 us after the latest ready.
     - the README's bench time table in W (the budget is not met, see CI time).
   * - R51
     - Units whose cascode is off still load vbn, so R_F C_total moves with the code.
     - moderate
     - C_F is one MIM unit, chosen at code 3. R_F C_total spans 60 to 87 us over codes and
       corners, and every settling wait is sized from the largest case.
     - settle_code at codes 0 and 7 at ss; the filter time constant record.
   * - R52
     - A lone NMOS cannot pass vbc to a group's cascode gates on a slow ramp at ss.
     - moderate
     - The vbc side of each switch pair is a low-Vt PMOS with its gate on the group's off
       line, so its drive is vbc itself.
     - ramp bench, which prints each enabled line's offset from vbc when ready rises.
   * - R53
     - A code change within two to three edges of en rising is still taken, and one at the
       closing edge can latch a mixed code.
     - minor
     - The rule is that code and oe change only while en is low, two cycles before it
       rises, and a change four or more cycles after en rises waits for the next OFF.
     - seq bench, both sides of the window.
   * - R58
     - Sixteen more shifters might pass pd_margin's 25 nA at fs, 85 C.
     - moderate
     - One shifter draws about 0.02 nA from VDDA in power-down there, so none was needed.
       The antenna diodes belong to the macro drawn whole, not built yet.
     - pd_margin at the locked and skew corners.
