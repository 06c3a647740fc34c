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

Two runs give the figures below. The extracted run is `signoff run signoff/kasbb.toml`, in which both OTAs are the netlist that Magic extracts from the drawn kasbb_ota (capacitance only), while the bias, the multiplexer and the stage networks stay schematic with junction areas and estimated wire loads. The schematic run is `signoff sim signoff/kasbb.toml ac loop ota cmstart im3 noise offset testmode supply --schematic`, with the same netlists and the OTA schematic in place of its layout. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Mismatch rows run at tt with fixed seeds.

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|---|
| -3 dB frequency | 0.95 to 1.05 MHz at tt, 0.75 to 1.25 MHz | 0.962 MHz | 0.789 MHz | 1.211 MHz | 0.960 MHz | 0.788 MHz | 1.209 MHz | ac |
| Input offset, sigma of 30 samples | 2.0 mV (stretch 1.5 mV) | 1.15 mV | | | 0.87 mV | | | offset |
| Phase margin, stage 1 differential | 55 deg | 104 deg | 112 deg | 99 deg | 101 deg | 108 deg | 96 deg | loop |
| Phase margin, stage 2 differential | 55 deg | 95 deg | 101 deg | 89 deg | 92 deg | 98 deg | 87 deg | loop |
| Phase margin, stage 1 common mode | 55 deg | 72 deg | 76 deg | 69 deg | 70 deg | 75 deg | 68 deg | loop |
| Phase margin, stage 2 common mode | 55 deg | 68 deg | 73 deg | 66 deg | 67 deg | 71 deg | 65 deg | loop |
| OTA DC gain, CMFB closed, unloaded | 60 dB | 85.3 dB | 89.0 dB | 79.6 dB | 85.3 dB | 89.0 dB | 79.6 dB | ota |
| CMFB settling, either rail or power-up | 10 us | 0.49 us | 0.81 us | 0.45 us | 0.56 us | 0.92 us | 0.52 us | cmstart |
| Two-tone IM3, 0.5 Vppd a tone | -60 dBc | -85.7 dBc | -75.0 dBc | -86.7 dBc | -85.7 dBc | -75.0 dBc | -86.7 dBc | im3 |
| Input noise, 10 kHz to 1 MHz, 27 C and 85 C | 45 uV | 34.1, 38.9 uV | | | 34.1, 38.9 uV | | | noise |
| Test-pin offset match, worst of 20 samples | 100 uV | 57 uV | | | 66 uV | | | testmode |
| Supply current | 2.5 mA | 1.35 mA | | | 1.35 mA | | | supply |

The phase margins are the worst of normal, stage-1 observe and stage-2 observe mode. The settling figure is the worst of four rail cases and a power-up from 0 V, in which the CMFB error is already within 10 mV when vdd reaches its final value, at every corner. vcm itself needs 9.3 us at tt and 10.1 us at slow after a 5 us supply ramp to come within 10 mV, which the cmstart bench prints as vcm_startup_us. Magic writes each finger of the drawn OTA as a device of its own with its own mismatch draw, so the 30 seeds of the two runs are different draws of the same statistics. Over 300 samples on the extracted OTAs (`signoff sim signoff/kasbb.toml offset --samples 300`) the offset sigma is 0.97 mV. The OTA gain row also holds alone on the extracted OTA in `signoff run signoff/kasbb_ota.toml` (79.6 dB at fast). The rows of the Python model, the test controller and its flow are not built yet and stand in signoff/pending.

## Layout

![kasbb_ota](doc/kasbb_ota_layout.png)

layout/kasbb_ota.py draws kasbb_ota on the kit's layers with klayout.db, and `make gds` writes build/gds/kasbb_ota.gds. The cell is 101.6 um by 211.9 um (21,532 um2 in the lvs check). From the bottom, the rows are the output nfets (xm6/xm7, common centroid ABBAABBA), the first-stage loads (xm3/xm4, ABBA), the CMFB diodes (xmda/xmdb, ABBA), the two cascodes in the wells of their own sources, the input pair (xm1/xm2 as (ABBA) x 8 two-finger units, one dummy at each end, in its own n-well on the tail), the CMFB pair (xmea/xmeb, (ABBA) x 6 with dummies, in its own well) and one mirror-symmetric row of every pfet on ib. Above them lie the poly resistors, with the sense resistors folded into nine strips each, and the MIM capacitors, the Miller pairs at the sides and the sense leads at the centre. Each row sits in its own tap ring and brings its nets out on met2 rails, and met3 trunks, mirrored about the centre line, join the rows. `make picture` renders doc/kasbb_ota_layout.png from the GDS.

signoff/kasbb_ota.toml checks the drawn OTA alone: Magic and KLayout DRC, LVS by Magic and netgen, and the gain row on its extracted netlist. The planted fault pair_well_on_vdd straps the input pair's well ring to vdd in the drawing and is caught by lvs.

## Use

```
make run     # every bench at tt, then the table of results
make test    # pytest, the GDS, signoff run on both configurations, then the open items
```

`make op` prints the operating point of every OTA device at tt, slow and fast from the schematic, since an extracted netlist renumbers its devices. .ci/run installs the Python packages of requirements.txt and calls `make test`.

## Tools

The project needs ngspice, Magic, netgen, KLayout with its Python module (klayout), the SKY130 kit under $PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off command. `signoff run` judges every row of signoff/kasbb.limits.toml over the corners and the mismatch samples, and signoff/kasbb_ota.toml adds DRC, LVS and the extracted gain row of the drawn OTA. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
| layout/ | the drawing script of kasbb_ota and the script that renders its picture |
| bench/ | ngspice testbenches, their shared fixture and the IM3 post script |
| signoff/ | the two configurations, the locked limits and the open items |
| tests/ | pytest cases, and planted faults under tests/faults |
| doc/ | design review table, design failure notes and the layout picture |
