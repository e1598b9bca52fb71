Design review
=============

The plan was reviewed by reading and arithmetic before design work began, and a second reading of the plan and the specification added four cases. Each finding below worked a concrete case through the plan. The table gives the failing case, its severity, the fix, and the test or run that now covers it. Where the cover is not built yet, the entry says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 mV VDD edge reaches OUT almost whole through Cc, and against a fixed VCM the comparator sees about 12 mV at the next strobe, so mid-scale reads 5 to 12 LSB low when a rising edge lands on a strobe.
     - serious
     - The comparator's reference input is the summing node INN, with C_int's top plate on INN, so only C_INN / C_int of the step (at most 1.5%) is differential. The comparator is budgeted for a 50 mV step on both inputs and VDD at the strobe.
     - ``supply_ripple`` at four phases and three corners, and the ripple bench's ``ripple_at_strobe_mv``, OUT less INN at the first strobe after the ripple edge next to the mid-scale crossing, less the same in the clean frame.
   * - R2
     - Against a fixed VCM the code moves 1.37 LSB per mV of OTA offset at 0.25 of full scale, so 3 sigma of offset reaches 4.65 LSB before systematic error.
     - moderate
     - With the INN reference the OTA offset leaves the threshold and only its input-current effect stays (0.64 LSB/mV). The mirror loads are long and wide.
     - ``conversion_mismatch`` (30 fixed-seed samples at tt).
   * - R3
     - S_in conducts near 1.1 to 1.4 V and S_ref at 0.5 V, so their Ron differ and add unequally to R_int, up to 0.84 LSB at code 192 with 20 kOhm switches.
     - moderate
     - Separate sizes for S_in and S_ref, with the two Ron values within 2 kOhm of each other at every corner. S_in is two switch units and S_ref one. The switch bench gives a largest difference of 0.88 kOhm at ss_cold, and 1.29 kOhm at ss and 125 C.
     - ``conversion_typical`` and ``conversion_corners`` at 0.75 of full scale, and the Ron figures of the switch bench over the input range.
   * - R4
     - After an under-range frame C_int holds about -0.55 V, and two 20 kOhm reset switches leave 2 mV after 20 clocks, so the next frame trips 1.9 clocks early at ss_cold.
     - moderate
     - S_rst1 and S_rst2 at most 10 kOhm each at ss_cold, so the residue is below 10 uV. S_rst2 takes two switch units, because one unit peaks at 12.6 kOhm near 0.8 V. The switch bench gives 5.1 kOhm for S_rst1 and at most 6.35 kOhm for S_rst2 at ss_cold.
     - ``make range``, outside CI: an under-range frame (VIN = 0 V) reads 0 with ``udf`` and the next mid-scale frame reads 128 at ss_cold.
   * - R5
     - The code register is written at clock 0 of the next frame, so a bench that stops after exactly one frame reads the reset value.
     - moderate
     - The conversion bench runs past the next frame's clock 0 and reads the code at the end of the ``valid`` pulse. Supply current is averaged over the converted frame only.
     - ``conversion_typical`` and the measure tests in ``tests/cases``.
   * - R6
     - OUT lags the ideal ramp by about 42 ns, 0.17 LSB late at 0.75 of full scale against a fixed VCM.
     - moderate
     - The comparator sees the voltage on C_int itself through the INN reference, which does not lag.
     - ``conversion_typical``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ripple period is four clocks, but one sweep over one clock period meets only one of the four alignments of ripple edges to strobes. At the 125 ns point the strobe next to the crossing may see no edge at all, while on silicon the alignment moves one clock each frame.
     - serious
     - The ripple bench converts one clean frame and then one rippled frame. The 125 ns point is also run one, two and three clocks later, the alignments that the next three frames meet on silicon, and a further point puts each ripple edge so that it ends 5 ns before a strobe. Every 62.5 ns of the ripple period is run outside CI.
     - ``supply_ripple``, ``supply_ripple_alignment`` (375, 625 and 875 ns, every corner), ``supply_ripple_edge_before_strobe`` (115 ns, tt and ss_cold), and ``make ripple-sweep``.
   * - S2
     - The ripple budget (0.75 mV from INN capacitance and 0.5 mV from the comparator) is 1.36 LSB of ramp at ss_cold, but a part whose crossing lies 0.4 clock before a strobe has only 1 LSB of margin, so a shift of 2 is possible.
     - moderate
     - The two ripple terms are to be held together to 0.9 mV, one clock of ramp at ss_cold. The split between INN capacitance and comparator is not measured separately yet, so the fix is judged on the whole converter with the crossing moved off the midpoint between strobes.
     - ``supply_ripple_offset``, the ripple bench with VIN 0.4 LSB below mid-scale.
   * - S3
     - ngspice drops the tc1 of res_xhigh_po, so no simulated conversion takes OUT below 0.65 V, while silicon at full scale and 125 C reaches 0.38 V. One DC gain at an unstated output level would hide an output stage that leaves saturation at 0.5 V.
     - moderate
     - The OTA bench prints the DC gain at OUT of 0.35, 0.6, 0.85 and 1.1 V, and each value is judged.
     - ``ota_gain``. Scaling R_int by its tc1 in the conversion benches is not built yet.
   * - S4
     - The VIN port asked for at least 1 kOhm of source resistance but set no maximum. Source resistance adds to R_int in INTEGRATE only, so a 100 kOhm divider reads 188 for 192.
     - moderate
     - The port table sets a maximum of 5 kOhm (0.2 LSB at code 192) and asks for a buffer above it.
     - The port table in the README.
