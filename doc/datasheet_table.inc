.. Written by scripts/datasheet_table.py from the CI run of commit a920b34 (2026-12-26).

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
     - 0.061
     - 0.061
     - 0.106
     - %
     - extracted core
   * - Output noise
     - 100 kHz
     - 3.17
     - 3.26
     - 3.41
     - pA/rtHz
     - extracted core
   * - Settling time
     - from en, to 1%, every burst
     - 1.83
     - 1.98
     - 2.05
     - us
     - extracted core
   * - ready after en
     - every burst
     - 3.55
     - 3.81
     - 4.03
     - us
     - extracted core
   * - Output error at ready
     - against the settled value
     - 0.000
     - 0.018
     - 0.036
     - %
     - extracted core
   * - Output error at ready, supply ramp
     - VDDA from 0 in 100 us, en high
     - 0.000
     - 0.117
     - 0.357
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
     - 74.7
     - 75.1
     - 75.9
     - deg
     - extracted core
   * - Power-down VDDA current
     - VCCD 0, 1.62 and 1.98 V
     - 1.3
     - 3.8
     - 6.6
     - nA
     - extracted core
   * - Power-down VCCD current
     - ff, 85 C, VCCD 1.62 and 1.98 V, clock stopped
     - 7.2
     - 9.3
     - 11.4
     - nA
     - schematic kit cells
   * - Model error
     - -40 to 85 C, against the whole circuit
     - 0.011
     - 0.030
     - 0.030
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
     - 0.305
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
     - 0.271
     - 0.161
     - 0.037
     - 0.160
     - %
   * - Output error at ready, 1 us ramp
     - 0.010
     - 0.021
     - 0.014
     - 0.006
     - %
   * - Reference loop phase margin
     - 76.3
     - 75.4
     - 74.3
     - 74.4
     - deg
   * - Power-down VDDA current, worst VCCD case
     - 7.4
     - 7.1
     - 34.4
     - 3.1
     - nA

Output current at each code, every output enabled, woken with the bypass closed (ratio bench, extracted core, uA over the four outputs):

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal (uA)
     - tt
     - ss
     - ff
   * - 0
     - 5
     - 4.81
     - 4.82
     - 4.96
   * - 1
     - 10
     - 9.61
     - 9.64
     - 9.92
   * - 2
     - 15
     - 14.42
     - 14.45
     - 14.88
   * - 3
     - 20
     - 19.23
     - 19.27
     - 19.84
   * - 4
     - 25
     - 24.03
     - 24.09
     - 24.80
   * - 5
     - 30
     - 28.84
     - 28.91
     - 29.75
   * - 6
     - 35
     - 33.64
     - 33.72
     - 34.71
   * - 7
     - 40
     - 38.45
     - 38.54
     - 39.67
