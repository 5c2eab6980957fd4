oribias datasheet
=================

oribias sinks four 20 uA bias currents for a receiver's LNA and mixer on SKY130. A
bootstrapped, self-biased threshold-voltage reference sets one current as VGS/R_S with a
res_high_po resistor and mirrors it back into its own reference branch. A wide-swing
cascode generator turns that current into two gate voltages, and four cascoded NMOS mirrors
copy it to the outputs through an RC gate filter (about 4 MOhm against the mirrors' gates and
1.7 pF of MIM). Each output is built from eight 5 uA units, of which an output setting and
an enable choose how many conduct. A sequencer on sky130_fd_sc_hd, on its own logic supply
and clocked at 10 MHz, powers the core down between receive bursts. On wake-up it closes the filter's bypass switch until the reference
reports that it runs, releases the bypass after a fixed count and raises ready once the
outputs have settled. The reference's legs are cascoded and sit, with every low-Vt PMOS,
behind a high-Vt header that is off in power-down. The reference reports that it runs only
once its own headroom and its legs' headroom are both checked, so ready comes with the
outputs within 1% of their final value even on a slow supply ramp, at every process corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 1.62 to 1.98 V
     - analog supply
   * - VCCD
     - supply
     - 0 or 1.62 to 1.98 V
     - logic supply, independent of VDDA
   * - VSS
     - ground
     -
     - common ground
   * - clk
     - input
     - VCCD
     - 10 MHz sequencer clock
   * - rst_n
     - input
     - VCCD
     - asynchronous reset, active low
   * - en
     - input
     - VCCD
     - bias request, asynchronous to clk
   * - ready
     - output
     - VCCD
     - outputs settled to 1%
   * - iout1 to iout4
     - analog
     - 0.4 to 1.6 V
     - sink of 5 uA x (code + 1) each, 20 uA at code 3
   * - code1 to code4
     - input, 3 bits each
     - VCCD
     - output setting, taken while the macro is off
   * - oe1 to oe4
     - input
     - VCCD
     - output enable, low turns the output off; taken while the macro is off

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 1.62
     - 1.8
     - 1.98
     - V
   * - VCCD, when on
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - clk frequency
     -
     - 10
     -
     - MHz
   * - Output pin voltage
     - 0.4
     -
     - 1.6
     - V

code and oe must change only while en is low, at least two clock cycles before en rises.
Sixteen latches take them while the macro is off and hold them from the clock edge at which
pd falls, two to three edges after en rises, so a change made later waits for the next
burst. Each output is built from eight units of 5 uA: one unit conducts whenever oe is
high, and groups of one, two and four units follow the three code bits. A group is switched
at its cascode gates, and only while the core is powered down, because switching it in a
running core would kick every output through the shared gate lines.

VCCD may be absent while VDDA is up, and the core then stays in power-down with every group
off. Each output is
meant for a bias input of about 1 kOhm and 1 pF, which is the load in every testbench.

Electrical characteristics
--------------------------

Every figure below comes from the CI run named in the table's first line, at the
specification's three corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high) and ff (1.98 V, 85 C, low). Min and max are taken over the corners and over
every output and burst, and typ is the mean at tt (or the mean at the one corner where a
row is run). In the supply-ramp and power-down rows typ is the mean over the three corners
and every supply case, and at tt the 100 us ramp with VCCD already up reads 0.357%.
"Extracted core" means the drawn core as extracted from its layout, with the
level shifters and the sequencer's kit cells as schematic netlists around it.

.. include:: datasheet_table.inc

After that run the up-shifter gained the device MNclr, which clears its input stage once
its default takes over without VCCD (design notes, "Shifters slow to reach their default
without VCCD"). The pd bench on the changed design read 1.08 to 7.03 nA of VDDA current in
power-down over the three corners and the four skew corners, against 34.4 nA at sf, -40 C
with VCCD off in the run above.

Output current against code at the three corners, from the same run:

.. image:: datasheet_codes.png

Supply dips in READY come from ``make records`` (the dip record at the corners of both
sign-off configurations), not from the CI run:

.. include:: datasheet_dips.inc

Output current over temperature
-------------------------------

The output current falls by about 0.16% per kelvin at every process corner, with the
supply held at the corner's value. The plot comes from ``make records`` on commit 5fa4495,
before the supply-proof revision, in which the model, fitted to the drawn core at -40, 27
and 85 C and both supply ends, came within 0.034% of the transistors at tt, 0.074% at ss and
0.046% at ff, at eleven temperatures from -40 to 85 C. The transistors' output ranged from
16.02 uA (ss, 85 C) to 24.78 uA (ff, -40 C). The records have not been redone since. The
revision moved the output current at the three corners by under 2% (19.54 to 20.17 uA
before, the table above now), and the model row of every CI run still compares the model
with the transistors over -40 to 85 C.

.. image:: datasheet_temperature.png

Wake-up timing
--------------

en is synchronised by two flops, and pd falls on the next clock edge. The reference then
starts and raises bias_ok after t_start, which the model bench fits at 0.18 us at ff,
0.27 us at tt and 0.55 us at ss on the drawn core (the CI run named under Electrical
characteristics). bias_ok is synchronised too, the bypass stays closed for 25 more cycles,
and ready rises 5 cycles after its release. The settling time and the time from en to
ready over the corners are in the table above.

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edges after the previous event
   * - pd falls
     - 2 after en is first sampled high
   * - bias_ok seen
     - t_start later, then 2
   * - byp falls (bypass released)
     - 26 after bias_ok is first sampled high
   * - ready rises
     - 5 after the release

bias_ok falling in any state closes the bypass again and restarts the count, and en low or
reset returns the macro to power-down in the next cycle. If the reference never starts,
ready never rises. The plot shows one wake at tt, the whole circuit with the sequencer's RTL
beside the real-number model.

.. image:: datasheet_wake.png

Noise and compliance
--------------------

Both plots come from ``make records`` on commit 5fa4495, before the supply-proof revision,
with output 1 of the extracted core, and have not been redone since. The noise at 100 kHz read 3.31 pA/rtHz at tt, 3.19 at ss and 3.48 at ff, and flicker
noise takes over below about 30 kHz (51 to 54 pA/rtHz at 1 kHz). Each output keeps its
current to within 0.09% from 0.4 to 1.6 V and holds it down to about 0.3 V.

.. image:: datasheet_noise.png

.. image:: datasheet_compliance.png

Layout
------

The core is drawn in Magic from the kit's own device generators (94746 um2, 334.0 um by
283.7 um), with the 64 output halves and the bias branch's four in one common-centroid array,
each unit's two halves point-symmetric about its centre, and C_F over it.

.. image:: oribias_core_layout.png

Real-number model
-----------------

``model/oribias_model.sv`` stands for the whole macro in a chip's simulations: the
sequencer's own RTL drives ``model/oribias_core_model.sv``, whose outputs are ``real``
currents in amperes,

   I(T, VDDA) = I0 (1 + a1 (T - 27) + a2 (T - 27)^2)(1 + s (VDDA - 1.8)),

the code-3 current, of which output k carries oe_k (code_k + 1)/4 through the sequencer's
own latches. It is zero in power-down, with bias_ok rising t_start after pd falls
and the outputs rising with time constant tau from t_lag after bias_ok. Temperature and
VDDA are ``real`` inputs. The parameters are fitted to the drawn core at one corner by
``make model-params CORNER=tt`` (or ss, ff), which writes ``oribias_params.txt`` in its run
folder. The model refuses to run without that file, with a line it cannot read, or with a
file of another corner.

Known limitations
-----------------

- The run flag watches the supply only while the bypass is closed. A VDDA dip in READY
  therefore leaves ready high, and the outputs follow the dip. The dip table under
  Electrical characteristics gives the worst output error for a 20 us dip to 1.5 V and to
  1.2 V at every corner. Of those two levels, 1.5 V is the deepest dip after which every
  output stays within 1% while ready is high.
- On a 100 us VDDA ramp with en already high, the outputs at the rise of ready lie within 1%
  of their final value at every process corner (second table), but on supply ramps slower
  than 100 us the figure has not been run.
- At ss, -40 C with low resistors the cascoded legs move the outputs by 0.31% over the
  supply range (crossing run, design notes), against 0.27% at most at the locked corners.
- The fast timing corner of the sequencer is the kit's 1.95 V view, 30 mV below the top of
  the logic supply.
- At code 0 the bypass release kicks the outputs by up to about 1% for a few nanoseconds at
  ss. In the CI run above the settling time at code 0 read the release time, 3.70 us, and
  2.22 us after the shifter change (design notes, "Release kick at code 0"). ready comes
  with the outputs within 0.04% of their final value either way.
- At the crossings of process, supply and temperature (design notes) the wake-up was last
  run on the build before the output settings. The static benches and the ratio bench were
  run there on this build.
