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

RESULTS_TABLE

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
when ready rises, the settling time and the time of each event):

    make build && signoff sim signoff/oribias.toml wake --corner tt

The tests:

    make test

CI runs `bash .ci/run`, which builds everything from source, runs `make test`, prints
`signoff/pending` and then runs `signoff run` on every configuration in `signoff/`, so that
its last line is the verdict.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by `make netlists` with the kit's xschemrc |
| `netlist/` | the hand-written levels above them, `oribias_core` and `oribias` |
| `rtl/` | the sequencer and its Yosys script; `make seq` writes its kit-cell SPICE netlist |
| `benches/` | ngspice decks, one a bench, and the restart script of the static benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
| `tests/` | tests of the project's scripts, their inputs and the planted faults |
