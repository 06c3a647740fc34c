Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan. Each finding below gives the failing case, its severity, the fix taken and the run that now covers it. Rows R1 to R10 come from the first review, S1 and S2 from a second reading of the plan, R11 to R13 from the review of the first channel, R14 to R18 from the review of the plans for the drawn OTA, the model and the test controller, T1 to T8 from the review of the plan for the RC tuning loop, U1 to U5 from the review of the plan for the second range and the test access, D1 to D9 from a designer's review of the built tuning loop (D3 to D9 are its lesser findings), V1 and V2 from the cocotb benches of the built tuning frames, W1 from a reading of the datasheet, and W2 from a reading of the crossed-corner record.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A long pfet_01v8 pair at 50 uA needs about 1.46 V of Vsg at slow, which puts its common source above the 1.62 V supply with the inputs at 0.486 V.
     - blocks every row
     - Short, wide pair (640/0.2 um, 128 um2) in weak inversion with its n-well on the common source. The operating-point table shows 0.20 V across the tail at slow.
     - ota_op operating-point table at tt, slow and fast (ota_sat_margin_mv, run on the schematic by make op), ota_gain and f3db rows
   * - R2
     - The internal short removed the 50 ohm source and the series switch from R1, so the stage-1 offset gain moved from 5.00 to about 5.12 and the test-pin error reached 250 uV.
     - blocks testmode_offset
     - The short joins xinp and xinn through replica switches and 50 ohm, so R1 differs by at most 6 ohm between modes. Isolation resistors are 1.41 um wide.
     - testmode_offset row (20 samples) and the s1_gain_ratio figure of the testmode bench
   * - R3
     - With the sense resistors tied to the outputs inside the OTA, no probe can open the common-mode loop.
     - blocks pm_cmfb rows
     - kasbb_ota has sensep and sensen ports, strapped to the outputs by the stage netlists. The RC network is a subcircuit of its own, so the loop bench opens either loop.
     - pm_cmfb1 and pm_cmfb2 rows from the loop bench
   * - R4
     - With both outputs at vdd, a fixed share of the first-stage load holds the first-stage outputs low and the CMFB cannot recover.
     - blocks cmfb_settle
     - The first-stage loads are set by the CMFB alone, and a 5 uA pfet bleed pulls each first-stage output up.
     - cmfb_settle row (each stage forced to each rail), and the planted fault cmfb_inputs_swapped
   * - R5
     - A source common mode taken from the vcm net loads its 210 kohm divider, so vcm steps between the normal and short modes.
     - costs margin
     - Every testbench takes the source common mode from its own 0.3 vdd source (bench/fixture.spice). vcm drives gates only.
     - every bench through the shared fixture, testmode_offset row
   * - R6
     - With gm1 near 0.3 mS and gm3/gm1 of 0.86 the OTA noise gives about 56 uV at 27 C.
     - blocks noise
     - gm1 of 0.82 mS at 50 uA, and loads at 0.5 V overdrive on 50 um2, so gm3/gm1 is 0.26. Load flicker still dominates the OTA noise.
     - noise row at 27 and 85 C, ota bench noise figures vn_10k_nv and vn_100k_nv
   * - R7
     - The offset budget assumed gm3/gm1 of 0.4 while the plan gave 0.86, so the 1.5 mV stretch failed in one seed in four.
     - costs margin
     - Same load sizing as R6.
     - offset_sigma row and its stretch row (30 samples)
   * - R8
     - The testmode bench drives the multiplexer from ideal sources, so the controller's reset state and edges never reach ngspice.
     - minor for locked rows
     - The testmode bench runs kasbb_testctl through d_cosim (bench/kasbb_cosim.sv, built with Verilator by make cosim). rst_n, sclk, csn and sdi are PWL sources with 1 ns edges through adc bridges, the frames a5 and a6 set short with stage-1 and then stage-2 observe with exactly four sclk cycles after each, and mode_i drives short, obs1 and obs2 through dac bridges on vdd and the fixture's 1 kohm. The bench prints the times at which the controls change and gives no figure if one is more than 20 ns from its frame's edge.
     - testmode_offset row (20 samples, 56 uV at tt extracted) and testmode_offset_low_supply row (41 uV at fast on 1.62 V)
   * - R9
     - The series switches conduct through the nfet alone at 0.3 vdd, and their Ron modulation uses most of the IM3 margin at slow.
     - costs margin
     - Series and replica switches are 40/0.15 um nfets (46 ohm at slow).
     - im3 row at slow, testmode_offset row
   * - R10
     - A 5/1 um pfet diode at 10 uA puts ib at 0.29 V at slow, below what the kasbb_bias sink needs, and the CMFB pair cannot accept 0.486 V.
     - blocks every row at slow
     - The ib diode is 10/0.5 um (ib at 0.43 V at slow). The error-amplifier pair is 360/0.18 um in a well on vdd, with low-vt loads and diodes, which leaves its tail 69 mV over saturation at slow and 53 mV at sf, -40 C, and the pair at least 167 mV at every crossed corner.
     - ota bench ota_ib_node_v, ota_op operating-point table at slow (make op) and at the crossed corners (make crossed), pm_cmfb rows
   * - S1
     - The -3 dB and offset rows must hold with the OTAs extracted, but the only configuration is of kind models, so a layout that shifts the corner by 1 % would pass unseen.
     - blocks f3db_typ and offset_sigma as specified
     - kasbb_ota is drawn by layout/kasbb_ota.py and has its layout key in signoff/kasbb.toml, so every channel bench, the 30-sample offset run and the 20-sample testmode run included, simulates both OTAs as extracted by Magic (capacitance only). signoff/kasbb_ota.toml checks DRC, LVS and the gain row of the drawn OTA alone. C1 and C2 were scaled by 0.35 % for 0.960 MHz at tt on the extracted OTA.
     - f3db_typ, f3db and offset_sigma rows of signoff run signoff/kasbb.toml, and drc, lvs and ota_gain of signoff run signoff/kasbb_ota.toml
   * - S2
     - With a two-flop csn synchroniser, two sclk cycles after csn rises cannot apply a frame, so the channel stays in normal mode.
     - blocks test mode
     - csn and sdi pass the same two flops, so a frame applies on the third rising edge after csn rises. The product rule is at least four sclk cycles with csn high after every frame and between frames. The cocotb bench checks that the frame has not applied after two edges and has after three, and stops sclk after exactly four, and the testmode bench sends its frames with exactly four.
     - logic_bench row (four_edges test of the cocotb bench), testmode_offset row through d_cosim
   * - R11
     - With the sense ports opened the common-mode loop gain starts near -180 degrees, because the pair tail closes a positive common-mode loop through the filter network. The closed loop stands on its low-frequency gain (29 dB at slow), and the rail cases never start from zero supply.
     - costs margin
     - cmstart has a power-up case in which vdd, the reference and the source common mode ramp from 0 V over 5 us with every node at 0 V. The CMFB error is within 10 mV when vdd is final at tt, slow and fast, with both OTAs extracted. The datasheet states the conditional stability and the 29 dB of low-frequency gain at slow under Limits of use.
     - cmfb_settle row (power-up case), doc/datasheet.rst
   * - R12
     - With the output common mode at 0.3 vdd each output swings down to about 0.24 V at slow at the specified two tones of 0.5 Vppd, and two tones of 1 Vppd drive it to about 0 V, where it clips (IM3 -47 dBc).
     - costs margin
     - None in the circuit. No row fails. make sweep runs the im3 bench at slow with its tone_scale parameter from 0.25 to 1.0 Vppd a tone. On the tuned channel IM3 is -63.7 dBc at 0.75 Vppd, -56.8 dBc at 0.9 Vppd and -45.9 dBc at 1.0 Vppd, and the datasheet gives 0.75 Vppd a tone as the usable level at slow (0.9 Vppd before the banks).
     - im3 row at slow, make sweep (doc/sweep.rst), doc/datasheet.rst
   * - R13
     - ff at -40 C with low R and C, and ss at 85 C with high R and C, leave the 0.75 to 1.25 MHz window, because the kit's R and C spread alone (0.758 to 1.269 times) is wider than the window.
     - product limit
     - The RC tuning loop (rows T1 to T8) sets every filter capacitor at power-up. Untuned, the window was left at ff and -40 C (1.296 MHz) and at ss and 85 C (0.738 MHz). The f3db_temperature row runs the locked corners at both temperature ends in CI, now on the tuned channel.
     - f3db, f3db_temperature and f3db_tuned rows, make sweep (doc/sweep.rst), make crossed (doc/crossed.rst)
   * - R14
     - The ota bench read each device's operating point through @m probes, which an extracted netlist renumbers, so the run would void and ota_gain would have no value.
     - blocks ota_gain once drawn
     - The device printout moved to bench/ota_op.sp, which make op runs on the schematic with signoff sim --schematic. ota.sp keeps gain, UGF, noise density and node voltages.
     - ota_gain row in signoff/kasbb.toml and signoff/kasbb_ota.toml, both on the extracted OTA
   * - R15
     - The planted CMFB fault patched the OTA schematic only, which no bench simulates once the OTA has its layout key.
     - blocks the kasbb verdict
     - The patch swaps the error amplifier's gates in layout/kasbb_ota.py too, and its entry rebuilds the GDS with make gds.
     - faults check of signoff/kasbb.toml (cmfb_inputs_swapped caught by cmfb_settle)
   * - R16
     - A power-up case timed from t = 0 against the final vcm measures the divider (about 210 kohm and 7 to 8 pF), which settles in about 10 us at slow.
     - blocks cmfb_settle
     - The power-up case compares each stage's common mode with v(vcm) at the same instant, from the moment vdd is final. vcm_startup_us is printed apart (9.3 us at tt, 10.2 us at slow, 8.4 us at fast, extracted run).
     - cmfb_settle row, cmstart figure vcm_startup_us
   * - R17
     - The model cannot read the filter's R and C from the bench netlist, which holds only the listed cells, and nominal w and l miss the corner's sheet resistance, temperature and capacitance by over 20 % at slow and fast.
     - blocks model_f3db
     - The model bench reads kasbb_stage1_rc and kasbb_stage2_rc from spice/ and places every element alone between sources under the corner's header, so each resistor comes from its DC current and each capacitor from its admittance at 1 MHz, keyed by instance name. The switch resistance comes from a DC run of kasbb_testmux, and the OTA's gain, open loop, noise density, offset and DC transfer from runs of kasbb_ota fed by kasbb_bias. The model then lands within 0.3 % of the transistors at every corner of the box.
     - model_f3db row, make sweep
   * - R18
     - A planted model fault that swaps R2 and R3 of a stage moves only the DC gain, because the MFB denominator is symmetric in R2 and R3, so model_f3db does not catch it.
     - blocks the model fault
     - The planted fault stage2_r1_r3_swapped swaps the wiring of stage 2's R1 and R3 and keeps their names. The transistors' -3 dB frequency falls to 0.652 MHz at tt while the model stays at 0.958 MHz, an error of 47 %.
     - faults check of signoff/kasbb.toml (stage2_r1_r3_swapped caught by model_f3db)
   * - T1
     - d_cosim runs only in the first analysis of an ngspice run, so an AC analysis after the calibration sees the reset code and the tuned rows read code 0 with no error in the log.
     - breaks a bench, blocks the f3db rows
     - The calibration transient (bench/calibrate.ctl) is the first analysis of the ac, noise, im3 and model decks, with no operating point before it. The code read at its end sets the bank-gate sources of the channel (bench/hold_code.ctl) before the AC, noise or second transient. The controllers are built with Verilator, whose model starts again in every later analysis, and the reference clock is stopped after the calibration so that the tuner stays in reset there.
     - f3db_tuned and every -3 dB row, with the code printed by the ac, noise, im3 and model benches
   * - T2
     - Two Icarus d_cosim instances in one ngspice run end in a segmentation fault.
     - breaks a bench
     - One top, bench/kasbb_cosim.sv, holds kasbb_testctl and kasbb_rctune with one input and one output vector, and every deck loads the one library that make cosim builds from it.
     - testmode rows and every tuned bench
   * - T3
     - The model bench takes C1 and C2 by fixed instance names and refuses any element other than a resistor or a capacitor, so switched bank units stop it.
     - breaks a bench, blocks model_f3db
     - The model bench runs the calibrated channel first, then places each bank (xc1a, xc1b, xc2a, xc2b) alone between sources with its gates at the tuned code and takes its capacitance from its admittance at 1 MHz. Pytest cases read a bank netlist, refuse one with a missing gate and check the gate levels of a known code.
     - model_f3db row, tests/test_model.py
   * - T4
     - The replica has no OTA, and the extracted OTA lowers the corner by several percent, which moves with the corner.
     - blocks f3db_tuned
     - The model bench prints the OTA's share, the transistors against the ideal-amplifier equations of the same measured networks at the tuned code: 4.01 % at tt, 3.96 % at slow and 3.92 % at fast in the extracted run, flatter than budgeted. The ideal-amplifier corner at the tuned code spans 1.040 (tt) to 1.046 MHz (slow), so the replica's own tracking and the quantisation set the spread. The replica resistor is scaled so that the tuned corner is centred over the nine corner and temperature points (centring 0.9805 in kasbb_tune, set from the decision points of the tune bench against the filter's corner at fixed codes). The tuned corner then spans 0.997 to 1.008 MHz over the nine points in the extracted run.
     - f3db_tuned at every corner and both temperature ends
   * - T5
     - Keeping the trial bit whenever the replica is too fast returns the largest code that is still too fast, up to one LSB low.
     - costs half of the 3 % row
     - The replica bank's fixed parts hold 55 A and 56 B units against the filter's 57 and 57, which takes in the comparator input, its kick on the threshold, the strip's own capacitance and the route load, and leaves the result on the nearest code. The cocotb bench checks the nearest code over a sweep of targets from -3 to 66 codes.
     - cocotb bench of kasbb_rctune (logic_bench), f3db_tuned
   * - T6
     - The replica resistor's own capacitance to the substrate does not scale with the code, and a small replica would carry 2 % of it.
     - costs margin
     - The replica holds about 17.1 pF at code 25 (80.5 units of 210.4 fF and 150 fF of route and bottom-plate load).
     - f3db_tuned at slow and fast
   * - T7
     - A single code bus would make the running filter step through every trial code during a calibration.
     - breaks the hold behaviour
     - kasbb_rctune drives trial[5:0] to kasbb_tune and code[5:0] to the channels. code resets to mid-scale and loads only at done.
     - cocotb bench (code held from start to done in every restart case), cmstart code-step cases
   * - T8
     - The code is fixed after calibration while the resistors and the OTA keep moving the corner by about -0.05 %/K.
     - overstates the tuned figure
     - The ac bench prints the corner at -40 and 85 C with the code held, and the datasheet gives the temperature change after which the calibration is restarted.
     - f3db_drift_low and f3db_drift_high rows, datasheet
   * - U1
     - A frame applies three sclk edges after csn rises, and a restart lowers done two or three clk periods later, so a tester that reads right after a restart with four idle sclk cycles would read done = 1 and the old code.
     - breaks the read-after-restart and force-and-check steps
     - done in the tuning view is done and not busy. busy is set by the restart frame in the sclk domain and cleared once the synchronised done has been seen low and then high after the tuner has acknowledged the restart (V1). The calibrated code is read from the result register, the forced code from its sclk register, never from the code bus, and the tuning view is {error, done, code}.
     - cocotb benches: restart_poll of kasbb_testctl (a poll after exactly four idle cycles reads done = 0 at 100 ns and 1 us sclk, with the done of the tuner stub falling 0.1 to 15 us after the restart) and of both controllers (restart_poll, restart_poll_slow), force_read and force_release (the forced code on the next read), malformed_tuning and malformed_frames (error in the tuning view); fault testctl_busy_unset, caught by logic_bench; tune bench rows tune_readback and tune_force at every corner
   * - U2
     - An off C2 unit's inner node rested near 0.04 V while its plate swung 0.25 V a side on the output, so the node dipped below ground and its junction and off switch conducted. In the 2 MHz range every B unit is off at every code.
     - costs IM3 margin
     - Every unit has a two-way switch. The second nfet (0.42/1 um) ties the inner node to the unit's own plate while its bit is low, so an off unit carries no signal. In the extracted run IM3 is -85.4 dBc at tt (code 25), the fixed-capacitor figure before the banks, and -85.0 dBc in the 2 MHz range. At slow and 85 C (code 3) it is -75.8 and -75.5 dBc, set by the output swing, since a run with ideal bank switches gives the same -75.8 dBc.
     - im3, im3_2m and im3_temperature rows
   * - U3
     - CI took about 37 minutes on 8 cores and about 300 CPU-minutes with 53 whole-channel calibration transients, beyond the 120-minute limit on a 2-core machine.
     - misses the CI time
     - The ac, noise and model benches calibrate in a tuner deck of their own (about 10 s) and then run the channel deck at its code, with kasbb_tune placed first in both decks so that a sample draws the same values. Each point calibrates once for both ranges, the drift and the noise of both ranges. Operating points go straight to source stepping. testmode runs with 100 ns steps on KLU, cmstart with 50 ns steps on KLU, and the loop bench at 20 points a decade from 100 kHz, with one stage's differential loop and the other stage's common-mode loop in one run. The im3 bench keeps the whole circuit in one deck. The clean-clone run of the release with the tuning frames took 23.6 minutes on 8 cores, 155 CPU-minutes of user time and 160 minutes of simulation runs (doc/records.rst shows the same codes both ways).
     - .ci/run on a clean clone, CPU table in the README
   * - U4
     - A second force without a release gives no edge on a synchronised force level, and a code that crosses bit by bit can show any mix for one clk period.
     - wrong code on the channels
     - Each force and each release frame flips force_toggle, which kasbb_rctune takes through two flops, and on the synchronised toggle it loads force_on and force_code, steady in their sclk registers, and puts the code on the bus register in one edge.
     - cocotb benches: force_twice and random_phases of kasbb_rctune (a second force loads its code on exactly the third clk edge, and the code bus moves to the one expected value on every edge), force_read of kasbb_testctl (the toggle flips again) and force_release of both controllers (a second force while forced, then release)
   * - U5
     - Split into 0.48 and 0.52 of the unit, the stage-2 C2 switch of 0.7 um becomes 0.34 and 0.36 um, under the kit's 0.42 um minimum width.
     - blocks the drawn bank
     - Both stage-2 C2 switches are 0.42 um, which puts about 20 % more junction at that OTA input. The tuned rows include it. The split itself is 0.4771 (A) to 0.5229 (B) of every unit, set at tt with both OTAs extracted: a fixed-code AC run at code 26 with the first split of 0.48 gave a 2 MHz to 1 MHz ratio of 1.992, and the split was lowered so that the tt code (25) gives 1.998 MHz in the 2 MHz range against 0.998 MHz in the 1 MHz range (ac bench of the extracted run).
     - f3db_2m_tuned, f3db_tuned, later the drawn bank's DRC
   * - D1
     - kasbb_tune put its bank's plate on the timing node with no bottom-plate or route load, while the stage networks load their banks, so silicon would tune about 1 % high.
     - puts f3db_tuned at risk
     - The replica node carries 150 fF, metal3 at 12 aF/um2 under its 118 A and 119 B units, and the replica was centred again on it (centring 0.9805, fixed parts of 55 A and 56 B units).
     - tune and ac benches, f3db_tuned at every corner and temperature, f3db_tuned_mismatch
   * - D2
     - Off units' inner nodes had no DC path. At slow and 85 C the calibration picks a low code, and the C2 off units' inner nodes swung below ground, so IM3 at slow_hot read -65.6 dBc at 0.5 Vppd and -57.3 dBc at 0.75 Vppd.
     - fails the usable level
     - Two-way switches as in U2. The im3 rows also run at 85 C (im3_temperature, im3_2m at 27 and 85 C), and the datasheet restates the usable level from those runs.
     - im3_temperature, im3_2m
   * - D3
     - start entered kasbb_rctune with no synchroniser, so an edge near clk could be lost.
     - wrong or missed calibration
     - start passes two flops whose reset value is high, so a start held high through reset gives no edge, and a calibration begins on the third clk edge after start rises. The datasheet says that start may come from any clock domain and must stay high for two clk periods.
     - cocotb benches: random_phases, restart and start_held of kasbb_rctune (start, restart, force_toggle and rst_n at random ps phases of clk, each action on exactly the third edge), start_pin of both controllers
   * - D4
     - range was not cleared when a calibration started, so it kept the flag of the calibration before.
     - stale flag
     - range is cleared on the edge at which a calibration begins and set with done.
     - cocotb bench of kasbb_rctune (range 0 from the start to done in every calibration)
   * - D5
     - rst_n is shared with kasbb_testctl, so a reset of the test port also returns the channels to mid-scale and recalibrates.
     - surprises a tester
     - Kept, and stated in the datasheet under Tuning frames.
     - reset test (rst_n while forced and in every tuning frame: code at 100000 at once and one calibration after the release), reset_in_frame of both controllers
   * - D6
     - The netlist comment put the comparator threshold within 0.13 mV of vdd/2, while it sits 0.64 to 1.16 mV above it at the latch.
     - wrong comment, a timing effect of 0.1 to 0.15 %
     - The comment in spice/kasbb_tune.spice gives 0.4 to 1.6 mV over the corners, which the replica's centring absorbs.
     - tune and ac benches, f3db_tuned at every corner and temperature
   * - D7
     - During a search a dropped trial bit left its replica unit's inner node at about -0.6 V.
     - junction conduction in the replica
     - The two-way switch of U2 ties an off unit's inner node to its own plate, in the replica as in the filter. The inner-node probe was not run again.
     - tune and ac benches, f3db_tuned at every corner and temperature
   * - D8
     - Off units' junctions weighed about four times more in the replica than in the filter's C1, a tracking term of about 0.4 % between codes 8 and 52.
     - costs tracking budget
     - The two-way switch of U2 gives every off unit the same junctions in the replica and in the filter, and the replica copies the stage-1 C1 A and B units.
     - f3db_tuned at every corner and temperature, f3db_tuned_mismatch, make crossed (0.996 to 1.009 MHz, doc/crossed.rst)
   * - D9
     - The two codes that the transistor corner adds come from the kit's poly-CD term, which moves res_high_po by 0.78 % with the FET corner, so the bank must cover them.
     - bank range
     - The bank has 57 fixed units at the nominal value over 82 (0.695 to 1.463), which gives codes 2 to 60 at every crossed corner.
     - tune_code_margin at every corner and at -40 and 85 C, make crossed (doc/crossed.rst)
   * - V1
     - A restart frame that applied within one sclk period after a running calibration raised done let busy count that calibration's low and high, so a poll five idle cycles later read done = 1 with the previous result.
     - a stale code on the readback
     - kasbb_rctune returns restart_ack, its synchronised restart toggle, which flips on the edge at which the calibration begins and done falls, and busy counts done only once restart_ack, taken through two sclk flops, equals the restart toggle (doc/failures.rst).
     - cocotb benches: restart_at_done of kasbb_testctl and restart_after_done of both controllers, each failing on the first build
   * - V2
     - The readback took the result straight from the clk domain. A calibration from the start pin sets no busy, and below about 230 kHz of sclk done_sync can stay high through it, so the readback could load the result as it changed.
     - a passing code on the readback
     - The result passes two sclk flops and a third holds the previous sample. done reads 1 only while the two agree, and the code is read from the flops (doc/failures.rst).
     - cocotb bench: start_pin_slow of kasbb_testctl, failing on the first build
   * - W1
     - The datasheet and README claimed differential settling within 1 us of a code or wide step, done readable with sclk stopped after a restart, and an exact test-pin figure.
     - false documents
     - Wording corrected.
     - no project run
   * - W2
     - The crossed-corner record gave the test-pin match as held at slow_hot (68.0 uV) from a loose transient, where converged operating points miss 100 uV.
     - false document
     - Record says missed there.
     - no project run
