kasbb channel-select filter
===========================

kasbb is one channel of the baseband channel-select filter for the zero-IF receiver of a 2.4 GHz short-range radio on SKY130. It is a fourth-order Butterworth lowpass with a -3 dB frequency of 0.96 MHz and a gain of 4 (12 dB), built from two fully differential multiple-feedback active-RC biquads in res_high_po and cap_mim_m3_1. The I and Q paths each instantiate one channel. Each biquad has a two-stage Miller OTA with a pfet_01v8 input pair sized for offset and continuous-time common-mode feedback with resistive sensing. A transmission-gate multiplexer shorts the input internally and routes either stage's output to a pair of test pins, and the serial test controller kasbb_testctl sets the multiplexers of both channels.

::

   inp ─┐                                                                   ┌─ outp
        ├─ kasbb_testmux ─ kasbb_stage1 (Q 0.541, gain 4) ─ kasbb_stage2 (Q 1.307, gain 1) ─┤
   inn ─┘   series switches     │ s1p/s1n                           │ outp/outn   └─ outn
            input short         └──── observe switches, 2 kohm ─────┘
                                            └─ testp / testn
   ibias (10 uA) ─ kasbb_bias ─ 10 uA to each OTA, vcm = 0.3 vdd
   short, obs1, obs2 ◄── kasbb_testctl mode_i (I channel) or mode_q (Q channel)
                          rst_n, sclk, csn, sdi, sdo

Each stage puts R1 from its input to an inner node X, R2 from X to the output, R3 from X to the OTA input, C2 from the OTA input to the output and a floating C1 between the two X nodes. All of the gain sits in the low-Q first stage, so the second OTA's offset and noise count a quarter at the input. Input and output common mode both sit at vcm, so no DC current flows in the filter resistors.

.. list-table:: Stage values as built (half circuit, nominal)
   :header-rows: 1

   * - Stage
     - f0
     - Q
     - Gain
     - R1
     - R2
     - R3
     - C1 (half circuit)
     - C2
   * - 1
     - 0.96 MHz
     - 0.5412
     - 4
     - 2.92 kohm + switch + 50 ohm source
     - 12 kohm
     - 2.4 kohm
     - 71.8 pF
     - 12.3 pF
   * - 2
     - 0.96 MHz
     - 1.3066
     - 1
     - 12 kohm
     - 12 kohm
     - 6.0 kohm
     - 69.4 pF
     - 5.1 pF

C1 and C2 sit 4.0 % under the ideal-amplifier values, because the OTA's gain-bandwidth of about 46 MHz (46 to 48 MHz over the three corners, model bench of the extracted run) lowers each pole frequency by about that much.

Pins
----

.. list-table:: kasbb_channel
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, common mode 0.3 vdd from the driving stage
   * - outp, outn
     - output
     - differential output at vcm, for 2 pF a side and 50 kohm differential
   * - testp, testn
     - output
     - test pins, for a tester of 1 Mohm and 20 pF to ground
   * - vcm
     - output
     - 0.3 vdd from about 210 kohm, for gates only
   * - ibias
     - input
     - 10 uA reference current, sunk by kasbb_bias
   * - short
     - input
     - high opens the input and shorts the stage-1 input through replica switches
   * - obs1, obs2
     - input
     - high routes the stage-1 or the stage-2 output to the test pins
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

.. list-table:: kasbb_testctl
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rst_n
     - input
     - asynchronous reset, active low, sets both channels to normal mode
   * - sclk
     - input
     - serial clock, at most 10 MHz
   * - csn
     - input
     - frame select, active low
   * - sdi
     - input
     - serial data, sampled on rising sclk, MSB first
   * - sdo
     - output
     - readback, shifted out on falling sclk while csn is low
   * - mode_i[2:0], mode_q[2:0]
     - output
     - {short, obs2, obs1} of the I and the Q channel

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current at ibias
     - 10 uA
   * - Input common mode
     - 0.3 vdd from the driving stage, not from vcm
   * - Source resistance
     - 50 ohm a side (part of stage-1 R1)
   * - Output load
     - 2 pF a side, 50 kohm differential
   * - Output level
     - 0.5 Vppd a tone for the IM3 figure, at most 0.9 Vppd a tone at slow (see Limits of use)

Test modes
----------

The tester measures a stage's offset with the input shorted and that stage observed. Normal mode has short, obs1 and obs2 low.

.. list-table:: Modes
   :header-rows: 1

   * - Mode
     - short
     - observe
     - Use
   * - normal
     - 0
     - 00
     - filter in operation, test pins open
   * - input short
     - 1
     - 00
     - input opened, stage-1 input shorted through the replica switches and 50 ohm
   * - stage-1 observe
     - x
     - 01
     - s1p/s1n to testp/testn through 2 kohm
   * - stage-2 observe
     - x
     - 10
     - outp/outn to testp/testn through 2 kohm

A frame is 8 bits, sent MSB first on sdi while csn is low and sampled on rising sclk. csn and sdi pass the same two-flop synchroniser, and the frame is applied on the third rising sclk edge after csn rises. sclk must run at least four cycles with csn high after every frame and between frames. A frame of other than 8 bits, with a wrong key, with the reserved bit set or with observe 11 is dropped. Both mode registers then keep their values and the error bit is set until the next good frame.

.. list-table:: Frame
   :header-rows: 1

   * - Bits
     - Field
     - Values
   * - 7:5
     - key
     - 101, else dropped
   * - 4
     - channel
     - 0 = I, 1 = Q
   * - 3
     - reserved
     - 0, else dropped
   * - 2
     - short
     - 1 = input short
   * - 1:0
     - observe
     - 00 none, 01 stage 1, 10 stage 2, 11 dropped

.. list-table:: Readback on sdo
   :header-rows: 1

   * - Bit
     - 7
     - 6
     - 5:3
     - 2:0
   * - Field
     - error
     - 0
     - mode_q
     - mode_i

The readback is loaded on falling sclk edges while csn is high and shifted out on falling edges while csn is low, so its MSB is valid when csn falls and the tester reads it on the first rising edge. It gives the state before the current frame.

::

   sclk  _______/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\____/‾‾\__/‾‾\__/‾‾\__/‾‾\___
   csn   ‾‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   sdi   ====X b7  X b6  X b5  X b4  X b3  X b2  X b1  X b0  X=============================
   sdo   ====X err X 0   X q2  X q1  X q0  X i2  X i1  X i0  X=============================
   mode  ============================================================= old ===X== new =====
                                                                  1     2     3     4

csn and sdi change after a falling sclk edge and must settle within 20 ns of it. The tester samples sdo before the next rising edge.

Performance
-----------

Three runs give the figures below. Extracted is ``signoff run signoff/kasbb.toml``, in which both OTAs are the netlist that Magic extracts from the drawn kasbb_ota (capacitance only) while the bias, the multiplexer and the stage networks stay schematic with junction areas and estimated wire loads. Schematic is ``signoff sim signoff/kasbb.toml BENCH --schematic`` with the same benches. Model is the model bench (model/bench.py) in the extracted run, which feeds model/kasbb_model.py from block runs at the same corner and compares it with the channel's AC response on the same netlists. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The test-pin match is judged at tt and, by the testmode_offset_low_supply row, at fast on the 1.62 V supply. The -3 dB frequency at both ends of the temperature range is the f3db_temperature row, which is on the pending list.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Source
     - tt
     - slow
     - fast
   * - -3 dB frequency
     - 0.95 to 1.05 MHz at tt, 0.75 to 1.25 MHz
     - extracted
     - 0.960 MHz
     - 0.788 MHz
     - 1.209 MHz
   * -
     -
     - schematic
     - 0.962 MHz
     - 0.789 MHz
     - 1.212 MHz
   * -
     -
     - model
     - 0.958 MHz
     - 0.787 MHz
     - 1.206 MHz
   * - -3 dB frequency at -40 C and 85 C
     - 0.75 to 1.25 MHz (open, see Limits of use)
     - extracted
     - 0.993, 0.927 MHz
     - 0.788, 0.738 MHz
     - 1.296, 1.209 MHz
   * - Model -3 dB error against the transistors
     - 3 %
     - model, extracted run
     - 0.20 %
     - 0.14 %
     - 0.28 %
   * -
     -
     - model, schematic run
     - 0.17 %
     - 0.12 %
     - 0.24 %
   * - Input offset, sigma of 30 samples
     - 2.0 mV (stretch 1.5 mV)
     - extracted
     - 1.13 mV
     -
     -
   * -
     -
     - schematic
     - 1.22 mV
     -
     -
   * - Phase margin, stage 1 differential, worst mode
     - 55 deg
     - extracted
     - 101 deg
     - 108 deg
     - 96 deg
   * - Phase margin, stage 2 differential, worst mode
     - 55 deg
     - extracted
     - 92 deg
     - 98 deg
     - 87 deg
   * - Phase margin, stage 1 common mode, worst mode
     - 55 deg
     - extracted
     - 72 deg
     - 76 deg
     - 69 deg
   * - Phase margin, stage 2 common mode, worst mode
     - 55 deg
     - extracted
     - 70 deg
     - 73 deg
     - 67 deg
   * - OTA DC gain, CMFB closed, unloaded
     - 60 dB
     - extracted
     - 84.1 dB
     - 86.2 dB
     - 80.1 dB
   * - CMFB settling, either rail or power-up
     - 10 us
     - extracted
     - 0.58 us
     - 0.95 us
     - 0.50 us
   * - Two-tone IM3, 0.5 Vppd a tone
     - -60 dBc (stretch -70 dBc on the model)
     - extracted
     - -85.4 dBc
     - -74.9 dBc
     - -86.9 dBc
   * -
     -
     - model
     - -80.3 dBc
     - -79.6 dBc
     - -80.2 dBc
   * - Input noise, 10 kHz to 1 MHz
     - 45 uV at tt, 27 and 85 C
     - extracted
     - 32.2 uV (27 C), 37.2 uV (85 C)
     -
     -
   * -
     -
     - model
     - 31.5 uV (27 C)
     - 35.1 uV (-40 C)
     - 28.6 uV (85 C)
   * - Test-pin offset match, worst of 20 samples
     - 100 uV
     - extracted
     - 58 uV
     -
     -
   * -
     -
     - schematic
     - 61 uV
     -
     -
   * - Test-pin offset match at 1.62 V, worst of 20 samples
     - 100 uV
     - extracted
     -
     -
     - 72 uV
   * -
     -
     - schematic
     -
     -
     - 75 uV
   * - Supply current
     - 2.5 mA at tt
     - extracted
     - 1.34 mA
     -
     -

The phase margins are the worst of normal, stage-1 observe and stage-2 observe mode. Magic writes each finger of the drawn OTA as a device of its own with its own mismatch draw, so the 30 seeds of the extracted and schematic runs are different draws of the same statistics. Over 300 samples on the extracted OTAs (``signoff sim signoff/kasbb.toml offset --samples 300``) the offset sigma is 1.10 mV. The model with an ideal OTA gives 0.998 MHz at tt, 3.9 % above the transistors, so the OTA's measured open loop is needed to meet the 3 % row.

The test controller is judged apart from the analog corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Run
   * - Failed checks in the cocotb bench and the reset test
     - 0
     - 0 of 1695 cocotb checks and 108 reset checks
     - logic bench (bench/logic.py), Icarus
   * - Outputs unknown after reset
     - 0
     - 0
     - logic bench, reset test
   * - Setup slack, worst of slow and fast, 5 % derate
     - 0 ns
     - 27.83 ns (slow)
     - flow bench (bench/flow.py), OpenROAD on sky130hd
   * - Hold slack, worst of slow and fast, 5 % derate
     - 0 ns
     - 0.157 ns (fast)
     - flow bench
   * - Violations after detailed routing
     - 0
     - 0
     - flow bench

The routed controller has 98 standard cells (1,398 um2 without taps and fill) on a 62.7 um square die. The flow repairs at ss_100C_1v60 and ff_n40C_1v95 with a hold margin of 0.1 ns, and the bench times each corner alone with parasitics extracted by the kit's OpenRCX rules.

Curves
------

.. figure:: response.png

   Magnitude response at tt, slow and fast with both OTAs extracted, and the ideal Butterworth at 0.960 MHz (make plots, from the ac bench).

.. figure:: noise_density.png

   Input-referred noise density at tt, 27 and 85 C (make plots, from the noise bench).

.. figure:: im3_spectrum.png

   Output spectrum of the two-tone test at slow, 0.5 Vppd a tone (make plots, from the im3 bench record).

.. figure:: fc_box.png

   -3 dB frequency over process, supply and temperature, model and transistors (make sweep).

.. figure:: im3_swing.png

   IM3 against the tone level at slow, transistors and model (make sweep).

The tables behind the last two curves are in doc/sweep.rst.

OTA and layout
--------------

.. figure:: kasbb_ota_layout.png

   kasbb_ota as drawn by layout/kasbb_ota.py.

kasbb_ota is the one drawn block. The input pair (640/0.2 um a side) sits in weak inversion at about 50 uA a side with its n-well on the common source, and a pfet cascode with its gate on vss lifts its output resistance. The first-stage loads are 10/5 um low-vt nfets set wholly by the CMFB, with a 2 uA degenerated bleed into each first-stage output so that the CMFB recovers from either rail. The second stage runs 250 uA a side with a 2.45 pF Miller capacitor and a 1.1 kohm nulling resistor on each side. The CMFB senses the outputs through two 270 kohm res_high_po strings, each bridged by 0.5 pF. Its error amplifier pair (360/0.18 um) sits in a well on vdd, whose body effect keeps the pair in saturation at ff, 85 C on the 1.62 V supply, and its diodes are low-vt like the loads.

::

   ┌────────────────────────────────────────────────────────┐  217.6 um
   │   cc1 pair   │  cs1 sense  │  cs2 sense  │  cc2 pair   │  MIM
   │ r5a rz1   │  rs1 strips    │   rs2 strips   │  rz2 r5b │  res_high_po
   │    xm5a │ xm8 xmt xme │  xmb  │ xme xmt xm9 │ xm5b     │  pfets on ib
   │     dummy │ CMFB pair xmea/xmeb (ABBA) x 6 │ dummy     │  well on vdd
   │     dummy │ input pair xm1/xm2 (ABBA) x 8  │ dummy     │  well on tail
   │           cascode xm1c      │      cascode xm2c        │  wells on c1, c2
   │               CMFB diodes xmda/xmdb ABBA               │
   │             first-stage loads xm3/xm4 ABBA             │
   │             output nfets xm6/xm7 ABBAABBA              │
   └────────────────────────────────────────────────────────┘  0
   0                                                  101.6 um

The cell is 101.6 um by 217.6 um (22,111 um2). From the bottom, the rows are the output nfets (common centroid ABBAABBA), the first-stage loads (ABBA), the CMFB diodes (ABBA), the two cascodes in the wells of their own sources, the input pair as (ABBA) x 8 two-finger units with a dummy at each end in its own n-well, the CMFB pair as (ABBA) x 6 with dummies in its own well on vdd, and one mirror-symmetric row of every pfet on ib. The poly resistors and the MIM capacitors lie above them. Every row has its own tap ring. Magic DRC, KLayout DRC and netgen LVS are clean in ``signoff run signoff/kasbb_ota.toml``, which also holds the gain row on the extracted OTA (80.1 dB at fast).

Limits of use
-------------

The untuned -3 dB frequency follows the kit's R and C spread, which is wider than the 0.75 to 1.25 MHz window. The three signed-off corners hold, but the same corners at the other end of the temperature range do not. At fast with -40 C the channel reaches 1.296 MHz (3.7 % above the window), and at slow with 85 C it falls to 0.738 MHz (1.6 % below), both in the f3db_temperature row of the extracted run, which stands in signoff/pending. With transistors and passives crossed as well, ``make crossed`` finds 0.726 to 1.316 MHz (doc/crossed.rst). The supply moves the corner by less than 0.3 % in ``make sweep``. The sheet resistance and capacitance corners alone span 1.674 to 1, more than the window's 1.667 to 1, so an RC tuning loop is needed to hold the window over the whole range.

The output common mode of 0.3 vdd leaves little room below it. At slow each output swings down to about 0.24 V at 0.5 Vppd a tone (design review R12). In the im3 bench at slow, run by ``make sweep`` over the tone level, two tones of 1.0 Vppd clip the output and give -46.9 dBc, and IM3 stays below -60 dBc up to 0.9 Vppd a tone (-60.5 dBc), which is the usable output level with little margin. The model's cubic does not know the clipping and reads -67.6 dBc at 1.0 Vppd.

The common-mode loops are conditionally stable. With the sense ports opened, the pair tail closes a positive common-mode loop through the filter network, so the loop gain starts near -180 degrees and the closed loop stands on its low-frequency gain, 29 dB at slow in the loop bench with the sense ports opened (design review R11). The common-mode phase margins above hold at every corner, and the power-up case of the cmstart bench (vdd, the reference and the source common mode ramping from 0 V over 5 us) settles within 10 mV of vcm by the time vdd is final. vcm itself needs 9.3 us at tt and 10.2 us at slow after such a ramp to come within 10 mV (cmstart figure vcm_startup_us, extracted run).

The model predicts the response, the noise and the IM3 at the specified level. Its IM3 comes from each OTA's DC transfer cubic held down by the loop gain at the product, which gives -80 dBc at every corner against -75 dBc on the transistors at slow, so the transistor figure stands for sign-off. Noise figures come from .noise, and the transient runs carry no device noise. The noise row is specified at typical. With high R and C the input noise reaches 44.4 to 45.9 uV at 27 C and 52.1 to 54.1 uV at 85 C in ``make crossed``, because the resistor noise grows with R and the 10 kHz to 1 MHz band runs past the lowered corner.
