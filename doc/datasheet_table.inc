.. Written by scripts/datasheet_table.py from the CI run of commit d3f9123 (2026-12-25).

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
     - 19.54
     - 19.54
     - 20.17
     - uA
     - extracted core
   * - Output current at ready
     - whole circuit, each output, every burst
     - 19.54
     - 19.54
     - 20.14
     - uA
     - extracted core
   * - Line regulation
     - VDDA 1.62 to 1.98 V
     - 1.02
     - 1.17
     - 1.43
     - %
     - extracted core
   * - Compliance
     - output 0.4 to 1.6 V against 1.0 V
     - 0.057
     - 0.059
     - 0.090
     - %
     - extracted core
   * - Output noise
     - 100 kHz
     - 3.19
     - 3.31
     - 3.48
     - pA/rtHz
     - extracted core
   * - Settling time
     - from en, to 1%, every burst
     - 3.34
     - 3.45
     - 3.66
     - us
     - extracted core
   * - ready after en
     - every burst
     - 3.83
     - 3.94
     - 4.15
     - us
     - extracted core
   * - Output error at ready
     - against the settled value
     - 0.007
     - 0.008
     - 0.181
     - %
     - extracted core
   * - Active VDDA current
     - output currents excluded
     - 38.8
     - 38.8
     - 40.0
     - uA
     - extracted core
   * - Start-up and detector current
     - steady state
     - 0.006
     - 0.018
     - 2.947
     - nA
     - extracted core
   * - Phase margin
     - reference loop
     - 81.7
     - 81.8
     - 82.3
     - deg
     - extracted core
   * - Power-down VDDA current
     - ff, 85 C, VCCD 0, 1.62 and 1.98 V
     - 23.5
     - 23.6
     - 23.7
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
     - 0.032
     - 0.032
     - 0.164
     - %
     - model
   * - ready after en, model
     - sequencer RTL
     - 3.83
     - 3.93
     - 4.13
     - us
     - model
   * - ready after en, transistors
     - sequencer RTL under d_cosim
     - 3.88
     - 3.98
     - 4.28
     - us
     - extracted core
   * - Output mismatch
     - sigma of (I1 - I4) over the mean, 30 samples, tt
     -
     - 0.333
     -
     - %
     - extracted core
