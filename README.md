# kasbb

kasbb is the baseband channel-select filter of a zero-IF receiver for a 2.4 GHz short-range radio on SKY130. One channel is a fourth-order Butterworth lowpass with a 1.0 MHz corner and a gain of 4, built from two fully differential multiple-feedback active-RC biquads in res_high_po and cap_mim_m3_1. The I and Q paths each take one channel. Each biquad has a two-stage Miller OTA with a pfet_01v8 input pair sized for offset and a continuous-time CMFB with resistive sensing. A transmission-gate multiplexer shorts the input internally and routes either stage's output to a test pin. Every filter capacitor is a fixed part and a six-bit binary bank, and an RC tuning loop, one for the I/Q pair, sets the code of all banks at power-up so that the corner sits at 1.000 MHz over process, supply, temperature and mismatch. Each bank is split into an A and a B sub-bank on the same code, and the static pin wide switches B off, which puts the same channel at 2.000 MHz with the code of the one calibration.

```
 inp ─┐                                                                 ┌─ outp
      ├─ kasbb_testmux ─ kasbb_stage1 (Q 0.54, gain 4) ─ kasbb_stage2 (Q 1.31, gain 1) ─┤
 inn ─┘   series switches    │ s1p/s1n     C1, C2 banks     │ outp/outn   C1, C2 banks └─ outn
          input short        └──── observe switches, 2 kohm ────┘    ▲ A and B bank lines
                                          └─ testp / testn            │
 c5..c0, wide ─► kasbb_range (A = c, B = c and not wide, B fixed = not wide, each with its inverse)
 ibias (10 uA) ─ kasbb_bias ─ 10 uA to each OTA, vcm = 0.3 vdd
 short, obs1, obs2 from kasbb_testctl (mode_i or mode_q), set over rst_n, sclk, csn, sdi, sdo
 c5..c0 of both channels from kasbb_rctune code[5:0] (clk 16 MHz, rst_n, start, done, range)
 kasbb_testctl ── force_on, force_code[5:0], force_toggle, restart ──► kasbb_rctune ── result[5:0], done ──► kasbb_testctl
   kasbb_rctune ── en, charge, latch, trial[5:0] ──► kasbb_tune (replica RC, clocked comparator) ── cmp ──►
```

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the test-mode frames, the tuning sequence, the results at each corner with their curves, and the limits of use.

## Results

Two sources give the figures below. The extracted run is `signoff run signoff/kasbb.toml` of the commit named in the build notes, in which both OTAs are the netlist that Magic extracts from the drawn kasbb_ota (capacitance only), while the bias, the multiplexer, kasbb_range, the stage networks with their banks and kasbb_tune stay schematic with junction areas and estimated wire loads. The model column is the model bench of the same run (model/bench.py), which calibrates, simulates the OTA, the multiplexer switch and every element and bank of the two stage networks at the tuned code, feeds model/kasbb_model.py with them, and compares it with the channel's AC response at that code. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Mismatch rows run at tt with fixed seeds.

Every -3 dB, noise and IM3 figure is the tuned corner. The ac, noise and model benches run the tuner deck first (kasbb_tune with kasbb_rctune through d_cosim) and then the channel deck at the code it found, with kasbb_tune placed first in both decks so that a mismatch sample draws the same values as one deck holding both would. The im3 bench holds the whole circuit in one deck at every corner, calibration and both two-tone transients. The 2 MHz figures use the code of the same calibration with wide high.

| Row | Limit | Extracted tt | slow | fast | Model tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|---|
| -3 dB frequency, tuned | 0.95 to 1.05 MHz at tt, 0.75 to 1.25 MHz | 0.998 MHz | 1.004 MHz | 1.001 MHz | 0.997 MHz | 1.003 MHz | 1.000 MHz | ac, model |
| Tuned code | | 25 | 7 | 51 | | | | ac |
| Model -3 dB error against the transistors | 3 % | 0.14 % | 0.12 % | 0.13 % | | | | model |
| Input offset, sigma of 30 samples | 2.0 mV (stretch 1.5 mV) | 1.16 mV | | | | | | offset |
| Phase margin, stage 1 differential | 55 deg | 96.3 deg | 103.1 deg | 91.2 deg | | | | loop |
| Phase margin, stage 2 differential | 55 deg | 88.3 deg | 94.3 deg | 83.1 deg | | | | loop |
| Phase margin, stage 1 common mode | 55 deg | 69.8 deg | 73.6 deg | 66.9 deg | | | | loop |
| Phase margin, stage 2 common mode | 55 deg | 67.7 deg | 71.5 deg | 65.3 deg | | | | loop |
| OTA DC gain, CMFB closed, unloaded | 60 dB | 84.1 dB | 86.3 dB | 80.1 dB | | | | ota |
| CMFB settling, either rail, power-up, code or range step | 10 us | 0.58 us | 0.93 us | 0.50 us | | | | cmstart |
| Two-tone IM3, 0.5 Vppd a tone | -60 dBc (stretch -70 dBc on the model) | -85.4 dBc | -74.8 dBc | -86.5 dBc | -80.4 dBc | -79.7 dBc | -80.3 dBc | im3, model |
| Input noise, 10 kHz to 1 MHz, 27 C and 85 C | 45 uV | 31.2, 34.8 uV | | | 30.5 uV (27 C) | | | noise, model |
| Test-pin offset match, worst of 20 samples | 100 uV | 56 uV | | | | | | testmode |
| Test-pin offset match at fast on 1.62 V, worst of 20 | 100 uV | | | 82 uV | | | | testmode |
| Supply current | 2.5 mA | 1.34 mA | | | | | | supply |

The test-pin figures come from a transient at ngspice's default tolerances, which solve the input-short operating point only loosely, so they are approximate and the tt figure reads low.

The tuning loop and the 2 MHz range have rows of the project's own in signoff/kasbb.toml, judged in the same run.

| Row | Limit | Result | Bench |
|---|---|---|---|
| f3db_tuned, every corner calibrated and measured at -40, 27 and 85 C | 0.97 to 1.03 MHz (stretch 0.98 to 1.02) | 0.997 (slow, 85 C) to 1.008 MHz (tt, -40 C), stretch met | ac |
| f3db_tuned_mismatch, 30 samples at tt, each calibrated anew | 0.97 to 1.03 MHz | 0.994 to 1.013 MHz (codes 24 and 25) | ac |
| f3db_drift_low and f3db_drift_high, code held from the calibration temperature to -40 and 85 C | 0.75 and 1.25 MHz | 0.937 MHz (slow, calibrated at -40 C) and 1.071 MHz (fast, calibrated at 85 C) | ac |
| f3db_temperature, every corner at -40 and 85 C | 0.75 to 1.25 MHz | 0.997 to 1.008 MHz | ac |
| f3db_2m_tuned, 2 MHz range, every corner at -40, 27 and 85 C | 1.94 to 2.06 MHz | 1.972 (slow, 85 C) to 2.046 MHz (fast, -40 C) | ac |
| f3db_2m_mismatch, the same 30 samples | 1.94 to 2.06 MHz | 1.986 to 2.030 MHz | ac |
| f3db_2m_drift_low and f3db_2m_drift_high | 1.5 and 2.5 MHz | 1.860 MHz (slow, calibrated at -40 C) and 2.168 MHz (fast, calibrated at 85 C) | ac |
| range_ratio, 2 MHz over 1 MHz corner at mid-scale, no calibration | 1.96 to 2.04 | 2.009 (tt), 2.028 (slow), 1.988 (fast) | range |
| noise_2m, 10 kHz to 2 MHz, 27 and 85 C | 64 uV | 43.3, 48.5 uV | noise |
| im3_2m, 200 and 220 kHz, 0.5 Vppd a tone, every corner at 27 and 85 C | -60 dBc | -75.5 dBc (slow, 85 C) to -90.2 dBc | im3 |
| im3_temperature, 1 MHz range at 85 C, every corner | -60 dBc | -75.8 dBc (slow), -83.6 dBc (tt), -86.5 dBc (fast) | im3 |
| tune_code_margin, every corner and at -40 and 85 C | 2 LSB | 3 LSB (code 3 at slow and 85 C) | tune |
| tune_time, rst_n to done | 10 us | 8.89 us | tune |
| tune_readback, code read over sdo after calibration minus the code on the bus, every corner and at -40 and 85 C | 0 | 0 | tune |
| tune_force, code on the bus after a force frame of 101010 minus 42, every corner and at -40 and 85 C | 0 | 0 | tune |
| comparator_offset, sigma of 30 samples at tt | 1.5 mV | 1.21 mV | comparator |

The phase margins are the worst of normal, stage-1 observe and stage-2 observe mode at codes 0 and 63 in both ranges. The settling figure is the worst of four rail cases, a power-up from 0 V, two steps of the code from mid-scale to either end and two toggles of wide while the channel runs. vcm itself needs 9.3 us at tt and 10.2 us at slow after a 5 us supply ramp to come within 10 mV, which the cmstart bench prints as vcm_startup_us. The offset, testmode, ota and supply benches run at mid-scale, because the code sets capacitors only and moves no DC figure. Magic writes each finger of the drawn OTA as a device of its own with its own mismatch draw, and each bank unit and switch draws its own mismatch too. The bank added many devices ahead of the OTAs in the netlist, so the fixed seeds now draw other values for the OTAs than before, which moved the offset sigma from 1.02 to 1.16 mV and the worst test-pin sample at fast on 1.62 V from 41 to 82 uV. The OTA gain row also holds alone on the extracted OTA in `signoff run signoff/kasbb_ota.toml` (80.1 dB at fast). The testmode bench takes short, obs1 and obs2 from kasbb_testctl itself through d_cosim. With an ideal OTA the model would give 1.040 MHz at tt, 4.2 % above the transistors, so the OTA's measured open loop (two poles and a zero fitted to its AC response) enters the equations. With the two-way unit switches the IM3 at tt is back at the fixed-capacitor figure (-85.4 dBc in both eras), and at slow it is set by the output swing, as before the banks. At slow and 85 C (code 3) a run with ideal switches in the banks gives -75.80 dBc against -75.82 dBc with the kit's devices (a run outside CI).

The two controllers are judged apart from the analog corners, in the extracted run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| Failed checks, cocotb benches of kasbb_testctl (17,226 checks), kasbb_rctune (36,003 checks) and both in kasbb_control (1,839 checks), and reset test of both (1,374 checks) | 0 | 0 | logic |
| Outputs unknown after reset | 0 | 0 | logic |
| Setup slack, worst of slow and fast, 5 % derate | 0 ns | 0.680 ns (slow, clk) | flow |
| Hold slack, worst of slow and fast, 5 % derate | 0 ns | 0.145 ns (fast, reset removal) | flow |
| Violations after detailed routing | 0 | 0 | flow |

The flow places kasbb_testctl and kasbb_rctune side by side (rtl/kasbb_control.sv, 463 cells, 5,934 um2 of cells) with sclk at 10 MHz and clk at 16 MHz as asynchronous clocks. charge and latch must reach their pins within 3 ns of the clock edge, which sets the setup slack. The controllers are joined by the tuning frames of the test port: kasbb_testctl sends force_on, force_code[5:0], force_toggle and restart to kasbb_rctune, which returns result[5:0], done and restart_ack. Every toggle and level crosses through two flops, and the force word and the result are read only while their toggle or two agreeing samples show them steady (datasheet, Tuning frames). The benches drive csn, sdi, start and rst_n at random phases of both clocks with fixed seeds. The cocotb bench of both controllers runs the tester's sequences against the behavioural replica: a restart and a poll after exactly four idle cycles, which reads done = 0, a force and a read of the forced code, a second force while forced, a release, every malformed tuning frame and a reset in the middle of each.

Eight planted faults are checked in the extracted run and in signoff/kasbb_ota.toml: cmfb_inputs_swapped (error amplifier gates swapped in schematic and drawing, caught by cmfb_settle), stage2_r1_r3_swapped (stage 2's R1 and R3 wiring swapped, so the model, which takes each value by instance name, no longer agrees with the transistors, caught by model_f3db), testctl_key_110 (the key compared as 110, caught by logic_bench), testctl_busy_unset (a restart frame leaves busy low, so a poll right after a restart reads the done and the code of the calibration before it, caught by logic_bench), rctune_keep_on_low (the trial bit kept when cmp is low, caught by logic_bench), tune_comparator_swapped (the comparator inputs of kasbb_tune swapped, which drives the code to an end of the bank, caught by tune_code_margin), range_bfixed_on_wide (kasbb_range drives B's fixed part from wide instead of its inversion, so that part is off in the 1 MHz range and on in the 2 MHz range, caught by range_ratio) and pair_well_on_vdd (the pair's well strapped to vdd in the drawing, caught by lvs).

`make sweep` runs the model bench and the ac bench, each with its own calibration, over the whole box of process, supply and temperature, and the im3 bench against the tone level at slow, -40 and 85 C. `make crossed` runs the channel benches and the tune bench at eight corners that cross process, supply, temperature and the passives (bench/crossed.toml). Neither is part of CI, and their results are in doc/sweep.rst and doc/crossed.rst. At the crossed corners the tuned corner stays within 0.996 to 1.009 MHz and 1.972 to 2.046 MHz, and the code within 2 to 60, so the bank keeps 2 LSB at every crossing. Over the box the tuned corner stays within 0.996 to 1.009 MHz and 1.972 to 2.046 MHz on transistors, and the supply moves it by at most 0.4 %. One box point (tt, 1.62 V, 27 C) has no model figure, because the model bench's OTA deck lost its operating point there, and its ac run reads 1.994 MHz in the 2 MHz range. IM3 stays below -60 dBc at slow up to 0.75 Vppd a tone in both ranges at -40 and 85 C, and the output clips at 0.9 Vppd at 85 C.

## Layout

![kasbb_ota](doc/kasbb_ota_layout.png)

layout/kasbb_ota.py draws kasbb_ota on the kit's layers with klayout.db, and `make gds` writes build/gds/kasbb_ota.gds and then, by layout/kasbb_ota_lef.tcl in Magic, its LEF abstract build/lef/kasbb_ota.lef, in which each port is a pin on the metal of its own net, in the order of the schematic's port list, and every other piece of metal is an obstruction. The cell is 101.6 um by 217.6 um (22,111 um2 in the lvs check). From the bottom, the rows are the output nfets (xm6/xm7, common centroid ABBAABBA), the first-stage loads (xm3/xm4, ABBA, low-vt), the CMFB diodes (xmda/xmdb, ABBA, low-vt), the two cascodes in the wells of their own sources, the input pair (xm1/xm2 as (ABBA) x 8 two-finger units, one dummy at each end, in its own n-well on the tail), the CMFB pair (xmea/xmeb, (ABBA) x 6 with dummies, in its own well on vdd) and one mirror-symmetric row of every pfet on ib. Above them lie the poly resistors, with the sense resistors folded into nine strips each, and the MIM capacitors, the Miller pairs at the sides and the sense leads at the centre. Each row sits in its own tap ring and brings its nets out on met2 rails, and met3 trunks, mirrored about the centre line, join the rows. `make picture` renders doc/kasbb_ota_layout.png from the GDS.

signoff/kasbb_ota.toml checks the drawn OTA alone: Magic and KLayout DRC, LVS by Magic and netgen, the LEF abstract against the layout, and the gain row on its extracted netlist. The planted fault pair_well_on_vdd straps the input pair's well ring to vdd in the drawing and is caught by lvs.

## Use

```
make run     # every bench at tt side by side, a line as each ends, then the table of results
make test    # pytest, the GDS, signoff run on both configurations, then the open items
```

`make run` runs every bench at tt through bench/typical.py, side by side under a cap of JOBS cores (8 by default), each in build/run/BENCH, and prints a line as each bench finishes. Its table leaves out the f3db and 2 MHz mismatch rows and takes offset, testmode and the comparator from 5 samples instead of 30 or 20, which the table says. It took 5.0 minutes and 31 CPU-minutes on 8 cores on a clean clone of 0519db9, whose decks are those of this release, set by the im3 runs of about 5 minutes each. `make test` runs the full counts.

`make op` prints the operating point of every OTA device at tt, slow and fast from the schematic, since an extracted netlist renumbers its devices. `make cosim` builds build/cosim/kasbb_cosim.so with Verilator through ngspice's vlnggen script, from bench/kasbb_cosim.sv around rtl/kasbb_testctl.sv and rtl/kasbb_rctune.sv. Every deck that runs logic (testmode, tune and the calibrated ac, noise, im3 and model benches) loads that one library through d_cosim, and `make run` and `make signoff` build it first. Verilator is used because an Icarus model cannot start again in the analyses that follow a calibration. `make logic` and `make flow` run the controllers' benches and their OpenROAD flow alone. `make sweep` and `make plots` remake doc/sweep.rst and the datasheet's curves (`python3 model/plots.py --from build/signoff/kasbb` draws them from a finished sign-off run instead), and `make crossed` runs the crossed corners into build/crossed/ (`make crossed CROSSED_BENCHES="ac tune" CROSSED_SAMPLES="--samples 0"` the tuned corner alone). .ci/run installs Icarus, Verilator and g++ where they are missing and the Python packages of requirements.txt, and calls `make test`.

## Tools

The project needs ngspice, Magic, netgen, KLayout with its Python module (klayout), Icarus Verilog, Verilator with g++, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the SKY130 kit under $PDK_ROOT, Python 3 with numpy, scipy, control, cocotb, matplotlib and pytest, and `signoff`, the sign-off command. `signoff run` judges every row of signoff/kasbb.limits.toml over the corners and the mismatch samples, with the rows of the tuning loop, the 2 MHz range and the two rows at crossed conditions that signoff/kasbb.toml adds, and signoff/kasbb_ota.toml adds DRC, LVS, the LEF abstract and the extracted gain row of the drawn OTA. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The list holds no failing row now, only the drawn stage networks, which are not built yet.

## Build notes

CI runs `bash .ci/run`, which installs what it needs and calls `make test`. On this machine's 8 cores a clean clone of commit 9d339d2 with an empty HOME took 11.8 minutes and 74 CPU-minutes of user time, and the results above come from that run. The simulation runs in the table below add up to 77 minutes, each counted from the creation of its log to its last line. The table gives the time of each bench's runs in that run, read by `python3 bench/cpu_table.py build/signoff/kasbb` from the creation and last write of each run's log. Every ngspice run is one thread, so its time is its CPU time while it has a core to itself. Planted faults rerun their row at every corner, one corner after another, after every other check. The im3 bench counts its post script as a run of its own. The same decks added up to 160, 151, 138, 73 and 77 minutes in the clean-clone runs of d7a0024, 15d74e7, 7d2350e, 90c893d and 9d339d2, and the whole run took 23.6, 22.8, 19.9, 10.9 and 11.8 minutes, so the speed of this machine moves by about a factor of two from one run to another (im3 51.1, 51.7, 43.8, 22.4 and 24.3 minutes).

| Bench | Runs | CPU-minutes | Longest run (s) |
|---|---|---|---|
| im3 | 18 | 24.3 | 175 |
| ac | 42 | 15.3 | 55 |
| testmode | 40 | 8.5 | 16 |
| comparator | 30 | 7.0 | 16 |
| loop | 3 | 3.3 | 87 |
| offset | 30 | 2.5 | 7 |
| flow | 1 | 2.4 | 144 |
| fault cmfb_inputs_swapped: cmstart | 3 | 2.1 | 53 |
| cmstart | 3 | 1.9 | 42 |
| fault stage2_r1_r3_swapped: model | 3 | 1.3 | 28 |
| model | 3 | 1.3 | 26 |
| tune | 9 | 1.0 | 8 |
| fault tune_comparator_swapped: tune | 6 | 0.8 | 9 |
| fault testctl_key_110: logic | 1 | 0.8 | 48 |
| fault testctl_busy_unset: logic | 1 | 0.8 | 47 |
| fault rctune_keep_on_low: logic | 1 | 0.7 | 44 |
| fault range_bfixed_on_wide: range | 3 | 0.7 | 16 |
| logic | 1 | 0.7 | 39 |
| range | 3 | 0.5 | 10 |
| noise | 2 | 0.4 | 12 |
| supply | 1 | 0.4 | 23 |
| ota | 3 | 0.1 | 2 |
| fault range_bfixed_on_wide: run | 2 | 0.1 | 4 |
| fault stage2_r1_r3_swapped: run | 2 | 0.1 | 4 |
| fault cmfb_inputs_swapped: other | 2 | 0.1 | 3 |
| cells | 2 | 0.1 | 2 |
| fault cmfb_inputs_swapped: run | 2 | 0.1 | 3 |
| fault testctl_busy_unset: other | 1 | 0.0 | 1 |
| fault testctl_key_110: other | 1 | 0.0 | 1 |
| fault range_bfixed_on_wide: other | 1 | 0.0 | 1 |
| fault stage2_r1_r3_swapped: other | 1 | 0.0 | 1 |
| fault tune_comparator_swapped: other | 1 | 0.0 | 1 |
| fault rctune_keep_on_low: other | 1 | 0.0 | 1 |
| all | 223 | 77.1 | 175 |

The fault rows are the reruns of the planted faults, and the "run" rows of each fault are its extraction of the drawn OTA. On a 2-core machine the same run would take about 40 minutes at the speed of this run and about 80 minutes at the speed of the slowest run above, an estimate from the CPU time, not a run.

## Ports of kasbb_channel

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.3 vdd from the driving stage |
| outp, outn | output | differential output, common mode at vcm, for 2 pF a side and 50 kohm differential |
| testp, testn | output | test pins, for a tester of 1 Mohm and 20 pF to ground |
| vcm | output | 0.3 vdd from a 210 kohm source, for gates only |
| ibias | input | 10 uA reference current, sunk by kasbb_bias |
| short | input | high opens the input and shorts the stage-1 input through the replica switches |
| obs1, obs2 | input | high routes the stage-1 or stage-2 output to the test pins, never both |
| c0 to c5 | input | bank code, c5 the MSB, from code[5:0] of kasbb_rctune, CMOS levels on vdd |
| wide | input | high selects the 2 MHz range, static, set by the SoC between packets, CMOS level on vdd |
| vdd, vss | supply | 1.62 to 1.98 V |

## Ports of the tuning loop

| Block | Port | Direction | Description |
|---|---|---|---|
| kasbb_tune | charge, latch, en | input | from kasbb_rctune, CMOS levels on vdd |
| kasbb_tune | t0 to t5 | input | trial code of the replica bank, t5 the MSB |
| kasbb_tune | cmp | output | high when the replica crossed vdd/2 before latch rose, held until the next latch |
| kasbb_tune | vdd, vss | supply | 1.62 to 1.98 V, no static current while en is low |
| kasbb_rctune | clk | input | 16 MHz reference |
| kasbb_rctune | rst_n | input | asynchronous reset, active low, released on clk; a calibration follows every release |
| kasbb_rctune | start | input | from any clock domain, taken through two flops; a rising edge starts a calibration |
| kasbb_rctune | cmp | input | from kasbb_tune |
| kasbb_rctune | force_on, force_code[5:0], force_toggle, restart | input | from kasbb_testctl, the toggles taken through two flops |
| kasbb_rctune | en, charge, latch, trial[5:0] | output | to kasbb_tune |
| kasbb_rctune | code[5:0] | output | to c5..c0 of both channels, mid-scale from reset, the result loaded at done or the forced code while forced |
| kasbb_rctune | result[5:0], restart_ack | output | to kasbb_testctl, the last calibration's code and the acknowledged restart toggle |
| kasbb_rctune | done, range | output | calibration finished; result at 0 or 63, cleared when a calibration starts |
| kasbb_testctl | code[5:0], done, restart_ack | input | result, done and restart_ack of kasbb_rctune, each taken through two sclk flops |
| kasbb_testctl | force_on, force_code[5:0], force_toggle, restart | output | to kasbb_rctune, set by the force, release and restart frames |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: kasbb_ota, kasbb_bias, kasbb_testmux, kasbb_bank, kasbb_range, kasbb_tune (the signoff cells), kasbb_stage1, kasbb_stage2, kasbb_channel |
| rtl/ | kasbb_testctl, the serial test controller, kasbb_rctune, the tuning logic, and kasbb_control, the flow's top that holds both |
| model/ | the Python model, its command bench and decks, and the sweep and plot scripts |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| layout/ | the drawing script of kasbb_ota and the script that renders its picture |
| bench/ | ngspice testbenches, their shared fixture, the calibration circuit and its control scripts, the IM3 post script, the d_cosim top, and the logic and flow benches |
| signoff/ | the two configurations, the locked limits and the open items |
| tests/ | pytest cases, the cocotb benches and reset test under tests/logic, own inputs under tests/cases, and planted faults under tests/faults |
| doc/ | datasheet and its curves, sweep, crossed-corner and mismatch records, design review table and design failure notes |
