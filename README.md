# kasbb

kasbb is the baseband channel-select filter of a zero-IF receiver for a 2.4 GHz short-range radio on SKY130. One channel is a fourth-order Butterworth lowpass with a 1.0 MHz corner and a gain of 4, built from two fully differential multiple-feedback active-RC biquads in res_high_po and cap_mim_m3_1. The I and Q paths each take one channel. Each biquad has a two-stage Miller OTA with a pfet_01v8 input pair sized for offset and a continuous-time CMFB with resistive sensing. A transmission-gate multiplexer shorts the input internally and routes either stage's output to a test pin.

```
 inp ─┐                                                                 ┌─ outp
      ├─ kasbb_testmux ─ kasbb_stage1 (Q 0.54, gain 4) ─ kasbb_stage2 (Q 1.31, gain 1) ─┤
 inn ─┘   series switches    │ s1p/s1n                          │ outp/outn   └─ outn
          input short        └──── observe switches, 2 kohm ────┘
                                          └─ testp / testn
 ibias (10 uA) ─ kasbb_bias ─ 10 uA to each OTA, vcm = 0.3 vdd
 short, obs1, obs2 from kasbb_testctl (mode_i or mode_q), set over rst_n, sclk, csn, sdi, sdo
```

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the test-mode frames, the results at each corner with their curves, and the limits of use.

## Results

Three sources give the figures below. The extracted run is `signoff run signoff/kasbb.toml`, in which both OTAs are the netlist that Magic extracts from the drawn kasbb_ota (capacitance only), while the bias, the multiplexer and the stage networks stay schematic with junction areas and estimated wire loads. The schematic run is `signoff sim signoff/kasbb.toml ac loop ota cmstart im3 noise offset testmode supply model --schematic`, with the same benches and the OTA schematic in place of its layout. The model column is the model bench of the extracted run (model/bench.py), which simulates the OTA, the multiplexer switch and every element of the two stage networks at the corner, feeds model/kasbb_model.py with them, and compares it with the channel's AC response on the same netlists. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Mismatch rows run at tt with fixed seeds.

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Model tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -3 dB frequency | 0.95 to 1.05 MHz at tt, 0.75 to 1.25 MHz | 0.962 MHz | 0.789 MHz | 1.212 MHz | 0.960 MHz | 0.788 MHz | 1.209 MHz | 0.958 MHz | 0.787 MHz | 1.206 MHz | ac, model |
| Model -3 dB error against the transistors | 3 % | 0.17 % | 0.12 % | 0.24 % | 0.20 % | 0.14 % | 0.28 % | | | | model |
| Input offset, sigma of 30 samples | 2.0 mV (stretch 1.5 mV) | 1.22 mV | | | 1.13 mV | | | | | | offset |
| Phase margin, stage 1 differential | 55 deg | 104 deg | 112 deg | 99 deg | 101 deg | 108 deg | 96 deg | | | | loop |
| Phase margin, stage 2 differential | 55 deg | 95 deg | 101 deg | 89 deg | 92 deg | 98 deg | 87 deg | | | | loop |
| Phase margin, stage 1 common mode | 55 deg | 74 deg | 78 deg | 70 deg | 72 deg | 76 deg | 69 deg | | | | loop |
| Phase margin, stage 2 common mode | 55 deg | 71 deg | 75 deg | 68 deg | 70 deg | 73 deg | 67 deg | | | | loop |
| OTA DC gain, CMFB closed, unloaded | 60 dB | 84.1 dB | 86.2 dB | 80.1 dB | 84.1 dB | 86.2 dB | 80.1 dB | | | | ota |
| CMFB settling, either rail or power-up | 10 us | 0.52 us | 0.85 us | 0.44 us | 0.58 us | 0.95 us | 0.50 us | | | | cmstart |
| Two-tone IM3, 0.5 Vppd a tone | -60 dBc (stretch -70 dBc on the model) | -85.5 dBc | -74.9 dBc | -87.0 dBc | -85.4 dBc | -74.9 dBc | -86.9 dBc | -80.3 dBc | -79.6 dBc | -80.2 dBc | im3, model |
| Input noise, 10 kHz to 1 MHz, 27 C and 85 C | 45 uV | 32.1, 37.1 uV | | | 32.2, 37.2 uV | | | 31.5 uV (27 C) | | | noise, model |
| Test-pin offset match, worst of 20 samples | 100 uV | 61 uV | | | 58 uV | | | | | | testmode |
| Test-pin offset match at fast on 1.62 V, worst of 20 | 100 uV | | | 75 uV | | | 72 uV | | | | testmode |
| Supply current | 2.5 mA | 1.34 mA | | | 1.34 mA | | | | | | supply |

The phase margins are the worst of normal, stage-1 observe and stage-2 observe mode. The settling figure is the worst of four rail cases and a power-up from 0 V, in which the CMFB error is already within 10 mV when vdd reaches its final value, at every corner. vcm itself needs 9.3 us at tt and 10.2 us at slow after a 5 us supply ramp to come within 10 mV, which the cmstart bench prints as vcm_startup_us. Magic writes each finger of the drawn OTA as a device of its own with its own mismatch draw, so the 30 seeds of the two runs are different draws of the same statistics. Over 300 samples on the extracted OTAs (`signoff sim signoff/kasbb.toml offset --samples 300`) the offset sigma is 1.10 mV. The OTA gain row also holds alone on the extracted OTA in `signoff run signoff/kasbb_ota.toml` (80.1 dB at fast). The testmode bench takes short, obs1 and obs2 from kasbb_testctl itself, run in Icarus through d_cosim. The testmode_offset_low_supply row repeats it at fast on the 1.62 V supply, the crossing at which the CMFB pair once left saturation (doc/failures.rst). With an ideal OTA the model would give 0.998 MHz at tt, 3.9 % off, so the OTA's measured open loop (two poles and a zero fitted to its AC response) enters the equations.

The test controller is judged apart from the analog corners, in the extracted run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| Failed checks, cocotb bench (1695 checks) and reset test (108 checks) | 0 | 0 | logic |
| Outputs unknown after reset | 0 | 0 | logic |
| Setup slack, worst of slow and fast, 5 % derate | 0 ns | 27.83 ns (slow) | flow |
| Hold slack, worst of slow and fast, 5 % derate | 0 ns | 0.157 ns (fast) | flow |
| Violations after detailed routing | 0 | 0 | flow |

Four planted faults are checked in the extracted run and in signoff/kasbb_ota.toml: cmfb_inputs_swapped (error amplifier gates swapped in schematic and drawing, caught by cmfb_settle), stage2_r1_r3_swapped (stage 2's R1 and R3 wiring swapped, so the model, which takes each value by instance name, no longer agrees with the transistors, caught by model_f3db), testctl_key_110 (the key compared as 110, caught by logic_bench) and pair_well_on_vdd (the pair's well strapped to vdd in the drawing, caught by lvs).

`make sweep` runs the model bench over the whole box of process, supply and temperature and the im3 bench against the tone level at slow. `make crossed` runs every channel bench at eight corners that cross process, supply, temperature and the passives (bench/crossed.toml). Neither is part of CI, and their results are in doc/sweep.rst and doc/crossed.rst. The untuned -3 dB frequency leaves the 0.75 to 1.25 MHz window at the signed-off corners taken to the other end of the temperature range, 1.296 MHz at fast and -40 C and 0.738 MHz at slow and 85 C. The f3db_temperature row checks this in CI and stands in signoff/pending, because the kit's R and C spread alone fills the window and only an RC tuning loop can hold it (doc/failures.rst). IM3 reaches -60 dBc at slow between 0.9 and 1.0 Vppd a tone.

## Layout

![kasbb_ota](doc/kasbb_ota_layout.png)

layout/kasbb_ota.py draws kasbb_ota on the kit's layers with klayout.db, and `make gds` writes build/gds/kasbb_ota.gds. The cell is 101.6 um by 217.6 um (22,111 um2 in the lvs check). From the bottom, the rows are the output nfets (xm6/xm7, common centroid ABBAABBA), the first-stage loads (xm3/xm4, ABBA, low-vt), the CMFB diodes (xmda/xmdb, ABBA, low-vt), the two cascodes in the wells of their own sources, the input pair (xm1/xm2 as (ABBA) x 8 two-finger units, one dummy at each end, in its own n-well on the tail), the CMFB pair (xmea/xmeb, (ABBA) x 6 with dummies, in its own well on vdd) and one mirror-symmetric row of every pfet on ib. Above them lie the poly resistors, with the sense resistors folded into nine strips each, and the MIM capacitors, the Miller pairs at the sides and the sense leads at the centre. Each row sits in its own tap ring and brings its nets out on met2 rails, and met3 trunks, mirrored about the centre line, join the rows. `make picture` renders doc/kasbb_ota_layout.png from the GDS.

signoff/kasbb_ota.toml checks the drawn OTA alone: Magic and KLayout DRC, LVS by Magic and netgen, and the gain row on its extracted netlist. The planted fault pair_well_on_vdd straps the input pair's well ring to vdd in the drawing and is caught by lvs.

## Use

```
make run     # every bench at tt, the model and the logic bench, then the table of results
make test    # pytest, the GDS, signoff run on both configurations, then the open items
```

`make op` prints the operating point of every OTA device at tt, slow and fast from the schematic, since an extracted netlist renumbers its devices. `make cosim` builds build/testctl_cosim (bench/testctl_cosim.sv around rtl/kasbb_testctl.sv), which the testmode bench loads through d_cosim, and `make run` and `make signoff` build it first. `make logic` and `make flow` run the controller's bench and its OpenROAD flow alone. `make sweep` and `make plots` remake doc/sweep.rst and the datasheet's curves, and `make crossed` runs the crossed corners into build/crossed/. .ci/run installs Icarus where it is missing and the Python packages of requirements.txt, and calls `make test`.

## Tools

The project needs ngspice, Magic, netgen, KLayout with its Python module (klayout), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the SKY130 kit under $PDK_ROOT, Python 3 with numpy, scipy, control, cocotb, matplotlib and pytest, and `signoff`, the sign-off command. `signoff run` judges every row of signoff/kasbb.limits.toml over the corners and the mismatch samples, with the two rows that signoff/kasbb.toml adds at crossed conditions, and signoff/kasbb_ota.toml adds DRC, LVS and the extracted gain row of the drawn OTA. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. signoff/kasbb.toml ends in SIGNOFF OPEN for now, with the f3db_temperature row on that list.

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
| vdd, vss | supply | 1.62 to 1.98 V |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: kasbb_ota, kasbb_bias, kasbb_testmux (the signoff cells), kasbb_stage1, kasbb_stage2, kasbb_channel |
| rtl/ | kasbb_testctl, the serial test controller |
| model/ | the Python model, its command bench and decks, and the sweep and plot scripts |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| layout/ | the drawing script of kasbb_ota and the script that renders its picture |
| bench/ | ngspice testbenches, their shared fixture, the IM3 post script, the d_cosim wrapper, and the logic and flow benches |
| signoff/ | the two configurations, the locked limits and the open items |
| tests/ | pytest cases, the cocotb bench and reset test under tests/logic, own inputs under tests/cases, and planted faults under tests/faults |
| doc/ | datasheet and its curves, sweep results, design review table and design failure notes |
