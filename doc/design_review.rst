Design review
=============

The plan was reviewed by reading and arithmetic before design work began, and a second reading of the plan and the specification added four cases. A review of the first circuit, with its netlists, benches and waveforms, added five more, and reviews of the drawn core and of the offset-cancellation plan added eleven. Each finding below worked a concrete case through the plan. The table gives the failing case, its severity, the fix, and the test or run that now covers it. Where the cover is not built yet, the entry says so and the item stands in ``signoff/pending``.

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
     - ngspice drops the temperature coefficient of res_xhigh_po (tc1 of -2.47e-3 per kelvin at 2000 Ohm/sq, with tc2 of 2.7e-6), so no simulated conversion at the three rows' points takes OUT below 0.65 V, while silicon at 0.98 of full scale at ff_hot reaches about 0.41 V. One DC gain at an unstated output level would hide an output stage that leaves saturation at 0.5 V.
     - moderate
     - The OTA bench prints the DC gain at OUT of 0.35, 0.6, 0.85 and 1.1 V, and each value is judged. A conversion at 0.98 of full scale at ff_hot takes OUT to 0.54 V in simulation.
     - ``ota_gain`` and ``conversion_full_scale_hot``. No conversion covers OUT from 0.54 V down to 0.41 V. The real-number model is to carry the coefficient.
   * - S4
     - The VIN port asked for at least 1 kOhm of source resistance but set no maximum. Source resistance adds to R_int in INTEGRATE only, so a 100 kOhm divider reads 188 for 192.
     - moderate
     - The port table sets a maximum of 5 kOhm (0.2 LSB at code 192) and asks for a buffer above it.
     - The port table in the README.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The comparator and switch benches ran in no row, so an edit that broke the Ron difference, the reset Ron, the leakage, the offset, the step error or the kickback passed CI unless it moved a code at 0.25, 0.5 or 0.75 of full scale. R3 and R4 named those figures as their cover.
     - moderate
     - Project rows hold each figure to the plan's budget at every corner: Ron difference at most 2 kOhm, reset Ron at most 10 kOhm at the three levels and over the 10 mV sweep, leakage at most 50 pA into INN and 50 pA into X (half of the 100 pA budget each), comparator threshold within 0.2 mV, step error at most 0.5 mV, kickback at most 2 fC and decision delay at most 60 ns.
     - ``switch_ron_difference``, ``switch_ron_reset``, ``switch_ron_reset_sweep``, ``switch_leakage_inn``, ``switch_leakage_x``, ``comparator_offset``, ``comparator_step_error``, ``comparator_kickback`` and ``comparator_delay``.
   * - C2
     - The comparator bench fed its block an ideal 4 uA, while IBCMP is 2.84 uA at ss_cold and 5.7 uA at ff_hot, so the ss_cold decision times were measured with 40% more current than the design has.
     - minor
     - The bench biases the comparator from the core's own IBCMP, with the core following VCM as in the converter. The comparator's supply current no longer counts its bias input, which the core draws.
     - The comparator rows of C1, every corner.
   * - C3
     - The temperature coefficient of R_int behind S3 was read from the first term of the kit's formula, -1.47e-3 per kelvin, where the whole term gives -2.47e-3. Silicon's swing at full scale and ff_hot takes OUT to about 0.41 V, against 0.54 V simulated.
     - minor
     - The figure is corrected in S3 and in the design note on R_int's temperature coefficient, and a conversion at 0.98 of full scale runs at ff_hot. ``ota_gain`` holds the gain down to OUT of 0.35 V.
     - ``conversion_full_scale_hot`` and ``ota_gain``. The real-number model scales R_int by the body's coefficients at each corner, so ``inl`` covers the wider swing at ff_hot over every code.
   * - C4
     - The conversion_mismatch row passed with -3 to +4 LSB and a sigma of 1.76 LSB, so 3 sigma was 5.3 LSB against the limit of 5, where the plan budgeted 1.2 LSB.
     - moderate
     - The OTA's and the comparator's offsets were measured apart over the same 30 seeds, outside CI. The OTA exceeds its 0.8 mV budget and carries the excess over the plan, while the comparator carries the larger share within its budget (the design note on the offset split). No device was resized, and the auto-zero mode is the structural fix.
     - ``conversion_mismatch`` and ``make mismatch-split``.
   * - C5
     - The OTA bench loaded OUT with one 4/0.5 um gate in place of the comparator, with only 5 deg of phase margin above the limit at ff_hot.
     - minor
     - Each loop of the OTA bench drives an ``oleslope_comparator`` biased from its own core's IBCMP, with its INN on the summing node.
     - ``ota_phase_margin`` and ``ota_gain``.


The first review left the sequences of ``en`` and ``rst_n`` in the middle of a frame to the designers. The self-checking sequencer bench around the model now drops and raises ``en`` and asserts ``rst_n`` in the middle of a frame, and checks every code, flag, ``valid`` pulse and switch phase against the frame schedule (``logic_bench``).

Crossing runs
-------------

The shortest bench of each block ran at the crossings of the specification's ranges (the design note on crossing corners) on the drawn core, and found two plan budgets that the drawing had lost. No row failed there before the choppers. The rerun with the choppers found X3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Drawn in 4 um fingers, the bias mirror took a model bin with a higher output conductance, and the reference line change rose from 1.34% to 1.49% at ss_cold and to 1.76% at ss, 1.62 V, 125 C with low passives.
     - minor
     - XMP1 to XMP3 are drawn in two 8 um fingers each, in the bin of the 16 um devices.
     - ``reference_line``, ``core_reference_line`` and ``make crossings``.
   * - X2
     - Drawn in 2.5 um fingers, the second-stage sink XM7 carried 22 uA instead of 26 uA, so gm2/gm1 fell to 4.3 and the phase margin at ff_hot to 58.3 deg against the plan's 60.
     - minor
     - XM7 is eight fingers of 3.3 um, 30 uA at tt, the narrowest width that keeps 60 deg and a gm2/gm1 of 5 at ff_hot. XM6 grew from five to seven 16 um fingers with it, because at five it ran above the mirror load's current density, and the systematic offset of -0.34 mV at tt moved the codes at 0.75 of full scale by one.
     - ``ota_phase_margin``, ``ota_zero_left_half_plane``, ``conversion_typical``, ``conversion_corners`` and ``make crossings``.
   * - X3
     - With the choppers, the OTA's phase margin falls to 50.3 deg at ss_hot and 54.7 deg at ff_low_hot in both chopper states, against 63.9 and 61.5 deg before, while the CI corners keep 58.5 deg and more.
     - moderate
     - Not fixed yet. The output chopper's switch in the mirror's gate line and the minimum input switches lower the mirror and input poles at 1.62 V and 125 C. Wider output switches on the gate line are the first step.
     - ``make crossings``. It stands in ``signoff/pending``.

Review of the drawn core, the model, the logic and the flow
-----------------------------------------------------------

The drawn core, the model, the logic bench and the flow were read by one reviewer with no part in them. Six findings came out of it. D1 and D6 are repaired with the offset cancellation below, and D2 to D5 belong with the 10-bit mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model's parameter deck took the current leaving INN, while the model adds it as current into INN. At ff_hot it read +8.59 pA where the open S_rst1 discharges a floating INN at -8.57 pA, so the model was off by about 17 pA (0.04 LSB at mid-scale).
     - moderate
     - The leakage bench measures the current into INN with its sign, from every device on INN: the open S_rst1 with M at VCM, the core with its input chopper in either state, and the comparator's INN gate. The model's parameter deck includes the same measure, so the model adds what the bench reads (-8.59 pA at ff_hot before the chopper was built).
     - ``leakage_inn`` at ff_hot in both chopper states, the known-answer case ``leakage_resistor`` (100 GOhm from INN to VSS must read -10 pA), and ``model_agreement_above_mid``.
   * - D6
     - A layout slip that keeps every connection but orders the pair A A B B passes LVS and every row, because ngspice has no gradient model.
     - minor
     - None in simulation. The placement table under Core layout in the README states every finger order, the chopper's included. The layout script draws the pair's orders in its wiring steps (lower row B A A B, upper row A B B A) and the bias mirror's from one list, so a change to an order shows in one place of the script.
     - No run covers it, because no simulation in the kit sees a gradient.

Review of the offset-cancellation plan
--------------------------------------

The plan first stored the OTA's offset on a 5 pF capacitor in series with its inverting input, charged while a switch held INN at VCM. The review worked that sequence against supply edges, charge, leakage, the loop's stability and CI's time, and the plan was changed to chop the OTA and to zero the comparator while RESET shorts C_int.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With the OTA's offset sampled on a series capacitor, a 50 mV ripple edge 125 ns before the sample opens leaves 2.3 to 6.1 mV on the summing node for the whole frame, 1.8 to 4.6 LSB.
     - critical
     - The OTA is chopped, which samples nothing. The comparator zeroes while S_rst1 and S_rst2 short C_int, so its two inputs are one node whatever the supply does, and PHI_CZ ends one clock before S_rst opens.
     - ``supply_ripple`` and its project rows on the new circuit, and ``supply_ripple_zeroing`` with a ripple edge ending 250 ns before PHI_CZ ends, at tt and ss_cold, in CI. The edges ending 62.5 and 125 ns before it run in ``make ripple-rows`` for CI's time, with their figures in the README. The chopper that flipped inside the slopes failed the 250 ns case (E1 below), and chop mode repairs it.
   * - A2
     - The sampling switch's charge on 5 pF was three to six times the offset budget.
     - serious
     - Removed with the input offset storage. The chopper flipping inside the slopes left up to 0.26 fC a pair of flips against a budget of 0.02 fC, and chop mode moves its only flip into RESET, where C_int is shorted. What is left is the difference of the voltage that RESET leaves on C_int between the two chopper states.
     - ``chopper_flip_residue`` at every corner, within 0.02 mV.
   * - A3
     - Leakage into the stored node drifted the offset by 1.0 mV over a 10-bit frame at ff_hot, and the stored node's switches alone spent the leakage budget into INN.
     - serious
     - Removed with the input offset storage. The chopper's switches on INN are transmission gates whose PMOS junctions offset the NMOS junctions, and the whole node is held to 10 pA at ff_hot. The comparator's own storage nodes are balanced so that their drift cancels.
     - ``leakage_inn`` at ff_hot in both chopper states, and ``comparator_zero_drift`` over 517 us at ff_hot.
   * - A4
     - The auto-zero network around the pinned INN took 7.4 deg of phase margin at ff_hot, and 15 to 21 deg with the switch sizes that A2 and A3 called for.
     - serious
     - Removed with the input offset storage. The chopped OTA meets the gain and phase-margin rows in both chopper states. The output chopper's switches sit between the first stage's drains and STAGE1, in series with the pair's current, so the rz rows read the branch at STAGE1, where Rz and the second stage's gate hang, and the switches' Ron adds nothing to Rz's window.
     - ``ota_gain``, ``ota_phase_margin``, ``ota_gain_chopped``, ``ota_phase_margin_chopped``, and ``ota_zero_left_half_plane`` and ``ota_zero_beyond_gbw`` in both states.
   * - A5
     - Thirty 10-bit mismatch frames would add at least 1130 s to CI on 8 cores.
     - serious
     - CI judges the cancellation under mismatch at 8 bits, on the same circuit. The 10-bit sweeps are make targets with the 10-bit mode.
     - ``conversion_mismatch_cancelled``, and CI's wall time in the README.

Review of the landed offset cancellation, and of chop mode
----------------------------------------------------------

The landed design, with the comparator zeroed in RESET and the OTA chopped every 8 clocks, was read and run with its open rows, and the change to chop mode was then reviewed by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With a falling ripple edge ending on each chopper flip inside the slopes, the mid-scale code moved by +6 LSB at tt and +4 LSB at ss_cold, and with flips 120 ns after an edge by -2 LSB at ss_cold. Each flip hands the pair's gates, about 0.6 pF, between INN and VCM while the loop is still pulling INN back.
     - serious
     - Chop mode. PHI_CHOP toggles only at the start of clock 1, one clock after S_rst closes, and holds through both slopes, so its charge goes into a shorted C_int. Consecutive frames convert in opposite chopper states and each code combines two of them.
     - The ripple bench runs chop mode over six frames and judges the own count of each of its four rippled frames, two in each chopper state, against the clean frame in the same state, and the codes of the three rippled pairs: ``supply_ripple`` at every 62.5 ns of the ripple's period at each corner, and ``supply_ripple_chop_flip`` with a rising and a falling edge ending on the clock-1 flip in the frames with PHI_CHOP low, at tt and ss_cold. The same edges in the frames with PHI_CHOP high run in ``make ripple-rows``.
   * - E2
     - A current of 1 pA out of one node of the first storage pair moves the stored zero by 0.029 mV over 517 us at ff_hot, while the kit gives both nodes the same leakage, so ``comparator_zero_drift`` cannot see a difference between them.
     - serious at 10 bits
     - The drift testbench places a replica of the zeroing switch at the chosen node's voltage and takes a tenth of its drain current out of the P nodes or the N nodes of all three pairs. On the 0.8 pF first pair that read up to 0.074 mV, and the first pair is now 2.4 pF (the design note on the comparator's storage leakage difference).
     - ``comparator_zero_drift`` at ff_hot with the preamplifier held at -300 and +300 mV and the extra leakage on either node.
   * - P1
     - Ties to even in the pair's mean make every even code up to 2 LSB wide and every odd code nearly missing where half the pair's difference lies near 0.5 LSB, and turn a -1 LSB shift in each frame into -2 LSB.
     - serious
     - The code is N_low + (N_high - N_low) / 2 with the division truncated toward zero, so ties go toward the frame with PHI_CHOP low.
     - The logic bench's ties both ways and differences of +3 and -3 against a pair rule computed in the bench, the planted fault ``seq_pair_shift_floor`` (a shift in place of the division, caught by ``logic_bench``), and ``model_chop_missing_codes`` and ``model_chop_inl`` with the model swept over every code in chop mode at chopped offsets of 0.65 and 1.5 mV.
   * - P2
     - Clamping a pair when either frame clamps gives up to +5 LSB with ``ovf`` near the top and -3 LSB with ``udf`` near the bottom at 1 sigma of OTA offset.
     - serious
     - The clamp and the flags apply to the pair's result. When exactly one frame clamps, the code is the other frame's count moved by half the difference of the last pair in which neither clamped, or that frame's own count until such a pair has been seen since the restart.
     - The logic bench's clamp cases at both ends, with and without a difference seen, and the same bench run a second time with a chopped offset of 1.5 mV in the model, where VIN held near either end clamps one chopper state only. The bench also shows that a difference taken across a step of VIN is carried into the clamped codes that follow (the design note on chop-mode clamps after a step).
   * - P3
     - Two frames for every chop-mode code take CI past 30 minutes on 8 cores.
     - serious
     - The conversion bench prints the first frame's own code and the pair's code from one two-frame run, so the locked rows and the chop-mode rows share runs, and each ripple run judges four rippled frames and three pairs. ngspice's trtol is set back to 7 (``set xtrtol=7``), which takes a quarter to a third off a frame and moves no code boundary by 0.05 LSB (the design note on the conversion time step).
     - CI's wall time and the run table in the README. CI stays over 30 minutes, and ``ci-wall-time`` stands in ``signoff/pending`` with the measured figure.

