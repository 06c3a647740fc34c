# kasbb

kasbb is the baseband channel-select filter of a zero-IF receiver for a 2.4 GHz short-range radio on SKY130. One channel is a fourth-order Butterworth lowpass with a 1.0 MHz corner and a gain of 4, built from two fully differential multiple-feedback active-RC biquads in res_high_po and cap_mim_m3_1. The I and Q paths each take one channel. Each biquad has a two-stage Miller OTA with a pfet_01v8 input pair sized for offset and a continuous-time CMFB with resistive sensing. A transmission-gate multiplexer shorts the input internally and routes either stage's output to a test pin.

```
 inp ─┐                                                                 ┌─ outp
      ├─ kasbb_testmux ─ kasbb_stage1 (Q 0.54, gain 4) ─ kasbb_stage2 (Q 1.31, gain 1) ─┤
 inn ─┘   series switches    │ s1p/s1n                          │ outp/outn   └─ outn
          input short        └──── observe switches, 2 kohm ────┘
                                          └─ testp / testn
 ibias (10 uA) ─ kasbb_bias ─ 10 uA to each OTA, vcm = 0.3 vdd
 short, obs1, obs2 from the serial test controller (not built yet)
```

## Results

Every figure below comes from `signoff run signoff/kasbb.toml` on the schematic netlists (junction areas and estimated wire loads, no extraction). Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Mismatch rows run at tt with fixed seeds.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| -3 dB frequency | 0.95 to 1.05 MHz at tt, 0.75 to 1.25 MHz | 0.965 MHz | 0.792 MHz | 1.216 MHz | ac |
| Input offset, sigma of 30 samples | 2.0 mV (stretch 1.5 mV) | 1.18 mV | | | offset |
| Phase margin, stage 1 differential | 55 deg | 104 deg | 112 deg | 99 deg | loop |
| Phase margin, stage 2 differential | 55 deg | 95 deg | 101 deg | 89 deg | loop |
| Phase margin, stage 1 common mode | 55 deg | 72 deg | 77 deg | 69 deg | loop |
| Phase margin, stage 2 common mode | 55 deg | 68.5 deg | 73 deg | 66 deg | loop |
| OTA DC gain, CMFB closed, unloaded | 60 dB | 85.1 dB | 88.9 dB | 79.5 dB | ota |
| CMFB settling from either rail | 10 us | 0.47 us | 0.80 us | 0.43 us | cmstart |
| Two-tone IM3, 0.5 Vppd a tone | -60 dBc | -85.6 dBc | -75.0 dBc | -86.7 dBc | im3 |
| Input noise, 10 kHz to 1 MHz | 45 uV | 34.1 uV (27 C), 38.8 uV (85 C) | | | noise |
| Test-pin offset match, worst of 20 samples | 100 uV | 53 uV | | | testmode |
| Supply current | 2.5 mA | 1.35 mA | | | supply |

The phase margins are the worst of normal, stage-1 observe and stage-2 observe mode. The rows of the Python model, the test controller and its flow are not built yet and stand in signoff/pending, as do the drawn OTA and the extracted runs. Until the OTA is drawn, the -3 dB and offset rows are judged on the schematic.

## Use

```
make run     # every bench at tt, then the table of results
make test    # pytest, then signoff run on signoff/kasbb.toml, then the open items
```

.ci/run installs the Python packages of requirements.txt and calls `make test`.

## Tools

The project needs ngspice, the SKY130 kit under $PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off command. `signoff run` judges every row of signoff/kasbb.limits.toml over the corners and the mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
| bench/ | ngspice testbenches, their shared fixture and the IM3 post script |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest cases, and planted faults under tests/faults |
| doc/ | design review table and design failure notes |
