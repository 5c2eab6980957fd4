# oribias

oribias is a SKY130 bias macro for a radio receiver. It sinks four 20 uA currents with low
noise for the LNA and mixer, and powers down between receive bursts. A bootstrapped,
self-biased threshold-voltage reference sets one current as VGS/R_S, a wide-swing cascode
generator turns it into two gate voltages, and four cascoded NMOS mirrors copy it to the
outputs through an RC gate filter. A sequencer on its own logic supply wakes the core with
the filter bypassed, releases the bypass once the reference has run for a fixed count, and
raises `ready` when the outputs have settled.

```
 VCCD domain                          |  VDDA domain
 en ----> oribias_seq -- pd  --> oribias_ls -- pd_a, pd_ab -------------------------+
 clk ---> (kit cells) -- byp --> oribias_ls -- byp_a, byp_ab ----------+            |
 rst_n -> (10 MHz)   -- ready                                          |            |
          bias_ok <-- oribias_lsdn <-- ok_a <-----+                    v            v
                                      |  oribias_startup -kick-> oribias_ref --2 x 10 uA--> oribias_casbias
                                      |                  <-vb, lowhd-           vbn_raw |       | vbc
                                      |                           oribias_filter <------+       |
                                      |                                 | vbn                   |
                                      |                    4 x oribias_mirror <-----------------+
                                      |                        iout1..iout4 (20 uA sinks)
```

The tools this project needs are the machine's own: ngspice, xschem, Yosys and the
sign-off command `signoff`. `signoff` is the project's sign-off; only a run whose last line
reads SIGNOFF PASS is signed off.

## Results

<!-- The tables below were written by scripts/results_table.py from the run they name. -->
Every figure below comes from one run: `bash .ci/run` on a clean clone of commit 3f80b1c,
on 2026-12-25, whose `signoff run signoff/oribias.toml` wrote
`build/signoff/oribias/report.json` and ended SIGNOFF OPEN. All are simulations of the
schematic netlists with estimated wire loads (no layout is drawn yet), at the
specification's corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors
high) and ff (1.98 V, 85 C, low).

At the typical corner:

| Figure | Target or limit | Result |
|---|---|---|
| Output currents iout1 to iout4 (dc bench) | 20 uA | 19.54, 19.54, 19.54, 19.54 uA |
| Output currents when ready rises (wake bench, burst 1) | 20 uA | 19.63, 19.63, 19.63, 19.63 uA |
| Active analog current | about 40 uA, at most 60 | 40.3 uA |
| Settle time, bursts 1 to 3 | at most 5 us | 2.31, 2.28, 2.22 us |
| ready after en, bursts 1 to 3 | | 3.85, 3.85, 3.83 us |

Every row, with its worst figure over the corners (signoff's own words):

| Row | What | Limit | Worst figure | Status |
|---|---|---|---|---|
| iout | Each output current at 1.0 V | 12 to 28 uA | 19.5379 uA (at least 12, at most 28) at tt; 3 values from 19.538 to 20.097 | met |
| line | Output change, VDDA 1.62 to 1.98 V | at most 3% | 1.32073 % (at most 3) at ss; 3 values from 0.96203 to 1.3207 | met |
| compliance | Output change, output 0.4 to 1.6 V | at most 1% | 0.0892438 % (at most 1) at ff; 3 values from 0.056608 to 0.089244 | met |
| noise | Output noise at 100 kHz | at most 6 pA/rtHz | 3.49364 pA/rtHz (at most 6) at ff; 3 values from 3.2081 to 3.4936 | met |
| settle | Outputs within 1% after en, every burst | at most 5 us | 2.53602 us (at most 5) at ss; 9 values from 2.0119 to 2.536 | met |
| startup_ramp | Each output after a 1 us and a 100 us VDDA ramp | 12 to 28 uA | 19.134 uA (at least 12, at most 28) at tt tramp=0.0001; 6 values from 19.134 to 20.148 | met |
| startup_off | Start-up current in steady state | at most 10 nA | 0.000600042 nA (at most 10) at ff; 3 values from 5.4147e-08 to 0.00060004 | met |
| stability | Phase margin of the reference loop | at least 60 deg | 80.8185 deg (at least 60) at ss; 3 values from 80.819 to 81.451 | met |
| pd_current | VDDA current in power-down, ff, VCCD 0, 1.62, 1.98 V | at most 100 nA | 20.0294 nA (at most 100) at ff vccd=0; 3 values from 19.917 to 20.029 | met |
| pd_logic | VCCD current in power-down, ff (stretch) | none | measured on the schematic: -0.14456 nA (no limit) at ff vccd=0; 3 values from -0.14456 to 5.6831 | stretch, reported |
| active_current | VDDA current, outputs excluded, tt | at most 60 uA | 40.2742 uA (at most 60) at tt | met |
| function_tt | Each output when ready rises, whole circuit, tt | 12 to 28 uA | 19.6274 uA (at least 12, at most 28) at tt; 3 values from 19.627 to 19.628 | met |
| function | Each output when ready rises, whole circuit | 12 to 28 uA | 19.6274 uA (at least 12, at most 28) at tt; 8 values from 19.627 to 20.209 | met |
| mismatch | Output mismatch, sigma of 30 samples, tt (stretch) | at most 0.5% | met on the schematic: 0.188954 % (at most 0.5) at tt, sigma of 30 samples | stretch, reported |
| ramp_ready | Outputs at ready against final, VDDA ramp (project row) | at most 1% | 10.3801 % (at most 1) at ff tramp=0.0001; 6 values from 0.14407 to 10.38, 2 outside | missed, pending |
| model | not built yet | | there is no [[bench]] named model yet | pending |
| logic_bench | not built yet | | there is no [[bench]] named seq yet | pending |
| logic_reset | not built yet | | there is no [[bench]] named seq yet | pending |
| slack_setup | not built yet | | there is no [[bench]] named flow yet | pending |
| slack_hold | not built yet | | there is no [[bench]] named flow yet | pending |
| route | not built yet | | there is no [[bench]] named flow yet | pending |

In the same run the planted fault, the start-up injector's enable tied to VDDA, was caught
by pd_current: 6680 nA at ff against the limit of 100 nA. The rows still open, with their
reasons, are in `signoff/pending`, which CI prints.

## Drawn core

The analog core `oribias_core` is drawn by `layout/oribias_core.tcl` in Magic, from the kit's
own device generators, and signed off on its own by `signoff/oribias_core.toml`. The script
places five device rows and wires them through met2 tracks between the rows and met1 spines
beside them:

- the 16 output fingers and the bias branch's two in two common-centroid rows
  (`X A B C D R D C B A X` and `X D C B A R A B C D X`), with the cascodes above in the order
  of the first row. The output gates share one vbn line, and the bias branch's gates have
  their own line to vbn_raw.
- M3 to M6 interdigitated in one row with dummies at the ends, M5 and M6 on a common
  centroid. The headroom detector's copies of their fingers (M9 and M11) come next, then the
  small PMOS devices of the detector's gate switch, the reference and the start-up. M12,
  whose body is its source hdcopy, sits at the end of the row in a well of its own.
- the small NMOS devices of the reference, detector, cascode bias, filter switch and start-up
  in one row, with the detector's mirror (M13 and M10) beside M1 and the start-up group at
  the end.
- R_S and R_F as straight res_high_po bars joined by met1, a dummy bar at each end of each
  group, and C_F as six MIM units over the mirror array. The start-up's CX sits over the
  small devices.

Every row has a tap strip on each side, tied to VSS (or VDDA in the PMOS row's well). The
sources of every start-up and detector NMOS return on their own track and spine to the port
vss_su. The device sizes are in one table at the top of the script.

![oribias_core layout](doc/oribias_core_layout.png)

`make layout-png` redraws the picture from the GDS. `signoff run signoff/oribias_core.toml`
on commit b82b689 (2026-12-25) ends SIGNOFF FAIL, because the core bench (benches/core.sp)
still instantiates the core without vss_su, so ngspice stops and core_iout has no value.
Every other check passes. On a copy of that commit whose bench ties vss_su to ground, the
same run ended SIGNOFF PASS in 11 s of wall time and 17 CPU-seconds:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against build/core/oribias_core.spice | 95 devices and 12 ports match |
| Cell area | 34171 um2 |
| Extracted wiring capacitance | 1972 fF |
| core_iout, each output at the end of a 5 us wake (benches/core.sp), extracted | 19.501 uA at tt, 19.558 uA at ss, 20.090 uA at ff (limit 12 to 28) |
| Layout fault, one cascode gate on VSS | caught by LVS |

The planted start-up fault puts MEN's gate on VDDA in the schematic and in the drawing, so
the extracted core carries it. `signoff sim signoff/oribias.toml pd --corner ff` on commit
b82b689 read 23.7 nA of power-down current with the extracted core, and 6712 nA on a copy
with the fault applied (limit 100 nA).

The start-up's node x is labelled `xstartup_x`, its name in the flat extraction. To fit the
generators, R_S became four 1.41 x 56.85 um bars, R_F 40 bars of 0.35 x 99.2 um and C_F six
28.87 um MIM units (design notes, "Resistor heads at the kit's widths").

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | analog supply |
| VCCD | supply | 0 or 1.62 to 1.98 V | logic supply, independent of VDDA |
| VSS | ground | | common ground |
| clk | input | VCCD | 10 MHz sequencer clock |
| rst_n | input | VCCD | asynchronous reset, active low |
| en | input | VCCD | bias request, asynchronous to clk |
| ready | output | VCCD | outputs settled to 1% |
| iout1..iout4 | analog | 0.4 to 1.6 V | 20 uA sink each |

## Commands

The main job, the wake-up bench at the typical corner (it prints the four output currents
when ready rises, the settling time, the output error at ready and the time of each event,
for each of three bursts; about 12 minutes on one core):

    make build && signoff sim signoff/oribias.toml wake --corner tt

The tests:

    make test

CI runs `bash .ci/run`, which builds everything from source, runs `make test`, prints
`signoff/pending` and then runs `signoff run` on every configuration in `signoff/`, so that
its last line is the verdict.

## CI time

`bash .ci/run` on a clean clone of commit 3f80b1c, on this machine (8 cores) on
2026-12-25, took 34 min 44 s of wall time and 215 CPU-minutes, nearly all of it in
`signoff run`, which runs up to eight benches at once. By bench (wall time of each ngspice
run, summed, which is close to its CPU time): ramp 86 min, wake 55 min, match 41 min
(30 samples), comp 9 min, line 8 min, dc 7 min, noise 6 min, pd 6 min, loop 4 min, and the
planted fault 1.5 min. A second CI run, on commit 642a4f3 (this table and the writer of the
tables added, no bench or circuit changed), gave every figure of the table unchanged and
took 34 min 34 s and 226 CPU-minutes.

That is more than four times the budget of about 50 CPU-minutes that the plan set.
Every bench simulates the sequencer as the kit's transistor-level cells: each static bench
clocks it for 6.5 us to wake the core, and the wake and ramp benches need a charge
tolerance of 1e-16 C for the counts to come out right (design notes, "Sequencer miscount
at ff with 100 ns steps"), which triples the cost of their clocked stretches. The 100 us
ramps alone clock the sequencer for about 55 us at each corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by `make netlists` with the kit's xschemrc |
| `netlist/` | the hand-written levels above them, `oribias_core` and `oribias` |
| `rtl/` | the sequencer and its Yosys script; `make seq` writes its kit-cell SPICE netlist |
| `layout/` | the Magic Tcl script that draws the core `oribias_core`; `make layout` writes its GDS to build/layout |
| `benches/` | ngspice decks, one a bench, and the restart script of the static benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | the Yosys-to-SPICE netlist writer, the writers of the README's tables and bench times, and the layout picture writer |
| `sweeps/` | the crossings of process, supply and temperature that `make crossings` runs outside CI |
| `doc/` | the design review table, the design notes and the attempts on unmet rows |
| `tests/` | tests of the project's scripts, their inputs and the planted faults |
