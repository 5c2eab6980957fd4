# oribias

oribias is a SKY130 bias macro for a radio receiver. It sinks four 20 uA currents with low
noise for the LNA and mixer, and powers down between receive bursts. A bootstrapped,
self-biased threshold-voltage reference sets one current as VGS/R_S, a wide-swing cascode
generator turns it into two gate voltages, and four cascoded NMOS mirrors copy it to the
outputs through an RC gate filter. A sequencer on its own logic supply wakes the core with
the filter bypassed, releases the bypass once the reference has run for a fixed count, and
raises `ready` when the outputs have settled.

The reference's PMOS legs M5 and M6 are cascoded (M5C, M6C on vpc), so the outputs move by
about 0.3% over the supply range, and every low-Vt PMOS sits behind one high-Vt header
(MHDR) that is off in power-down. The run flag ok_a, which lets the sequencer count towards
the release, rises only when two checks pass, each comparing like with like: a copy of M4
held just above node a's voltage must deliver 0.8 of an M3 finger, and a replica of one leg
with its cascode, whose drain sits just above vbc, must deliver 0.85 of one. Both checks
run only while the bypass is closed, so they draw leakage alone once the macro is ready.
This keeps `ready` within 1% of the settled outputs on a slow supply ramp at every process
corner, skew corners included.

Each output is eight units of 5 uA, so it sinks 5 uA x (code + 1) for its three-bit code
(20 uA at code 3), or nothing while its enable oe is low. One unit conducts whenever oe is
high, and groups of one, two and four units follow the code bits. A group is switched at
its cascode gates, which a VDDA-domain pair puts on vbc or on VSS, while the bottom gates
stay on vbn, so every conducting unit runs at the same density. Sixteen latches in the
sequencer take code and oe only while the macro is off, and sixteen more level shifters
carry the group lines to the core. Every row of the specification is run at code 3 with
every output enabled.

```
 VCCD domain                          |  VDDA domain
 en ----> oribias_seq -- pd  --> oribias_ls -- pd_a, pd_ab -------------------------+
 clk ---> (kit cells) -- byp --> oribias_ls -- byp_a, byp_ab ----------+            |
 rst_n -> (10 MHz)   -- ready                                          |            |
 code1..4, oe1..4 -> 16 latches -- off lines --> 16 x oribias_ls -- off_a lines to the mirrors
          bias_ok <-- oribias_lsdn <-- ok_a <-----+                    v            v
                                      |  oribias_startup -kick-> oribias_ref --2 x 10 uA--> oribias_casbias
                                      |          <-vb, lowhd, lowleg-           vbn_raw |       | vbc
                                      |                           oribias_filter <------+       |
                                      |                                 | vbn                   |
                                      |                    4 x oribias_mirror <-----------------+
                                      |                        iout1..iout4 (5 to 40 uA sinks), off_a lines
```

The tools this project needs are the machine's own: ngspice, xschem, Magic, netgen, Yosys,
Icarus Verilog, the OpenROAD flow scripts (under FLOW_HOME) and the sign-off command
`signoff`. `signoff` is the project's sign-off; only a run whose last line reads SIGNOFF
PASS is signed off. The datasheet is in `doc/datasheet.rst`.

## Results

<!-- The tables below were written by scripts/results_table.py from the run they name. -->
Every figure below comes from one run: `bash .ci/run` on a clean clone of commit a920b34,
on 2026-12-26, whose `signoff run signoff/oribias.toml` wrote
`build/signoff/oribias/report.json` and ended SIGNOFF OPEN. The core
`oribias_core` is simulated as extracted from its layout; the level shifters and the
sequencer's kit cells are schematic netlists. The corners are the specification's:
tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V,
85 C, low).

At the typical corner:

| Figure | Target or limit | Result |
|---|---|---|
| Output currents iout1 to iout4 (dc bench) | 20 uA | 19.22, 19.22, 19.22, 19.22 uA |
| Output currents when ready rises (wake bench, burst 1) | 20 uA | 19.22, 19.22, 19.22, 19.22 uA |
| Active analog current | about 40 uA, at most 60 | 40.3 uA |
| Settle time, bursts 1 to 3 | at most 5 us | 1.91, 2.01, 2.03 us |
| ready after en, bursts 1 to 3 | | 3.65, 3.85, 3.93 us |
| Output error at ready, bursts 1 to 3 | at most 0.25% | 0.019, 0.018, 0.018 % |
| Model against the transistors, -40 to 85 C (model bench) | at most 3% | 0.030 % |
| ready after en, transistors and model (model bench, sequencer RTL) | | 3.88 and 3.63 us |

Every row, with its worst figure over the corners (signoff's own words):

| Row | What | Limit | Worst figure | Status |
|---|---|---|---|---|
| iout | Each output current at 1.0 V | 12 to 28 uA | 19.2243 uA (at least 12, at most 28) at tt; 3 values from 19.224 to 19.822 | met |
| line | Output change, VDDA 1.62 to 1.98 V | at most 3% | 0.272994 % (at most 3) at ss; 3 values from 0.22063 to 0.27299 | met |
| compliance | Output change, output 0.4 to 1.6 V | at most 1% | 0.106349 % (at most 1) at ff; 3 values from 0.061442 to 0.10635 | met |
| noise | Output noise at 100 kHz | at most 6 pA/rtHz | 3.41069 pA/rtHz (at most 6) at ff; 7 values from 3.1714 to 3.4107 | met |
| settle | Outputs within 1% after en, every burst | at most 5 us | 2.051 us (at most 5) at ss; 9 values from 1.8324 to 2.051 | met |
| startup_ramp | Each output after a 1 us and a 100 us VDDA ramp | 12 to 28 uA | 19.2243 uA (at least 12, at most 28) at tt tramp=1e-06; 6 values from 19.224 to 19.822 | met |
| startup_off | Start-up and detector current in steady state | at most 10 nA | 4.23403 nA (at most 10) at ff; 3 values from 0.022217 to 4.234 | met |
| stability | Phase margin of the reference loop | at least 60 deg | 74.6676 deg (at least 60) at ss; 3 values from 74.668 to 75.896 | met |
| pd_current | VDDA current in power-down, ff, VCCD 0, 1.62, 1.98 V | at most 100 nA | 6.23639 nA (at most 100) at ff vccd=0; 3 values from 4.3758 to 6.2364 | met |
| pd_logic | VCCD current in power-down, ff (stretch) | none | measured on the schematic: -0.289378 nA (no limit) at ff vccd=0; 3 values from -0.28938 to 11.412 | stretch, reported |
| active_current | VDDA current, outputs excluded, tt | at most 60 uA | 40.3027 uA (at most 60) at tt | met |
| function_tt | Each output when ready rises, whole circuit, tt | 12 to 28 uA | 19.2206 uA (at least 12, at most 28) at tt; 3 values from 19.221 to 19.221 | met |
| function | Each output when ready rises, whole circuit | 12 to 28 uA | 19.2206 uA (at least 12, at most 28) at tt; 9 values from 19.221 to 19.822 | met |
| mismatch | Output mismatch, sigma of 30 samples, tt (stretch) | at most 0.5% | met on the schematic: 0.3051514 % (at most 0.5) at tt, sigma of 30 samples | stretch, reported |
| ramp_ready | Outputs at ready against final, VDDA ramp (project row) | at most 1% | 0.357309 % (at most 1) at tt tramp=0.0001; 12 values from 0.0001009 to 0.35731 | met |
| startup_mismatch | Start-up from power-down, 30 mismatch samples, ss and ff (project row) | every sample | 1 (at least 1) at ss sample 1; 60 values from 1 to 1 | met |
| release_err | Outputs at ready against settled, every burst (project row) | at most 0.25% | 0.0363253 % (at most 0.25) at ss; 9 values from 5.0449e-05 to 0.036325 | met |
| line_fine | Output change, VDDA 1.62 to 1.98 V, cascoded legs (project row) | at most 0.3% | 0.272994 % (at most 0.3) at ss; 3 values from 0.22063 to 0.27299 | met |
| pd_margin | VDDA current in power-down, VCCD 0, 1.62, 1.98 V (project row) | at most 25 nA | 6.64323 nA (at most 25) at tt vccd=0; 9 values from 1.331 to 6.6432 | met |
| settle_margin | Outputs within 1% after en, every burst (project row) | at most 3.5 us | 2.051 us (at most 3.5) at ss; 9 values from 1.8324 to 2.051 | met |
| ratio_err | Each output at every code against (code + 1)/4 of its code-3 value (project row) | at most 1% | 0.00513205 % (at most 1) at ff; 3 values from 0.0012743 to 0.005132 | met |
| off_current | Current of an output with oe low (project row) | at most 1 nA | 0.286055 nA (at most 1) at ff; 3 values from 0.01522 to 0.28606 | met |
| settle_code | Outputs within 1% after en at codes 0 and 7, ss, one burst (project row) | at most 5 us | 3.70368 us (at most 5) at ss code=0; 2 values from 2.0526 to 3.7037 | met |
| noise_code7 | Output noise at 100 kHz at code 7 (project row) | at most 8.5 pA/rtHz | 5.36895 pA/rtHz (at most 8.5) at ff code=7; 11 values from 5.1178 to 5.3689 | met |
| comp_code7 | Output change, output 0.4 to 1.6 V, at code 7 (project row) | at most 1% | 0.105849 % (at most 1) at ff code=7; 3 values from 0.061066 to 0.10585 | met |
| ratio_mismatch | Code 0 against a quarter of code 3, sigma of 30 samples, tt (stretch) | at most 1% | met on the schematic: 0.3097131 % (at most 1) at tt ratio_span=0, sigma of 30 samples | stretch, reported |
| model | Model against the transistors, -40 to 85 C | at most 3% | 0.0296 % (at most 3) at tt; 3 values from 0.0106 to 0.0296 | met |
| logic_bench | Failures in the sequencer's bench | none | 0 (at most 0) at tt | met |
| logic_reset | Unknown sequencer outputs after reset | none | 0 (at most 0) at tt | met |
| slack_setup | Setup slack of the routed sequencer, slow and fast | at least 0 ns | 77.2112 ns (at least 0) at tt | met |
| slack_hold | Hold slack of the routed sequencer, slow and fast | at least 0 ns | 0.2072 ns (at least 0) at tt | met |
| route | Routing violations of the sequencer | none | 0 (at most 0) at tt | met |

`signoff run signoff/oribias_skew.toml` in the same run, at the process skew corners (sf and fs,
85 C at 1.98 V with passives low and -40 C at 1.62 V with passives high), ended SIGNOFF
FAIL:

| Row | What | Limit | Worst figure | Status |
|---|---|---|---|---|
| iout | Each output current at 1.0 V | 12 to 28 uA | 17.2322 uA (at least 12, at most 28) at sf_cold; 4 values from 17.232 to 22.532 | met |
| startup_ramp | Each output after a 1 us and a 100 us VDDA ramp | 12 to 28 uA | 17.2322 uA (at least 12, at most 28) at sf_cold tramp=1e-06; 8 values from 17.232 to 22.532 | met |
| ramp_ready | Outputs at ready against final, VDDA ramp | at most 1% | 0.271332 % (at most 1) at sf_hot tramp=0.0001; 15 values from 0.0025021 to 0.27133 | met |
| stability | Phase margin of the reference loop | at least 60 deg | 74.2905 deg (at least 60) at sf_cold; 4 values from 74.29 to 76.268 | met |
| pd_margin | VDDA current in power-down, VCCD 0, 1.62, 1.98 V | at most 25 nA | 34.4496 nA (at most 25) at sf_cold vccd=0; 12 values from 1.1141 to 34.45, 1 outside | missed |
| ratio_err | Each output at every code against (code + 1)/4 of its code-3 value | at most 1% | 0.00630029 % (at most 1) at sf_hot; 4 values from 0.0016594 to 0.0063003 | met |
| off_current | Current of an output with oe low | at most 1 nA | 0.359567 nA (at most 1) at sf_hot; 4 values from 0.014739 to 0.35957 | met |

Planted faults in the same run:

| Fault | Configuration | Result |
|---|---|---|
| seq_bias_sync_kept_in_off | oribias | pass: caught by spec:logic_bench: 24 (at most 0) at tt |
| group_enables_swapped | oribias | pass: caught by spec:ratio_err: 77.1425 % (at most 1) at tt |
| header_tied_on | oribias | pass: caught by spec:pd_current: 8764.51 nA (at most 100) at ff vccd=0 |
| startup_enable_tied_high | oribias | fail: no item of spec:pd_current went from pass to fail |
| mirror4_three_fingers | oribias | pass: caught by spec:model: 25.0127 % (at most 3) at ss |
| layout_cascode_gate_on_vss | oribias_core | pass: caught by lvs:oribias_core: nfet_01v8: 71 in the layout, 70 in the schematic (parallel ones as one) |

`signoff run signoff/oribias_core.toml` in the same run ended SIGNOFF PASS:

| Check | Status | Result |
|---|---|---|
| drc | pass | no violation |
| lvs | pass | 169 devices and 28 ports match |
| pex | pass | 5736 fF and 0 resistors of wiring in build/signoff/oribias_core/netlists/oribias_core.spice |
| spec | pass | 19.1996 uA (at least 12, at most 28) at tt; 3 values from 19.2 to 19.805; tt, ss, ff |

CPU time of each bench in the same run, read from its run folders
(`scripts/bench_times.py build/signoff/oribias/spec 17` and the same for
`build/signoff/oribias_skew/spec`), also in units of W = 17 CPU-minutes:

| Bench | Runs | CPU-minutes | W | Longest run |
|---|---|---|---|---|
| wake | 3 | 131.6 | 7.74 | 2826 s |
| ramp | 6 | 23.5 | 1.38 | 269 s |
| pd | 9 | 15.2 | 0.89 | 108 s |
| mcstart | 60 | 12.5 | 0.74 | 16 s |
| comp | 6 | 10.6 | 0.63 | 301 s |
| ratio | 33 | 7.9 | 0.46 | 57 s |
| model | 3 | 7.8 | 0.46 | 161 s |
| match | 30 | 4.7 | 0.28 | 12 s |
| codewake | 2 | 3.5 | 0.21 | 105 s |
| noise | 6 | 1.6 | 0.10 | 23 s |
| line | 3 | 0.9 | 0.05 | 19 s |
| dc | 3 | 0.8 | 0.05 | 16 s |
| loop | 3 | 0.6 | 0.04 | 14 s |
| flow | 1 | 0.0 | 0.00 | 1 s |
| seq | 1 | 0.0 | 0.00 | 1 s |
| all | 169 | 221.2 | 13.01 | |

| Bench | Runs | CPU-minutes | W | Longest run |
|---|---|---|---|---|
| ramp | 8 | 33.9 | 2.00 | 299 s |
| pd | 12 | 22.5 | 1.32 | 142 s |
| ratio | 4 | 3.6 | 0.21 | 59 s |
| loop | 4 | 0.8 | 0.05 | 13 s |
| dc | 4 | 0.7 | 0.04 | 12 s |
| all | 32 | 61.6 | 3.62 | |

That run failed on one row: pd_margin at sf, -40 C, 1.62 V with VCCD off read 34.4 nA
against the project's 25 nA, a slow settling of the up-shifters' default state (design notes,
"Shifters slow to reach their default without VCCD"). The next commit adds the clear device
MNclr to oribias_ls. It was checked with the benches that it touches rather than with a
second whole CI run, all on the same machine: the pd bench of both configurations at all
seven corners read 1.08 to 7.03 nA (1.30 nA at sf, -40 C with VCCD off), and the reruns of
the other benches, listed in that design note, met every row. The skew corners and the supply dips in READY are
also tabled in the datasheet. The crossings of process, supply and temperature are recorded
in the design notes ("Crossing runs of the ratio revision"). signoff's notes say "on the
schematic" for every analog row, but the run folders hold the extracted core in their
cells.spice.

## Drawn core

The analog core `oribias_core` is drawn by `layout/oribias_core.tcl` in Magic, from the kit's
own device generators, and signed off on its own by `signoff/oribias_core.toml`. The script
places a row of group switches, the output array, one PMOS row and one row of small NMOS
devices, and wires them through met2 tracks between the rows and met1 spines beside them:

- the output array, in 5 um halves of the units: four bottom rows of nineteen places with a
  cascode row beside each in the same order. Each output's eight units (64 halves in all)
  and the bias branch's four halves fill seventeen places of a row, with a dummy at each end.
  The script gives the first two rows (unit `24` is output 2's group 4, `2u` its always-on
  unit, `R` the bias branch, `X` a dummy), and the other two are these turned about the
  array's centre:

      X 14 24 34 44 44 34 24 14 R 34 44 14 24 24 14 44 34 X
      X 32 42 12 22 2u 1u 4u 3u R 11 21 31 41 42 32 22 12 X

  The two halves of every unit are therefore point-symmetric about the centre, and every
  group, every output and the bias branch, which takes the centre column, have their
  centroids on it. The output gates share one vbn line, and the bias branch's gates have
  their own line to vbn_raw. A bottom row and its cascode row share the tracks between them,
  on which each output's line runs beside its own mid nodes, so no two outputs run side by
  side.
- the group switches in one row below the array: the sixteen NMOS switches MSN to VSS, then
  the sixteen PMOS switches MSP from vbc in an n-well of their own on VDDA. Each off line has
  one track below the row for both of its gates. The group lines (cu, c1, c2 and c4 of each
  mirror) join their cascode rows through spines at the left of the array, beside the mid
  nodes and the outputs.
- one PMOS row. It starts with the leg cascodes M5C and M6C on a common centroid
  (`5 6 6 5 5 6 6 5` between dummies), with the leg check's cascode M6CR beside them. M3 to
  M6 follow, interdigitated with dummies at the ends, M5 and M6 on a common centroid. The
  copies of their fingers (M9, M9B, M11 and M6R) come next, then the vpc diode MPC, the
  reference check's mirror (M16 and M17, sixteen interleaved 10/2 fingers on one gate) and
  its switch MDS, the header MHDR (pfet_01v8_hvt, twelve 10 um fingers) and the small PMOS
  devices of the detector's gate switch, the reference, the leg check and the start-up.
- the small NMOS devices of the reference, both checks, the vpc generator, cascode bias,
  filter switch and start-up in one row. MT sits beside M1 and the matched M14, M12 and M15
  (5/4 fingers, eight of them in M12) next to it, then the detector's mirror (M13 and M10),
  the leg check's MDR and MDR2, and the start-up group at the end.
- R_S and R_F as straight res_high_po bars joined by met1, a dummy bar at each end of each
  group, in the free space right of the array, where only static tracks pass over them on
  their way to the spines. Their straps run in met3 from heights that no track crosses. C_F
  is one MIM unit on the array's centre, and the start-up's CX sits over the small devices.

Every row has a tap strip on each side, tied to VSS (or VDDA in the PMOS wells). Every
low-Vt PMOS has its source on vddh, the header's drain, and its body on VDDA, so the whole
PMOS row shares one well. The power-down pull-ups MPU, MHD and MHL also have their sources on
vddh. M16 and M17 are the exception, since their sources sit on vdet behind MDS, whose gate
takes byp_ab from the track that already feeds MGP. vdet runs on a track of its own above the
row. vddh runs on the track next to the row and on a spine of its own.
The sources of every start-up and detector NMOS return on their own track and spine to the
port vss_su. The device sizes are in one table at the top of the script, and the rows are
placed from it. CD, the MOS capacitor that holds vbc, sits in the small NMOS row beside MPD,
and the track lists give vbc, vbn and vbn_raw only static neighbours (design notes,
"Release ring on the extracted core").

![oribias_core layout](doc/oribias_core_layout.png)

`make layout-png` redraws the picture from the GDS. In the CI run named under Results,
`signoff run signoff/oribias_core.toml` ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against build/core/oribias_core.spice | 169 devices and 28 ports match |
| Cell area | 94746 um2 (334.0 x 283.7 um) |
| Extracted wiring capacitance | 5736 fF |
| core_iout, each output at the end of a 5 us wake (benches/core.sp), extracted | 19.20 to 19.805 uA over tt, ss and ff (limit 12 to 28) |
| Layout fault, one cascode gate on VSS | caught by LVS |

The planted header fault ties MHDR's gate to VSS in the schematic and in the drawing, so the
extracted core carries it and LVS still matches. The header then stays on in power-down, and
pd_current must catch the microamps that the vpc diode and the legs draw. The older start-up
fault, MEN's gate on VDDA, no longer does harm behind the header, so it stays in the
configuration as a listed miss (design notes, "Start-up fault made harmless by the header").

The met1 spines at the right of the rows carry the logic nets, the off lines among them, at
their far side and the static bias nets next to vbn_raw and vbn, because the release of byp_ab once kicked C_F
through the spine beside vbn_raw (design notes, "Bypass release kicked through a spine").
The same holds between the rows: the gate tracks of the small NMOS row keep vbc between vb
and a, away from byp_a and byp_ab. The off lines are treated as logic lines too. They run
below the switch row, apart from vbc and the group lines above it.

The start-up's node x is labelled `xstartup_x`, the reference's vpc `xref_vpc` and the group
lines `xmirror1_cu` to `xmirror4_c4`, their names in the flat extraction, so that a bench can
probe them on any extracted core. To fit the generators, R_S became four 1.41 x 56.85 um
bars, R_F 40 bars of 0.35 x 99.2 um and C_F one 28.87 um MIM unit (design notes, "Resistor
heads at the kit's widths").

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
| iout1..iout4 | analog | 0.4 to 1.6 V | sink of 5 uA x (code + 1) each, 20 uA at code 3 |
| code1..code4 | input, 3 bits each | VCCD | output setting, taken while the macro is off |
| oe1..oe4 | input | VCCD | output enable, low turns the output off; taken while the macro is off |

## Real-number model

`model/oribias_model.sv` stands for the macro in a chip's simulations. It runs the
sequencer's own RTL against `model/oribias_core_model.sv`, whose four outputs are `real`
currents in amperes, so the wake-up timing is the logic's. Its parameters are fitted to the
drawn core at one corner by the model bench, which writes `oribias_params.txt` in its run
folder:

    make model-params CORNER=ss      # build/model/ss/spec/model/ss/oribias_params.txt

A chip testbench instantiates the model with the temperature and VDDA as `real` inputs,

    oribias_model bias (.clk, .rst_n, .en, .code1(3'd3), .code2(3'd3), .code3(3'd3),
                        .code4(3'd3), .oe1(1'b1), .oe2(1'b1), .oe3(1'b1), .oe4(1'b0),
                        .temp_c(-40.0), .vdda(1.62), .ready,
                        .iout1(i_lna), .iout2(i_mixer_i), .iout3(i_mixer_q), .iout4(i_spare));

compiles it with `rtl/oribias_seq.sv`, `model/oribias_core_model.sv` and
`model/oribias_model.sv`, and names the parameters and their corner at run time:

    vvp -n chip_tb.vvp +oribias_params=build/model/ss/spec/model/ss/oribias_params.txt +oribias_corner=ss

Each output carries oe (code + 1)/4 of the fitted code-3 current, and the code and oe are
taken through the sequencer's own latches, so a change reaches the outputs at the next
wake. A group line that is unknown at a wake, from an undriven code or oe, counts as off
and the model prints a warning. The model stops with a fatal error if the file is missing,
holds a line that it cannot read, lacks a parameter or was fitted at another corner. The
model bench compares it with the transistors over -40 to 85 C at every corner, with the
outputs at codes 0, 3 and 7 (model row, limit 3%).

## Sequencer

`rtl/oribias_seq.sv` is synthesised by `make seq` onto sky130_fd_sc_hd, and `make flow`
places and routes it with the kit's OpenROAD flow in build/flow (design notes, "Sequencer
flow run" and "Ratio latches in the flow"). Sixteen latches take code and oe while pd is
high and hold them from the clock edge at which pd falls, two to three edges after en
rises. A change made four or more cycles after en rises therefore waits for the next
power-down, and code and oe should change only while en is low, at least two cycles before
it rises (design review R53). The written SPICE subcircuit names the code bits code1_0 to
code4_2. The seq bench (`benches/seq/run.sh`) runs its self-checking testbench around the
core model and its reset test, the latter on the RTL and on the synthesised netlist with the
kit's functional cell models.

## Commands

The main job, the wake-up bench at the typical corner (it prints the four output currents
when ready rises, the settling time, the output error at ready and the time of each event,
for each of three bursts; about 45 minutes on one core of this machine):

    make build && signoff sim signoff/oribias.toml wake --corner tt

The tests:

    make test

Records too long for CI (output current from -40 to 85 C with the model beside the
transistors, one wake, the noise spectrum, the compliance curve and the gate filter's time
constant at the three corners, and the supply dips in READY at the corners of both
sign-off configurations) and the datasheet's plots from them. The plots need Debian's
python3-matplotlib:

    make records && make datasheet-plots

The datasheet's tables and its plot of current against code come from a CI run's folders
(CLONE is the clone that ran `bash .ci/run`), and its dip table from the records:

    python3 scripts/datasheet_table.py CLONE DATE COMMIT > doc/datasheet_table.inc
    python3 scripts/datasheet_plots.py codes CLONE doc COMMIT DATE
    python3 scripts/datasheet_table.py dips build/records DATE COMMIT > doc/datasheet_dips.inc

The crossings of process, supply and temperature (the five wakes take about 45 minutes
each), the schematic pictures and the check of the schematics' netlists against
their drawings before the redraw (design review R18):

    make crossings
    make schematic-png schematic-check

CI runs `bash .ci/run`, which builds everything from source, runs `make test`, prints
`signoff/pending` and then runs `signoff run` on every configuration in `signoff/`, so that
its last line is the verdict. `signoff/oribias_skew.toml` holds the process skew corners (sf
and fs, hot at the top of the supply and cold at its bottom) with the project's rows on
start-up, ready on a supply ramp, the output current, the loop and power-down.

## CI time

W, one wake run at tt of commit 39f38cf, is 17.0 CPU-minutes on this machine (8 cores of an
AMD EPYC, lscpu's model name "AMD EPYC"), measured in a worktree of that commit with
`signoff sim signoff/oribias.toml wake --corner tt` under `/usr/bin/time -v` (1013 s of
user time). Budgets are counted in W (design review R47): the benches of every configuration
together at most 7.5 W, and CI at most 2 W of wall time on 8 cores.

`bash .ci/run` on a clean clone of commit a920b34, with `../shared` beside it,
PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin and an empty HOME, on
2026-12-26, took 65 min 58 s of wall time (3.9 W) and 303.6 CPU-minutes (18218 s of user
time and 259 s of system time). Its benches took 221.2 CPU-minutes in
`signoff/oribias.toml` and 61.6 in `signoff/oribias_skew.toml`, 282.8 in all, 16.6 W
(tables under Results). Both budgets are missed, by about twice, and stand in
`signoff/pending`:

- One wake run on the ratio core takes about 2.6 W, against the 1.6 W that design review R50
  expected: 2664 s of user time alone at tt, and 44 minutes a run under the load of CI,
  which sets the wall time. Nearly all of it is spent in the three clocked windows (design
  notes, "Wake bench time"), where every cycle before ready is needed. The cycles after
  ready are cut, which saves about a tenth.
- Every bench on the extracted core costs two to five times its old time, because the core,
  its shifters and their parasitics grew (design notes, "Bench time of the ratio
  revision"). The ramp bench takes 1.4 W in `signoff/oribias.toml` and 2.0 W at the skew
  corners, and pd 0.9 and 1.3 W.
- The supply dips left CI (R46). Under `make records` their seven runs took 125 minutes of
  run time, measured at low priority beside other runs, so that figure is not a CPU time.

`signoff run signoff/oribias_core.toml` took under a minute, and `make build` with the flow
and the layout about 4 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by `make netlists` with the kit's xschemrc |
| `netlist/` | the hand-written levels above them, `oribias_core` and `oribias` |
| `rtl/` | the sequencer and its Yosys script; `make seq` writes its kit-cell SPICE netlist |
| `model/` | the real-number model of the core and of the macro |
| `flow/` | the sequencer's OpenROAD flow set-up, its constraints and its timing check |
| `layout/` | the Magic Tcl script that draws the core `oribias_core`; `make layout` writes its GDS to build/layout |
| `benches/` | ngspice decks, one a bench, the restart script of the static benches, the model bench and the sequencer's testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | the Yosys-to-SPICE netlist writer, the flow report reader, the netlist comparison, the writers of the README's and datasheet's tables and bench times, and the picture writers |
| `sweeps/` | the crossings that `make crossings` runs and the records that `make records` runs, outside CI |
| `doc/` | the datasheet, the design review table, the design notes, the attempts on unmet rows and the pictures |
| `tests/` | tests of the project's scripts, their inputs and the planted faults |
