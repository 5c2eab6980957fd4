.. Written by scripts/datasheet_table.py from the CI run of commit 211681a (2026-12-26).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output current
     - each output at 1.0 V
     - 19.22
     - 19.22
     - 19.82
     - uA
     - extracted core
   * - Output current at ready
     - whole circuit, each output, every burst
     - 19.22
     - 19.22
     - 19.82
     - uA
     - extracted core
   * - Line regulation
     - VDDA 1.62 to 1.98 V
     - 0.22
     - 0.23
     - 0.27
     - %
     - extracted core
   * - Compliance
     - output 0.4 to 1.6 V against 1.0 V
     - 0.056
     - 0.058
     - 0.103
     - %
     - extracted core
   * - Output noise
     - 100 kHz
     - 3.17
     - 3.28
     - 3.46
     - pA/rtHz
     - extracted core
   * - Settling time
     - from en, to 1%, every burst
     - 1.86
     - 2.17
     - 2.39
     - us
     - extracted core
   * - ready after en
     - every burst
     - 3.55
     - 3.81
     - 3.95
     - us
     - extracted core
   * - Output error at ready
     - against the settled value
     - 0.008
     - 0.010
     - 0.046
     - %
     - extracted core
   * - Output error at ready, supply ramp
     - VDDA from 0 in 100 us, en high
     - 0.007
     - 0.117
     - 0.351
     - %
     - extracted core
   * - Active VDDA current
     - output currents excluded
     - 40.3
     - 40.3
     - 41.5
     - uA
     - extracted core
   * - Start-up and detector current
     - steady state
     - 0.022
     - 0.044
     - 4.234
     - nA
     - extracted core
   * - Phase margin
     - reference loop
     - 75.0
     - 75.5
     - 76.2
     - deg
     - extracted core
   * - Power-down VDDA current
     - VCCD 0, 1.62 and 1.98 V
     - 1.0
     - 2.8
     - 4.5
     - nA
     - extracted core
   * - Power-down VCCD current
     - ff, 85 C, VCCD 1.62 and 1.98 V, clock stopped
     - 3.6
     - 4.6
     - 5.7
     - nA
     - schematic kit cells
   * - Model error
     - -40 to 85 C, against the whole circuit
     - 0.009
     - 0.028
     - 0.039
     - %
     - model
   * - ready after en, model
     - sequencer RTL
     - 3.53
     - 3.63
     - 3.93
     - us
     - model
   * - ready after en, transistors
     - sequencer RTL under d_cosim
     - 3.78
     - 3.88
     - 4.18
     - us
     - extracted core
   * - Output mismatch
     - sigma of (I1 - I4) over the mean, 30 samples, tt
     -
     - 0.243
     -
     - %
     - extracted core

At the process skew corners (extracted core, worst value at each):

.. list-table::
   :header-rows: 1

   * - Parameter
     - sf, 85 C, 1.98 V
     - fs, 85 C, 1.98 V
     - sf, -40 C, 1.62 V
     - fs, -40 C, 1.62 V
     - Unit
   * - Output current at 1.0 V
     - 19.44 to 19.44
     - 22.53 to 22.53
     - 17.23 to 17.23
     - 19.58 to 19.58
     - uA
   * - Output error at ready, 100 us ramp
     - 0.263
     - 0.153
     - 0.034
     - 0.152
     - %
   * - Output error at ready, 1 us ramp
     - 0.024
     - 0.034
     - 0.021
     - 0.010
     - %
   * - Reference loop phase margin
     - 76.6
     - 75.8
     - 74.7
     - 74.7
     - deg
   * - Power-down VDDA current, worst VCCD case
     - 4.4
     - 5.2
     - 5.9
     - 2.8
     - nA

Largest output error while ready is high, from a 20 us VDDA dip in READY to 440 us after it (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Dip to 1.5 V (%)
     - Dip to 1.2 V (%)
   * - tt
     - 0.36
     - 3.28
   * - ss
     - 0.16
     - 60.52
   * - ff
     - 0.57
     - 1.70
   * - sf_hot
     - 0.55
     - 2.42
   * - fs_hot
     - 0.58
     - 3.84
   * - sf_cold
     - 0.16
     - 66.36
   * - fs_cold
     - 0.18
     - 7.93
