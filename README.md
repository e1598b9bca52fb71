# oleslope

oleslope is an 8-bit dual-slope ADC macro for a SKY130 microcontroller. It converts slow sensor and battery voltages at 7.5 kS/s from a 4 MHz clock, runs from 1.62 to 1.98 V over -40 to 125 C, and is built so that its code holds still while the microcontroller's logic switches on the same supply. The code is

    code = round(256 (VIN - VCM) / (VCM - VREFN)),  clamped to 0..255

with VCM = 1.0 V and VREFN = 0.5 V, so 1 LSB is 1.953 mV at the input. One resistor and one capacitor carry both slopes and one clock times both, so the code depends on neither R, C nor the clock.

## Block diagram

    VIN ---[S_in x2]--+                 +-----------[C_int 20p]----------+
                      X--[R_int 4.57M]-INN--[S_rst1]--M--[S_rst2 x2]-----+
    VREFN --[S_ref]---+                 |              |                 |
                                        |           [S_mid]--VCM         |
                               VCM --INP|  oleslope_ota  OUT ------------+--> INP  oleslope_comparator  OUT --> CMP
                                        |   (input and output choppers,      INN <- INN (summing node)
                                        |    Miller, Cc + Rz)                (zeroed by PHI_CZ, strobed under PHI_STB)
                                        +-- PHI_CHOP
                                oleslope_bias (beta multiplier, start-up) --> OTA sinks, IBCMP --> comparator bias
                                oleslope_seq (SystemVerilog): CMP, chop in; PHI_RST PHI_MID PHI_IN PHI_REF PHI_CZ PHI_STB PHI_CHOP out; code[7:0] valid ovf udf paired

The comparator's reference input is the summing node INN, not VCM. A supply edge that the Miller OTA passes to OUT also reaches INN through C_int, so it stays common mode at the comparator, and the OTA offset drops out of the threshold. S_rst1 and S_rst2 with S_mid form a T-switch, so the open reset switch facing INN has almost no voltage across it.

Both offsets are cancelled without a storage capacitor on the summing node. The comparator zeroes while RESET shorts C_int, because its two inputs are then one node whatever the supply does. It stores its offset by output offset storage on capacitor pairs behind its gain stages, and holds that zero for the rest of the frame. Its latch evaluates only while PHI_STB is high, from the last strobe of INTEGRATE to the end of DEINTEGRATE. The OTA is chopper-stabilised: an input chopper swaps INN and VCM between the gates of the input pair, and an output chopper swaps which drain drives the mirror's gate line and which drives the second stage, so the loop keeps its sign while the offset of the pair and the mirror changes sign. The chopper flips only in chop mode, once a frame, one clock after S_rst closes, and the code combines two frames taken in opposite chopper states (see Chop mode). A flip inside a slope would hand the pair's gates, about 0.6 pF, from INN to VCM while the loop is still pulling INN back after a supply edge, and would sample the ripple into C_int.

## Results

Every figure below comes from `make test`, which runs `signoff run` on signoff/oleslope.toml and on signoff/oleslope_core.toml, as CI does on every landing. The core (reference and OTA with its choppers) is drawn, and every row that simulates it runs its extraction from Magic, with capacitance only. The comparator, switches and RC are simulated from their schematics, with junction areas and estimated wire loads. The real-number model takes its parameters from block runs at the same corner, and the sequencer is checked in Icarus and taken through OpenROAD. The Source column says which. The figures are from CI's run of commit db2ab04 on a clean clone with an empty HOME, which ended `SIGNOFF PASS` on both configurations with every row met and all six planted faults caught. The whole-converter benches run in chop mode. A locked conversion row reads the first frame's own code, whose chopper state is PHI_CHOP high, and the chop-mode rows read the code that combines it with the second frame. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its worst figure, corner and source, generated from that run.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| conversion_typical | within 1 LSB | 0 LSB at 0.25, 0.5 and 0.75 of full scale | tt | extracted core, schematic blocks |
| conversion_corners | within 2 LSB | 0 to +1 LSB at the nine points (+1 at ss_cold at all three) | tt, ss_cold, ff_hot | same |
| conversion_mismatch | within 5 LSB | -2 to +3 LSB over the 30 fixed-seed samples | tt, 0.25 of full scale | same |
| supply_ripple | within 1 LSB | 0 LSB at tt and ff_hot, 0 to +1 LSB at ss_cold (+1 in one rippled frame's own count at 62.5 ns), over four rippled frames and three rippled pairs a delay | tt, ss_cold, ff_hot | same |
| reference_line | at most 3% | 0.95% to 1.34% (worst at ss_cold, -40 C) | each corner at -40, 27 and 125 C | extracted core |
| startup | at least 1 uA | 2.84 to 5.71 uA | ramps of 1 us, 100 us and 10 ms, each corner | extracted core |
| startup_release | at most 1% | below 2e-9 % | same | extracted core |
| ota_gain | at least 60 dB | 70.4 to 77.5 dB over OUT of 0.35 to 1.1 V (worst at ff_hot, 0.35 V) | each corner | extracted core, schematic comparator load |
| ota_phase_margin | at least 55 deg | 58.5 to 63.1 deg, integrate and reset loops (worst at ff_hot) | each corner | extracted core, schematic loads |
| supply_current | at most 200 uA | 88.0 uA | tt, mid-scale | extracted core, schematic blocks |
| inl | at most 1 LSB | 0 to 0.061 LSB over every code, 16 VIN steps a code, so the sweep resolves 1/16 LSB | each corner | model |
| inl_stretch | at most 0.5 LSB | same | each corner | model |
| model_agreement | within 1 LSB | 0 LSB at tt and ff_hot (both 128), -1 LSB at ss_cold (model 128, transistors 129) | each corner | model against extracted core, schematic blocks |
| logic_bench | 0 failures | 0 over 97 frames, run once with the model as the blocks give it and once with a chopped offset of 1.5 mV | tt | RTL in Icarus, with the model |
| logic_reset | 0 unknown outputs | 0 | tt | RTL in Icarus |
| flow_routing | 0 violations | 0 | slow and fast Liberty | routed sequencer (OpenROAD) |
| flow_setup | at least 0 ns | 63.73 ns | slow and fast, 5% derate | same |
| flow_hold | at least 0 ns | 0.29 ns | slow and fast, 5% derate | same |

The core's own configuration judges the drawn core alone:

| Row or check | Limit | Result | Where |
|---|---|---|---|
| drc | no error | none, in Magic's full rules and the PDK's KLayout deck | |
| lvs | match | netgen match against analog/oleslope_core.spice | |
| core_reference_line | at most 3% | 0.95% to 1.34% (worst at ss_cold, -40 C) | each corner at -40, 27 and 125 C |

The project adds rows of its own from its design reviews:

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| supply_ripple_alignment | within 1 LSB | the locked row's 125 ns runs, whose later rippled frames meet the ripple at 875, 625 and 375 ns: 0 LSB | each corner | extracted core, schematic blocks |
| supply_ripple_zeroing | within 1 LSB | 0 LSB at tt and ss_cold with a rising edge ending 250 ns before PHI_CZ ends in the first rippled frame (495 ns, the run of supply_ripple_chop_flip) | tt, ss_cold | same |
| supply_ripple_chop_flip | within 1 LSB | 0 LSB at tt and ss_cold with the ripple at 495 ns, whose frames with PHI_CHOP low meet a rising and a falling edge ending on the clock-1 flip | tt, ss_cold | same |
| conversion_chopped | within 1 LSB | 0 LSB at 0.25, 0.5 and 0.75 of full scale | each corner | same |
| conversion_mismatch_cancelled | within 1 LSB | 0 or +1 LSB in all 30 fixed-seed samples (+1 in 6, mean +0.2) | tt, 0.25 of full scale | same |
| conversion_full_scale_hot | within 2 LSB | +0.12 LSB at 0.98 of full scale, first frame and pair | ff_hot | same |
| chopper_flip_residue | within 0.02 mV | -0.00002 to +0.00001 mV between the two chopper states | each corner | whole analog part, extracted core |
| ota_zero_left_half_plane | gm2 Rz Cc over the whole Miller capacitance at least 1 | 1.65 to 2.47, both chopper states | each corner | extracted core |
| ota_zero_beyond_gbw | 2.2 Rz Cc times the unity-gain frequency at most 1 | 0.66 to 0.72, both chopper states | each corner | extracted core |
| ota_gain_chopped | at least 60 dB | 70.4 to 77.5 dB with PHI_CHOP high | each corner | extracted core, schematic comparator load |
| ota_phase_margin_chopped | at least 55 deg | 58.5 to 63.1 deg with PHI_CHOP high | each corner | extracted core, schematic loads |
| leakage_inn | within 10 pA | +0.48 pA into INN in both chopper states | ff_hot | extracted core, schematic S_rst1 and comparator |
| switch_ron_difference | at most 2 kOhm | 0.32 to 0.88 kOhm | each corner | schematic |
| switch_ron_reset | at most 10 kOhm | 0.48 to 5.10 kOhm | each corner | schematic |
| switch_ron_reset_sweep | at most 10 kOhm | 0.78 to 6.35 kOhm | each corner | schematic |
| switch_leakage_inn | at most 50 pA | 0.20 to 8.59 pA | each corner | schematic |
| switch_leakage_x | at most 50 pA | 0.20 to 15.2 pA | each corner | schematic |
| comparator_offset | within 0.2 mV | -0.012 to +0.004 mV after zeroing (the search's step is 3.9 uV) | each corner | schematic, bias from the extracted core |
| comparator_zero_drift | within 0.05 mV | -0.044 to +0.044 mV over 517 us, preamplifier held at -300 and +300 mV, with a tenth of a node's leakage more on the P or the N node of each storage pair | ff_hot | same |
| comparator_step_error | at most 0.5 mV | at most 0.016 mV | each corner | same |
| comparator_kickback | at most 2 fC | at most 0.093 fC | each corner | same |
| comparator_delay | at most 60 ns | 0.66 to 1.44 ns at 0.5 mV of overdrive | each corner | same |
| model_agreement_above_mid | 0 LSB | 0 LSB, both 129 at tt and ss_cold and both 128 at ff_hot, with VIN 0.4 LSB above mid-scale | each corner | model against extracted core, schematic blocks |
| model_agreement_pair | within 1 LSB | 0 LSB, both 128, the chop-mode code of two frames at mid-scale | each corner | same |
| model_agreement_pair_above_mid | 0 LSB | 0 LSB, both 129 at tt and ss_cold and 128 at ff_hot | each corner | same |
| model_chop_missing_codes, model_chop_missing_codes_high_offset | no missing code | none, with a chopped offset of 0.65 and of 1.5 mV | each corner | model |
| model_chop_inl, model_chop_inl_high_offset | at most 1 LSB | 0.15 to 0.18 LSB at 0.65 mV, 0.61 to 0.71 LSB at 1.5 mV | each corner | model |

With a chopped offset of 0.65 mV every chop-mode code of the model lies between 0.87 and 1.13 LSB wide, which is the sweep's resolution of 1/16 LSB at each of its two transitions. At 1.5 mV the same holds above code 1, and code 1 is up to 1.50 LSB wide, because the sweep rises from below zero after a restart, so the frame that is under range has no difference to borrow yet and the other frame's own count stands (the rule of the Chop mode section). The end-point INL takes code 1's transition as its end, which is most of the 0.6 to 0.7 LSB. Each width is counted from the number of the sweep's inputs that give the code, so these widths do not show a code that steps back as VIN rises, as one can near zero scale after a restart.

The ripple bench also prints the ripple's own share of OUT less INN at the strobe nearest the crossing in each rippled frame, less the same strobe in the clean frame in the same chopper state. Over the CI rows it lies between -0.22 and +0.90 mV, the largest where the ripple meets the strobe 57.5 ns after a rising edge in the third rippled frame at ss_cold (the locked row's 62.5 ns run), which moves that frame's own count by +1 LSB while the pairs hold. With the chopper flipping inside the slopes it reached -6.7 mV where a falling edge ended on each flip.

Moved out of CI for CI's time, with their figures from the same run: comparator_zeroed_offset_mismatch (`make comparator-mismatch`) read -0.029 to +0.021 mV after zeroing over the 30 fixed-seed samples at tt, within its 0.2 mV. The ripple bench's remaining cases (`make ripple-rows`) read 0 LSB in every rippled frame and pair at tt and ss_cold with edges ending 62.5 and 125 ns before PHI_CZ ends (682.5 and 120 ns), a rising edge ending on the clock-1 flip with PHI_CHOP high (245 ns) and each edge ending 5 ns before a strobe (115 ns), and +1 LSB in one rippled frame's own count at ss_cold with VIN 0.4 LSB below mid-scale (125 ns, a share of 1.02 mV at that strobe), within the 1 LSB of the rows they came from.

### Open items

`signoff/pending` lists what is not met or not built. At two crossing corners the OTA's phase margin stays below the 55 deg that its row holds at the CI corners (50.3 deg at ss_hot, 54.7 deg at ff_low_hot), and it also fails at ss, 1.62 V, -40 C with low passives, a crossing that the crossing set does not yet hold. Low passives with slow devices are where the margin is lowest. The chopper's switches still have the sizes that were chosen for flips inside the slopes, and its halves are not yet drawn symmetric in D1 and D2. CI takes longer than the plan's 30 minutes on 8 cores, and some project rows run as make targets for that reason (see Simulation cost). The crossings, the offset split, the range run and the linearity sweep have not been rerun in chop mode. The 10-bit mode and power-down are not built.

## Core layout

![oleslope_core layout](doc/oleslope_core.png)

The core is drawn by one Tcl script for Magic, layout/oleslope_core.tcl, which `make layout` runs into build/gds/oleslope_core.gds, and `make layout-plot` redraws the picture above. It measures 171.8 um by 32.6 um (5600 um2). The bias (left) and the OTA (right) are two cells with a VSS rail along the bottom and a VDD rail along the top, joined through a 6 um channel that carries NBIAS in metal2 and takes IBCMP down to the bottom edge in metal3. Every device comes from the PDK's own generators, and every wire is plain paint.

| Block | Placement |
|---|---|
| OTA input pair XM1, XM2 | common-centroid cross-quad, two rows of 5 um fingers (A B B A over B A A B) on one TAIL, dummies at the row ends, p-tap guard ring |
| OTA mirror load XM3, XM4 | 8 um fingers A B B A, dummies at the ends, one n-well with an n-tap guard ring |
| Bias mirror XMP1 to XMP4 | one row D A B C X C B A D of 8 um fingers (4 um for XMP4), one n-well with an n-tap guard ring |
| Bias NMOS pair XMN1, XMN2A to D | one row B B A B B of 10 um fingers with a dummy at each end, p-tap guard ring |
| RS, Rz | res_high_po at the generator's widths, nine 1.41 um segments and one 0.69 um strip |
| Cc | one 25 um by 25 um cap_mim_m3_1, top plate on CZ |
| OTA choppers | one column at the OTA's right end, beside the pair and the mirror, its G1 and D1 half mirrored into its G2 and D2 half: input switches XSA to XSD and output switches XOA to XOD as transmission gates, leakage fingers XLEAKA to XLEAKD above the input switches' PMOS row, clock tracks CHOPT and CHOPB shielded from the signal lanes by VDD and VSS tracks |

The schematic lists every drawn finger as its own device, because the PDK's models are binned by finger width (see the design note on core finger binning). A planted fault in tests/faults takes one drain of the cross-quad to the wrong bus, and LVS catches it.

## Real-number model

model/oleslope_analog_model.sv models the analog part between the sequencer's switch phases and CMP, and model/oleslope_model.sv joins it to rtl/oleslope_seq.sv, so the model and the transistors run one sequencer. Between clock edges the voltage on C_int moves by the current through R_int and the closed input switch, (VIN - INN) / (R_int + Ron(S_in, VIN)) in INTEGRATE and (VREFN - INN) / (R_int + Ron(S_ref)) in DEINTEGRATE, plus the leakage into INN with its sign (current into INN counts positive, taken for each chopper state). INN follows OUT through the OTA's static transfer, one table for each chopper state, so the OTA's offset changes with PHI_CHOP as the chopped OTA's does, and its finite gain over OUT acts on the current. OUT stays at the table's end where the OTA runs out of swing. RESET discharges C_int through S_rst1 and S_rst2 and leaves its measured step as it ends, one step for each chopper state. R_int's current follows each switch change late by its own delay. The comparator stores OUT less INN as PHI_CZ falls, so a zeroing that ends after S_rst opens keeps part of the ramp. It strobes only while PHI_STB is high, compares OUT with INN on the falling edge against its threshold after zeroing, which drifts from the end of zeroing at the measured rate, and answers after its delay. A stated offset of the pair and mirror can be added with `+chopped_offset_mv=`, with its sign set by PHI_CHOP, to run the pair rule against a die's offset.

The model bench (`model`) takes every parameter from block runs at the corner of the row, with the cells that signoff gives it, and then runs the model over every code with `chop` low, over every code in chop mode with a chopped offset of 0.65 and of 1.5 mV, and two transistor conversions of two frames each in chop mode. The chop-mode sweeps change VIN every frame, so each code combines a frame with the frame before it at an input 1/16 LSB lower, as a slow ramp does on silicon. The agreement rows compare the first frame's own code and the pair's code at mid-scale and 0.4 LSB above it. They cover the two points only, where the converter's offset decides the code, and not the ends of the range or a stated offset. R_int is scaled by the body coefficients of res_xhigh_po (tc1 = -1.47e-3 - 5e-7 rs per kelvin, tc2 = 2.7e-6, tnom 25 C), which ngspice drops. Its parameters in CI's run of commit db2ab04 were:

| Parameter | tt | ss_cold | ff_hot | Block run |
|---|---|---|---|---|
| R_int at the corner's temperature | 4.544 MOhm | 6.206 MOhm (x 1.182) | 3.086 MOhm (x 0.795) | oleslope_rc at 0.5 V, body coefficients applied |
| C_int | 20.00 pF | 22.38 pF | 17.73 pF | oleslope_rc, 10 kHz |
| R_int delay behind a step at X | 13.9 ns | 22.6 ns | 7.6 ns | oleslope_rc, X stepped from 1.25 V to 0.5 V |
| Least OTA gain over OUT of 0.35 to 1.1 V | 75.1 dB | 74.9 dB | 70.6 dB | core in a follower loop, OUT swept from 0.02 to 1.78 V, comparator load, each chopper state |
| OTA offset (INN less INP) where RESET leaves OUT, PHI_CHOP low and high | +0.003 and +0.003 mV | -0.163 and -0.163 mV | +0.237 and +0.236 mV | same; with nominal devices the offset comes from the second stage, which is not chopped |
| Leakage into INN, signed, both chopper states | +2.20 pA | +0.58 pA | +0.48 pA | open S_rst1 with M at VCM, the core with its input chopper, the comparator's INN gate |
| Voltage left on C_int as RESET ends, PHI_CHOP low and flipped high on clock 1 | 0.075 mV in both | 0.026 mV in both | 0.146 mV in both | whole analog part, VIN on VCM, two clocks after RESET |
| Comparator threshold after zeroing, on the de-integration ramp | +0.137 mV | +0.093 mV | +0.228 mV | four clocks of zeroing with the inputs tied, then bisection on a ramp of the corner's slope, bias from the core |
| Comparator zero drift | -71 uV/ms | -104 uV/ms | -60 uV/ms | comparator drift deck, 517 us with the preamplifier held at -300 mV |
| Comparator delay at that threshold | 1.08 ns | 1.63 ns | 0.89 ns | same as the threshold |

The sequencer's own bench (`logic`, tests/logic/) converts 97 frames around the same model at tt, first with `chop` low (codes across the range, 0 and 255, both out-of-range inputs, `en` dropped and raised and `rst_n` asserted in the middle of a frame) and then in chop mode: a first frame on its own, pairs with ties both ways and differences of +3 and -3, one frame over or under range with and without a difference seen since the restart, both frames out of range, results clamped at both ends, VIN held near either end, `en` and `rst_n` in the middle of a chop-mode frame, and `chop` dropped and raised. It checks every code, flag, `paired`, `valid` pulse and switch phase, PHI_CZ, PHI_STB and PHI_CHOP on every clock, against the count that the model's parameters predict from the charge balance in the frame's chopper state, combined by a pair rule written in the bench, with each input at the centre of its count. The bench runs twice, as the blocks give the model and with a chopped offset of 1.5 mV, where VIN held near either end clamps one chopper state only. The reset test holds `rst_n` low for four clocks, releases it, and counts the output bits that are X or Z at every clock edge from then on, over eleven frames in chop mode and out of it, with a second reset in the middle of one and CMP driven by the test to reach both flags and every code bit, on all 19 outputs. Both run in Icarus 13. Three planted faults reach the logic bench: seq_last_deint_tick ends DEINTEGRATE one strobe early, seq_zero_after_reset ends the comparator's zeroing at clock 20, after S_rst opens, so the stored zero holds part of the ramp, and seq_pair_shift_floor takes the pair's half difference by an arithmetic shift, which rounds an odd negative difference toward minus infinity.

The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd by flow/config.mk and flow/oleslope_seq.sdc (`flow` bench, or `make flow` into build/flow). The SDC sets the 4 MHz clock and a 5% derate, takes `cmp` 125 to 185 ns after the rising edge (the comparator's latch changes after the falling edge, within its 60 ns decision budget), and constrains every output. The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together, and a hook at its end writes each corner's worst slack, which the bench reads beside the detailed router's violation report. The routed block holds 221 cells on about 71 um by 71 um.

## Runs outside CI

Runs outside CI are recorded here with the command that made them.

`make range` converts one frame out of range, then one at mid-scale, with the extracted core, in chop mode. The mid-scale frame then pairs with a frame that clamps, so its code is its own count (the first pair with neither frame out of range comes one frame later). Its last run was made on the first release, before the choppers and the zeroing, and has not been repeated in chop mode:

| First frame | Corner | First code | Next code |
|---|---|---|---|
| VIN 0.1 V below VCM | tt | 0 with `udf` | 128 |
| VIN 0.6 V above VCM | tt | 255 with `ovf` | 128 |
| VIN = 0 V | ss_cold | 0 with `udf` | 128 |

`make ripple-sweep` runs the ripple bench at 0, 62.5, 125 and 187.5 ns at tt, ss_cold and ff_hot, at mid-scale and with VIN 0.4 LSB below it. Each run's four rippled frames meet the ripple at its delay and 750, 500 and 250 ns later, so the sweep covers every 62.5 ns of the 1 us period. At mid-scale these are the runs of the locked supply_ripple row. It has not been run in chop mode with VIN 0.4 LSB below mid-scale.

`make linearity` runs the model bench at tt, ss_cold and ff_hot with 32 VIN steps a code, so each code transition is found to 1/32 LSB, and copies each corner's transfer and per-code table to build/linearity/CORNER/. Its run on commit bcd8516, while the chopper still flipped inside the slopes, gave, with an end-point fit over every code (not rerun since):

| Corner | INL | DNL | Missing codes |
|---|---|---|---|
| tt | 0.024 LSB | 0.031 LSB | 0 |
| ss_cold | 0.034 LSB | 0.031 LSB | 0 |
| ff_hot | 0.030 LSB | 0.031 LSB | 0 |

Every figure lies within 0.004 LSB of the sweep's resolution of 1/32 LSB (0.031 LSB), so the model's INL and DNL are at or below what the sweep can show. A dual-slope converter cancels R, C, the clock and a fixed offset, and what is left in the model (the OTA's gain over OUT, S_in's resistance over VIN) moves the code by a few thousandths of an LSB. The same bench with C_int of two MIM squares instead of four, the planted fault cint_two_squares, drives OUT into the OTA's lower rail at ff_hot, never reaches code 255, and gives an INL of 10.7 LSB there in the fault run of CI's run of commit bcd8516 (0 and 0.040 LSB at tt and ss_cold, where OUT keeps its swing).

`make datasheet` writes doc/datasheet.rst and its plots from the last `make test` and from simulations of its own (sweeps/plots.toml), with matplotlib installed into build/venv from the package registry.

`make crossings` runs each block's shortest bench and one mid-scale conversion at the crossings of the specification's ranges (ss and ff at the other temperature end, ff at low supply, tt with high and with low passives), and `make mismatch-split` measures the OTA's and the comparator's offsets over the 30 fixed-seed samples. Their figures and conclusions are in the design notes on crossing corners and on the offset split. Both were last run with the chopper flipping inside the slopes, and neither has been rerun in chop mode. The OTA's phase margin at the crossings, below the 55 deg that its row holds at the CI corners, stands in `signoff/pending` (see Open items).

### Offsets under mismatch

`make mismatch-split` measures the OTA's and the comparator's offsets over the 30 fixed-seed samples at tt, and converts a second draw of 40 samples (`--seed 7`). The figures before cancellation come from the first release's run of the same target (the design note on the offset split), and those after it from its run with the chopper flipping inside the slopes, except the row's 30 samples, which come from CI's run in chop mode.

| Figure | Plan | Before cancellation | After | Source |
|---|---|---|---|---|
| OTA offset, sigma | 0.8 mV | 1.35 mV (1.45 mV over 300 samples) | 1.48 mV in one chopper state, 0.021 mV left after chopping | `make mismatch-split` |
| Comparator offset, sigma | 1.5 mV | 1.53 mV | 0.012 mV after zeroing | `make mismatch-split` |
| Code at 0.25 of full scale, the row's 30 samples | within 5 LSB (locked), within 1 LSB (project) | -3 to +5 LSB, sigma 2.04 LSB | first frame's own code -2 to +3 LSB, the pair's code 0 or +1 LSB | conversion_mismatch and conversion_mismatch_cancelled in CI's run of commit db2ab04 |
| Code at 0.25 of full scale, a second draw | | -2 to +4 LSB over 60 samples (`--seed 2`), sigma 1.45 LSB | 0 LSB in all 40 (`--seed 7`), sigma 0 | `make mismatch-split` |

### Plan budgets not met yet

These are the plan's budgets for the blocks, tighter than the specification, and none of them fails a row today.

| Budget | Plan | Now | Source |
|---|---|---|---|
| Reference line change | 1% | 1.34% at ss_cold, -40 C, and 1.36% at ss, 1.62 V, 125 C with low passives | reference bench, `make crossings` |
| Comparator gate capacitance on INN | about 50 fF | 72 to 74 fF | comparator bench, cin_ff |
| Comparator supply current | 40 uA | 66.3 uA at ff_hot (38.8 uA at tt), with its two added gain stages | comparator bench, its bias input excluded |
| CI's cost | 10,000 core-s for the whole `.ci/run`, within 30 minutes on 8 cores | about 12,050 core-s, 1,956 s of wall time | CI's run of commit bed550d |

## Conversion frame

Every frame lasts 533 clocks (133.25 us). All logic changes on the rising clock edge and the comparator decides on the falling edge, holding its decision in an SR latch until the next falling edge.

| Frame clocks | Phase | Switches closed | PHI_CZ | PHI_STB | PHI_CHOP |
|---|---|---|---|---|---|
| 0 | RESET, zeroing | S_rst1, S_rst2 | high | low | the frame before's state |
| 1 to 18 | RESET, zeroing | S_rst1, S_rst2 | high | low | toggles at the start of clock 1 in chop mode, low otherwise |
| 19 | RESET | S_rst1, S_rst2 | low | low | holds |
| 20 to 275 | INTEGRATE | S_in, S_mid | low | high on clock 275 only | holds |
| 276 to 531 | DEINTEGRATE | S_ref, S_mid, until the first strobe that finds OUT above INN | low | high | holds |
| after the trip, and clock 532 | HOLD | S_mid | low | low from clock 532 | holds |

The count is the number of DEINTEGRATE strobes that still find OUT below INN. The code register, `ovf`, `udf` and `paired` are written at clock 0 of the next frame with a one-clock `valid` pulse. A frame that finds OUT below INN at all 256 strobes is over range, and one whose last strobe of INTEGRATE has already tripped (VIN below VCM) is under range. A low `en` returns the sequencer to RESET and keeps the last code. A frame cut by `en` or `rst_n` writes no code.

PHI_CZ ends one clock before S_rst opens, so the comparator's zero is taken with its inputs shorted and settled. In chop mode PHI_CHOP flips one clock after S_rst closes, so the charge that the flip moves goes into a shorted C_int, and the comparator's zero is taken 17 clocks later with the new state settled. The chopper holds its state through both slopes, so no flip meets a supply edge while C_int integrates.

## Chop mode

With `chop` low every code is its own frame's count, the OTA runs with PHI_CHOP low, and the comparator is zeroed in every frame. With `chop` high, consecutive frames convert in opposite chopper states, so the offset of the OTA's input pair and mirror changes sign from frame to frame, and each code combines the count of its frame with the count of the frame before:

    code = N_low + (N_high - N_low) / 2,   the division truncated toward zero

where N_low is the count of the frame with PHI_CHOP low and N_high that of the frame with it high. While both frames of a pair are in range, ties go toward N_low, so every code is 1 LSB wide and what is left of the offset is at most 0.5 LSB of either sign. Near either end of the range one frame is out of range. The code is then the other frame's count moved by half the difference of the last pair with both frames in range, and until such a pair has been seen since the restart it is that frame's own count, which keeps its whole offset. So after a restart near either end the code can be off by a frame's offset and can fall as VIN rises. `chop` is latched at clock 0 of each frame, and the rate stays one code a frame.

| Case | Code | `paired` |
|---|---|---|
| `chop` low | the frame's own count | low |
| first frame after `rst_n`, after `en` rises or after `chop` changes | the frame's own count | low |
| neither frame of the pair over or under range | N_low + (N_high - N_low) / 2 | high |
| exactly one frame over or under range, a pair with neither out of range seen since the restart | the other frame's count moved by half the difference of the last such pair (N_low + D / 2, or N_high - (D - D / 2)) | high |
| exactly one frame out of range, no such pair seen since the restart | the other frame's own count | low |
| both frames out of range | the frame's own count | low |

The result is clamped to 0..255 with `udf` below 0 and `ovf` above 255, and a frame's own count reads 0 with `udf` under range and 255 with `ovf` over range, as with `chop` low. A step of VIN settles in two codes, so a multiplexer in front of VIN must either convert with `chop` low or drop the first code after a change of channel.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the logic |
| VIN | in | VCM to VCM + 0.5 V. Source resistance at most 5 kOhm (0.2 LSB of gain error at code 192), because it adds to R_int during INTEGRATE only. Buffer a source above that. |
| VCM | in | 1.0 V common-mode reference |
| VREFN | in | 0.5 V reference, sinks the de-integration current, 0.5 V over R_int, which is highest at ff_hot where R_int is lowest (see the model's parameters) |
| clk | in | 4 MHz, 50% duty |
| rst_n, en | in | asynchronous reset (active low), convert continuously |
| chop | in | chop mode, latched at clock 0 of each frame |
| code[7:0], valid, ovf, udf | out | result, one-clock strobe per frame, out-of-range flags |
| paired | out | high with a code that combines two frames, low with a frame's own code |

The sequencer drives the analog part through these internal phases, all 0 V or VDD and changing on the rising clock edge:

| Phase | Closes or enables |
|---|---|
| PHI_RST | S_rst1 and S_rst2 |
| PHI_MID | S_mid |
| PHI_IN, PHI_REF | S_in, S_ref |
| PHI_CZ | the comparator's zeroing switches |
| PHI_STB | the comparator's latch, gated with the falling clock inside the comparator |
| PHI_CHOP | the OTA's chopper state (low gives INN on the XM1 side, whose drain drives the mirror's gate line), toggled only at the start of clock 1 in chop mode |

## Simulation cost

Chop mode needs two frames for every conversion code, and the ripple bench needs a clean frame in each chopper state before the frames it judges, so CI's time is set by the cost of a frame of the whole converter. In CI's run below a two-frame conversion took 75 to 116 s of one core and a six-frame ripple run 257 to 538 s, about 37 to 90 s a frame with eight runs sharing eight cores, against 65 s for the first release's frame run alone. The earlier run of commit db2ab04, with other runs sharing the machine, took 150 to 250 s a frame. Where the time goes is in the design note on the cost of a frame in chop mode. The benches run with a 10 ns maximum step, ngspice's default tolerances and xtrtol 7, which move no code boundary by 0.05 LSB (the design note on the conversion time step).

The table gives each bench's runs in CI's run of commit bed550d on a clean clone with an empty HOME and nothing else running on the machine, and the core-seconds of its runs: ngspice's analysis time of each run, or the wall time of a command bench's run, which for the model bench counts less than the cores that its decks and sweeps hold side by side.

| Bench | Runs | Frames a run | Core-s |
|---|---|---|---|
| conversion | 40 | 2 | 3,412 |
| ripple | 14 | 6 | 4,922 |
| model | 3 | 2 two-frame transistor conversions each, with its block runs and sweeps | 1,052 |
| comparator_drift | 4 | | 431 |
| logic | 1 | | 271 |
| comparator | 3 | | 262 |
| flow | 1 | | 230 |
| ota, rz, reference, startup, switch, leakage | 35 | | 121 |
| Sum | 101 | | 10,702 |

In that run `.ci/run` took 1,956 s of wall time on 8 cores: 1,476 s for the spec check of signoff/oleslope.toml, 463 s for its six planted faults (about 1,350 core-s counted the same way, most of it in the C_int fault's three model benches and the three logic faults), and 17 s for the build, the measure tests and signoff/oleslope_core.toml. That is 32.6 minutes, over the plan's 30 minutes on 8 cores, and about 12,050 core-seconds, over the 10,000 that a 2-core machine allows. The rows moved to make targets took 10,433 core-s more in the run of commit db2ab04 (9 ripple runs, 8,450 core-s, and 30 comparator_zero runs, 1,983 core-s), with other runs sharing the machine.

`make ripple-rows` and `make comparator-mismatch` run the rows that were moved out, and `signoff/pending` keeps ci-wall-time open with these figures.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus support, Icarus Verilog 13, Magic with the sky130A PDK under `PDK_ROOT` (default /opt/pdk), netgen and KLayout (which `signoff` runs for LVS and DRC), Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3.11 or later, GNU make and Tcl. KLayout also draws the layout picture, and `make datasheet` installs matplotlib into build/venv. `signoff` judges every row of the specification, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`, which CI prints.

On a fresh machine of the project's kind, two commands do the whole set-up:

    make sim      # one mid-scale conversion at tt; prints code = 128
    make test     # builds the sequencer and the layout, runs the measure tests, then signoff run on each configuration

`.ci/run` installs what is missing and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: bias, OTA, core, comparator, switch, RC, and the unlisted top level `oleslope_analog` |
| `layout/` | the core's Magic script and the script of its picture |
| `rtl/oleslope_seq.sv` | sequencer and counter |
| `model/` | real-number model of the analog part, and the converter model that joins it to the sequencer |
| `flow/` | OpenROAD flow configuration and constraints of the sequencer |
| `sim/oleslope_seq_cosim.sv` | d_cosim wrapper with one input vector and one output vector |
| `benches/` | ngspice testbenches, with their measures in `.inc` files, and the model, logic and flow benches in Tcl |
| `signoff/` | the configurations, the locked limits and the open items |
| `sweeps/` | configurations and decks of the runs outside CI (crossings, offset split, datasheet plots) |
| `tests/cases/` | known-answer tests of the benches' measures and scripts |
| `tests/logic/` | the sequencer's self-checking bench around the model, and its reset test |
| `tests/faults/` | planted faults |
| `doc/` | datasheet and its generator, design review, design notes and the plots |
