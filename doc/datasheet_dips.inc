.. Written by scripts/datasheet_table.py dips from the make records run of commit 13ef5b8 (2026-12-26).

Largest output error while ready is high, from a 20 us VDDA dip in READY to 440 us after it (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Dip to 1.5 V (%)
     - Dip to 1.2 V (%)
   * - tt
     - 0.41
     - 3.35
   * - ss
     - 0.19
     - 62.73
   * - ff
     - 0.61
     - 1.72
   * - sf_hot
     - 0.59
     - 2.40
   * - fs_hot
     - 0.62
     - 3.83
   * - sf_cold
     - 0.19
     - 67.73
   * - fs_cold
     - 0.20
     - 8.33
