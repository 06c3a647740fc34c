kasbb channel-select filter
===========================

kasbb is one channel of the baseband channel-select filter for the zero-IF receiver of a 2.4 GHz short-range radio on SKY130. It is a fourth-order Butterworth lowpass with a -3 dB frequency of 1.000 MHz and a gain of 4 (12 dB), built from two fully differential multiple-feedback active-RC biquads in res_high_po and cap_mim_m3_1. The I and Q paths each instantiate one channel. Each biquad has a two-stage Miller OTA with a pfet_01v8 input pair sized for offset and continuous-time common-mode feedback with resistive sensing. A transmission-gate multiplexer shorts the input internally and routes either stage's output to a pair of test pins, and the serial test controller kasbb_testctl sets the multiplexers of both channels. Every filter capacitor is a fixed part and a six-bit binary bank. An RC tuning loop, one for the I/Q pair, compares a replica time constant built of the filter's own parts with 16 periods of the 16 MHz reference at power-up and sets the code of every bank, so the corner sits at 1.000 MHz over process, supply, temperature and mismatch. Each bank is split into an A and a B sub-bank that take the same code. The pin wide switches every B unit off, so every capacitor falls to A's share and the same channel, with the same code, has its corner at 2.000 MHz for a 2 Mbps PHY.

::

   inp ─┐                                                                   ┌─ outp
        ├─ kasbb_testmux ─ kasbb_stage1 (Q 0.541, gain 4) ─ kasbb_stage2 (Q 1.307, gain 1) ─┤
   inn ─┘   series switches     │ s1p/s1n    C1, C2 banks       │ outp/outn   C1, C2 banks └─ outn
            input short         └──── observe switches, 2 kohm ─────┘
                                            └─ testp / testn
   ibias (10 uA) ─ kasbb_bias ─ 10 uA to each OTA, vcm = 0.3 vdd
   short, obs1, obs2 ◄── kasbb_testctl mode_i (I channel) or mode_q (Q channel)
                          rst_n, sclk, csn, sdi, sdo
   A and B bank lines ◄── kasbb_range ◄── c5..c0, wide (one kasbb_range in each channel)
   c5..c0 of both channels ◄── kasbb_rctune code[5:0] ◄── clk (16 MHz), rst_n, start
                               │ en, charge, latch, trial[5:0]     ▲ cmp
                               └──────────► kasbb_tune ────────────┘

Each stage puts R1 from its input to an inner node X, R2 from X to the output, R3 from X to the OTA input, C2 from the OTA input to the output and a floating C1 between the two X nodes. All of the gain sits in the low-Q first stage, so the second OTA's offset and noise count a quarter at the input. Input and output common mode both sit at vcm, so no DC current flows in the filter resistors.

.. list-table:: Stage values as built (half circuit, 1 MHz range, nominal code 25)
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
     - 1.000 MHz
     - 0.5412
     - 4
     - 2.92 kohm + switch + 50 ohm source
     - 12 kohm
     - 2.4 kohm
     - 69.0 pF
     - 11.8 pF
   * - 2
     - 1.000 MHz
     - 1.3066
     - 1
     - 12 kohm
     - 12 kohm
     - 6.0 kohm
     - 66.6 pF
     - 4.88 pF

Each capacitor is Cu (57 + code), a fixed part of 57 units and bits of 1, 2, 4 to 32 units, so it spans 0.695 (code 0) to 1.463 (code 63) of its value at code 25, about 1.22 % a step. Every unit is split into an A part (0.4771 of the unit) and a B part (0.5229), which form two sub-banks on the same code. A's fixed part is always connected. B's fixed part and every B bit are switched off in the 2 MHz range by kasbb_range, so each capacitor falls to 0.4771 of its 1 MHz value at every code and the corner rises to 2.000 MHz at tt. The split puts the 2 MHz corner at 2.000 MHz at tt with the tt code, which pays the OTA's share, about twice as large at 2 MHz as at 1 MHz.

Each switched unit has a two-way switch. Its first nfet joins the unit's inner node to the low-swing side while its bit is high, the OTA input for C2 and one X node for each half of the floating C1, with half of the C1 units switched at each side. Its second nfet (0.42/1 um) ties the inner node to the unit's own plate while its bit is low, so an off unit holds no charge, carries no signal and its inner node stays within the rails. A fixed part of the same unit makes the MIM edge term scale with the bank. Every switch keeps its Ron Cu at least ten times below 1/(2 pi GBW) at slow, and no switch is narrower than the kit's 0.42 um. The values at code 25 sit 4.0 % under the ideal-amplifier values for 1.000 MHz, because the OTA's gain-bandwidth of about 46 MHz lowers each pole frequency by about that much.

.. list-table:: Bank units (A and B parts, first switches of L 0.15 um)
   :header-rows: 1

   * - Capacitor
     - A unit (w x l)
     - B unit (w x l)
     - Cu (A + B)
     - At code 25
     - Switches
   * - stage 1 C1, each floating half
     - 6.93 x 6.93 um
     - 7.27 x 7.27 um
     - 210.4 fF
     - 17.25 pF
     - 1.31, 1.43 um
   * - stage 1 C2
     - 5.71 x 5.71 um
     - 5.98 x 5.98 um
     - 143.9 fF
     - 11.80 pF
     - 0.89, 0.98 um
   * - stage 2 C1, each floating half
     - 6.81 x 6.81 um
     - 7.13 x 7.13 um
     - 202.9 fF
     - 16.64 pF
     - 1.26, 1.38 um
   * - stage 2 C2
     - 3.62 x 3.62 um
     - 3.79 x 3.79 um
     - 59.5 fF
     - 4.88 pF
     - 0.42, 0.42 um

kasbb_range holds static CMOS gates on vdd that make the bank lines of both stages from c5..c0 and wide: the A bits take c_k, the B bits c_k and not wide, the B fixed part not wide, and each line comes with its inversion for the second switches. Its last stages drive up to 256 unit switches each.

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
   * - c0 to c5
     - input
     - bank code (c5 the MSB) from code[5:0] of kasbb_rctune, CMOS levels on vdd
   * - wide
     - input
     - high selects the 2 MHz range, CMOS level on vdd, static between packets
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
     - serial clock, at most 10 MHz, kept running after a restart frame (see Tuning frames)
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
   * - code[5:0], done, restart_ack
     - input
     - result[5:0], done and restart_ack of kasbb_rctune, on clk
   * - force_on, force_code[5:0]
     - output
     - to kasbb_rctune, high and the code from a force frame until a release frame
   * - force_toggle
     - output
     - to kasbb_rctune, flips on every force and every release frame
   * - restart
     - output
     - to kasbb_rctune, flips on every restart frame

.. list-table:: kasbb_tune (one for the I/Q pair)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - charge
     - input
     - high charges the replica from vdd, low discharges it
   * - latch
     - input
     - the comparator decides on its rising edge
   * - en
     - input
     - high powers the divider, the preamplifier and the latch; low leaves only leakage
   * - t0 to t5
     - input
     - trial code of the replica bank, t5 the MSB
   * - cmp
     - output
     - high when the replica stood above vdd/2 at the rising edge of latch, held until the next one
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

.. list-table:: kasbb_rctune (one for the I/Q pair)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 16 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flops on clk; a calibration follows every release
   * - start
     - input
     - from any clock domain, high for at least two clk periods; its rising edge, taken through two flops, starts a calibration
   * - force_on, force_code[5:0], force_toggle, restart
     - input
     - from kasbb_testctl on sclk, each toggle taken through two flops
   * - cmp
     - input
     - from kasbb_tune
   * - en, charge, latch, trial[5:0]
     - output
     - to kasbb_tune
   * - code[5:0]
     - output
     - to c5..c0 of both channels, 100000 from reset, then the result loaded when done rises, or the forced code while forced
   * - result[5:0]
     - output
     - to kasbb_testctl, the last calibration's code, 100000 from reset, loaded when done rises
   * - restart_ack
     - output
     - to kasbb_testctl, follows restart on the clk edge at which that calibration starts
   * - done
     - output
     - low from the start of a calibration until the result is loaded
   * - range
     - output
     - low from the start of a calibration, set with done when the result is 0 or 63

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
   * - Reference clock at clk of kasbb_rctune
     - 16 MHz, so that 16 periods last 1.000 us
   * - Input common mode
     - 0.3 vdd from the driving stage, not from vcm
   * - Source resistance
     - 50 ohm a side (part of stage-1 R1)
   * - Output load
     - 2 pF a side, 50 kohm differential
   * - Output level
     - 0.5 Vppd a tone for the IM3 figure, at most 0.75 Vppd a tone at slow (see Limits of use)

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

A mode frame is 8 bits, sent MSB first on sdi while csn is low and sampled on rising sclk. csn and sdi pass the same two-flop synchroniser, and the frame is applied on the third rising sclk edge after csn rises. sclk must run at least four cycles with csn high after every frame and between frames. A mode frame of other than 8 bits, with a wrong key or with observe 11 is dropped. Every register then keeps its value and the error bit is set until the next good frame. A frame with bit 3 set is a tuning frame (see Tuning frames).

.. list-table:: Mode frame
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
     - tuning
     - 0 for a mode frame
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
     - forced
     - mode_q
     - mode_i

The readback is loaded on falling sclk edges while csn is high and shifted out on falling edges while csn is low, so its MSB is valid when csn falls and the tester reads it on the first rising edge. It gives the state before the current frame. This mode view is shown from reset and after every good mode frame. A read frame selects the tuning view instead (see Tuning frames).

::

   sclk  _______/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\____/‾‾\__/‾‾\__/‾‾\__/‾‾\___
   csn   ‾‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   sdi   ====X b7  X b6  X b5  X b4  X b3  X b2  X b1  X b0  X=============================
   sdo   ====X err X 0   X q2  X q1  X q0  X i2  X i1  X i0  X=============================
   mode  ============================================================= old ===X== new =====
                                                                  1     2     3     4

csn and sdi change after a falling sclk edge and must settle within 20 ns of it. The tester samples sdo before the next rising edge.

Tuning frames
~~~~~~~~~~~~~

A tuning frame lets a tester read the calibrated code, restart the calibration and force a code on both channels, for example to bin parts or to measure the corner at chosen codes. It has the key 101, bit 3 set and the channel bit 0, since one tuner serves both channels, and its command in bits 2:0. Force is the one 16-bit frame, whose second byte is {00, code[5:0]}. A tuning frame of any other length, with another key, with the channel bit set, with a reserved command or with the top bits of its second byte set is dropped and sets the error bit, which both views show.

.. list-table:: Tuning frames
   :header-rows: 1

   * - Frame
     - Bits
     - Action
   * - read
     - 1010 1000
     - the readback from the next frame on is the tuning view, until a mode frame
   * - restart
     - 1010 1001
     - one calibration, as a rising edge of start
   * - force
     - 1010 1010, 00 c5..c0
     - the code bus of both channels carries c5..c0 until release, while calibrations still run on the replica
   * - release
     - 1010 1011
     - the code bus returns to the result of the last calibration
   * - 1010 11xx
     - 
     - dropped, error set

.. list-table:: Readback on sdo, tuning view
   :header-rows: 1

   * - Bit
     - 7
     - 6
     - 5:0
   * - Field
     - error
     - done
     - code

done reads 1 once the last calibration has finished. After a restart frame the port waits until kasbb_rctune has acknowledged the restart and then until done has been seen low and then high, so a poll right after a restart reads 0 at any sclk rate, even when the calibration before it ends just as the frame applies. code is the forced code while forced, read from the port's own register. Otherwise it is the result of kasbb_rctune as sampled on sclk, and done reads 1 only while two successive samples of it agree, so the port never shows a code that is changing, even when sclk is slower than a calibration started by the start pin. While done reads 0 the code reads 000000. forced, bit 6 of the mode view, is high from a force frame to a release frame.

The port and the tuner run on unrelated clocks. Restart, force and release each flip a toggle that kasbb_rctune takes through two flops, and the forced code, steady in the port's register while its toggle crosses, is loaded on the synchronised toggle, so a second force without a release applies its own code. done, restart_ack and the result cross the other way through two flops each.

.. list-table:: Tuning sequences, sclk at 10 MHz and clk at 16 MHz
   :header-rows: 1

   * - Step
     - sclk periods
     - clk periods
   * - frame applied after csn rises
     - 3
     - 
   * - restart, force or release reaches kasbb_rctune
     - 
     - 2 to 3
   * - calibration, from its start to done
     - 
     - 140
   * - done seen high by the port
     - 3
     - 
   * - read after restart: done reads 1 from the sum of the rows above, 9.2 us after the frame applies
     - 3
     - 143
   * - force: the code lines carry the forced code after the frame applies
     - 
     - 2 to 3
   * - release: the code lines carry the result after the frame applies
     - 
     - 2 to 3

To read the code after a restart, the tester sends the read frame once, then the restart frame, then read frames with four idle cycles between them until one shifts out done = 1 (at 10 MHz about eight polls of 1.2 us), whose code is the new result. sclk must keep running from the restart frame until done reads 1, with rising edges less than one calibration (140 clk periods) apart, because the port must see done low. A port that misses it shows done = 0 until the next restart frame or rst_n. To measure the corner at a chosen code, it sends a force frame and lets the signal path settle after the code lines change (see Limits of use), then measures, sends the next force frame for the next code and ends with a release frame. A read frame followed by any frame shows the forced code and the mode view shows forced = 1. The tune bench of every corner reads the calibrated code over sdo with a read frame and a second frame and then forces 101010 through d_cosim, with the RTL of both controllers in Verilator (rows tune_readback and tune_force).

start may come from any clock domain. It passes two flops in kasbb_rctune, so a calibration begins on the third rising clk edge after start rises, and start must stay high for at least two clk periods and low for two before its next rising edge. rst_n resets both controllers. It returns both channels to normal mode, clears the force, the error and the tuning view, puts the code lines at 100000 at once and starts a calibration when it is released, so a reset of the test port also recalibrates the filter.

RC tuning
---------

kasbb_tune holds a replica of the filter's time constant, built of the filter's own parts. Its resistor is eleven res_high_po strips of the filter's 1.41 um width and head share (81.5 kohm at tt), and its capacitor is one kasbb_bank with the A and B units and two-way switches of stage 1's C1 half, with B always on as in the 1 MHz range. Its fixed parts hold 55 A and 56 B units against the filter's 57 and 57, and its node carries 150 fF of estimated bottom-plate and route load (metal3 at 12 aF/um2 under its units), as the stage networks carry theirs. The smaller fixed part takes in the comparator input and its kick on the threshold and leaves the search on the nearest code. Inverters make the gates of the second switches from trial[5:0]. The off switches leaked at most 4.2 nA from the replica node at ff and 85 C, 0.03 % of the charging current at the threshold, in a run made with the previous bank, whose switches were 4 % narrower. While charge is low, a CMOS driver holds the strip end at vss and a discharge switch shorts the replica capacitor. While charge is high, the driver charges the replica from vdd. A clocked comparator (resistor-loaded preamplifier, StrongARM latch and SR latch) compares the replica node with vdd/2 from a res_high_po divider on the rising edge of latch and holds its decision until the next one. cmp high means that the replica crossed vdd/2 within the 16 reference periods (1.000 us) between the rising edges of charge and latch, so the replica is too fast and the trial bit is kept. The comparison is ratiometric, so the supply drops out.

kasbb_rctune runs on the SoC's 16 MHz reference. A calibration starts after the release of rst_n, on every rising edge of start and on every restart frame of the test port. It raises en, then decides the trial bits from bit 5 down to bit 0.

.. list-table:: Calibration sequence, in periods of the 16 MHz reference
   :header-rows: 1

   * - Step
     - Periods
     - charge
     - latch
     - trial
   * - reset release (two-flop synchroniser)
     - 2 to 3
     - low
     - low
     - 100000
   * - settle (divider and comparator, replica discharged)
     - 12
     - low
     - low
     - 100000
   * - charge, each bit
     - 16
     - high
     - low
     - decided bits, bit under test set
   * - latch
     - 1
     - high
     - high
     - unchanged
   * - decision (cmp sampled at the end)
     - 1
     - high
     - low
     - unchanged
   * - discharge before bits 4 to 0
     - 4
     - low
     - low
     - next bit set, the last one kept or cleared

code[5:0] resets to mid-scale (100000) and loads the result only when done rises, so the filter never sees a trial code, at power-up or in a later calibration. While a code is forced over the test port, code[5:0] holds it and calibrations update only the result. done is low from the start of a calibration to its end. range is cleared when a calibration starts and set with done when the result is 0 or 63. en falls with done, and the replica, the divider and the comparator then draw only leakage.

.. list-table:: Tuning loop (tune bench run by signoff sim at tt, slow and fast)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - Code at the corner's own temperature
     - 25
     - 7
     - 51
   * - Code at -40 C and 85 C
     - 27, 22
     - 7, 3
     - 58, 51
   * - Calibration time, rst_n to done
     - 8.89 us
     - 8.89 us
     - 8.89 us
   * - kasbb_tune current during calibration
     - 64 uA
     - 42 uA
     - 92 uA
   * - kasbb_tune current after done
     - 0.003 uA
     - 0.002 uA
     - 0.22 uA
   * - Code read over sdo minus the code on the bus, at -40, 27 and 85 C
     - 0
     - 0
     - 0
   * - Code on the bus after a force frame of 101010, at -40, 27 and 85 C
     - 42
     - 42
     - 42

The calibration takes 142 reference periods after the release of rst_n, 8.89 us at 16 MHz, at every corner. The code is fixed after calibration, while the resistors' temperature coefficient and the OTA keep moving the corner by about -0.055 %/K in both ranges (tt calibrated at 27 C gives 1.031 MHz at -40 C and 0.964 MHz at 85 C, and 2.079 and 1.924 MHz in the 2 MHz range). Calibrated at one end of the temperature range and used at the other, the corner stays within 0.937 to 1.071 MHz and 1.860 to 2.168 MHz at every corner (rows f3db_drift_low, f3db_drift_high, f3db_2m_drift_low and f3db_2m_drift_high). To hold 0.97 to 1.03 MHz and 1.94 to 2.06 MHz, the SoC restarts the calibration whenever the temperature has moved by 20 K since the last one, and 20 K move the corner by 1.1 %. Calibrated, the 1 MHz corner lies within 0.8 % of 1.000 MHz at the nine corner and temperature points, and the 2 MHz corner within 1.4 % of 2.000 MHz except at -40 C, where it reaches +1.7 % (tt) and +2.3 % (fast) but the temperature can only rise and the corner only fall. A restart changes the filter's code once, when done rises.

2 MHz range
-----------

A 2 Mbps PHY puts its channels 2 MHz apart, so the channel has a second range at twice the corner, selected by wide. With wide high, kasbb_range turns off every B unit and B's fixed part, so each filter capacitor keeps only its A share (0.4771) at every code. The RC corner then rises by 2.096, and the excess over 2 pays the OTA's share, which roughly doubles with the corner (about 7.8 % against 4.0 % at 1 MHz). The code of the 1 MHz calibration serves both ranges, so a change of range needs no calibration, and the replica, the comparator and kasbb_rctune are the same. The SoC sets wide between packets. After a change the outputs step by up to 0.1 V for a few nanoseconds and the common mode settles within 10 mV in under 0.01 us (cmstart bench). A differential signal takes longer (see Limits of use).

.. list-table:: 2 MHz range (extracted run, each corner calibrated at its own temperature, code of that calibration)
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - -3 dB frequency
     - 1.94 to 2.06 MHz, project row
     - 1.998 MHz
     - 2.011 MHz
     - 2.008 MHz
   * - -3 dB frequency, calibrated and measured at -40, 27 and 85 C
     - 1.94 to 2.06 MHz, project row
     - 2.034, 1.998, 1.990 MHz
     - 2.011, 1.988, 1.972 MHz
     - 2.046, 2.016, 2.008 MHz
   * - -3 dB frequency, 30 mismatch samples
     - 1.94 to 2.06 MHz, project row
     - 1.986 to 2.030 MHz
     - 
     - 
   * - -3 dB frequency with the code held at -40 and 85 C
     - 1.5 to 2.5 MHz, project rows
     - 1.924 to 2.079 MHz (calibrated at 27 C)
     - 1.860 to 2.011 MHz (calibrated at -40 C)
     - 2.008 to 2.168 MHz (calibrated at 85 C)
   * - Attenuation against DC at 4, 6 and 8 MHz
     - 
     - 25.7, 39.9, 50.0 dB
     - 25.4, 39.6, 49.7 dB
     - 25.6, 39.8, 49.8 dB
   * - Input noise, 10 kHz to 2 MHz
     - 64 uV at tt, 27 and 85 C, project row
     - 43.3 uV (27 C), 48.5 uV (85 C)
     - 
     - 
   * - Two-tone IM3, 200 and 220 kHz, 0.5 Vppd a tone, at 27 and 85 C
     - -60 dBc, project row
     - -85.0, -83.0 dBc
     - -76.1, -75.5 dBc
     - -90.2, -86.5 dBc
   * - 2 MHz over 1 MHz corner at mid-scale, no calibration
     - 1.96 to 2.04, project row
     - 2.009
     - 2.028
     - 1.988

The DC gain is 4 (12 dB) in both ranges. The noise grows by about the square root of the doubled band, since the resistors and the OTAs are those of the 1 MHz range. The ratio of the two corners moves with the code, because junctions and wire loads that do not switch weigh more at low codes, and with temperature through the OTA's share, so the 2 MHz corner spreads wider over the corners (1.972 to 2.046 MHz) than the 1 MHz corner (0.997 to 1.008 MHz). The 1 MHz range is unchanged by the split, since A and B together are the whole unit.

.. figure:: response_2m.png

   Magnitude response in the 2 MHz range at tt, slow and fast at the tuned code with both OTAs extracted, and the ideal Butterworth at 2.000 MHz (ac bench records, drawn by model/plots.py).

Performance
-----------

Two runs give the figures below. Extracted is ``signoff run signoff/kasbb.toml``, in which both OTAs are the netlist that Magic extracts from the drawn kasbb_ota (capacitance only) while the bias, the multiplexer, kasbb_range, the stage networks with their banks and kasbb_tune stay schematic with junction areas and estimated wire loads. Model is the model bench (model/bench.py) in the same run, which calibrates the channel, feeds model/kasbb_model.py from block runs at the same corner and the tuned code, and compares it with the channel's AC response at that code. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Every -3 dB figure is the tuned corner: the ac, noise, im3 and model benches run the calibration first and hold its code. The offset, testmode, ota and supply benches run at mid-scale, since the code moves no DC figure. The test-pin match is judged at tt and, by the testmode_offset_low_supply row, at fast on the 1.62 V supply. The schematic run of earlier releases has not been repeated since the banks came in.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Source
     - tt
     - slow
     - fast
   * - -3 dB frequency, tuned
     - 0.95 to 1.05 MHz at tt, 0.75 to 1.25 MHz
     - extracted
     - 0.998 MHz
     - 1.004 MHz
     - 1.001 MHz
   * - 
     - 
     - model
     - 0.997 MHz
     - 1.003 MHz
     - 1.000 MHz
   * - -3 dB frequency, tuned at -40, 27 and 85 C
     - 0.97 to 1.03 MHz (stretch 0.98 to 1.02), project row
     - extracted
     - 1.008, 0.998, 0.999 MHz
     - 1.004, 1.001, 0.997 MHz
     - 1.008, 1.000, 1.001 MHz
   * - -3 dB frequency, tuned, 30 mismatch samples
     - 0.97 to 1.03 MHz, project row
     - extracted
     - 0.994 to 1.013 MHz
     - 
     - 
   * - -3 dB frequency with the code held at -40 and 85 C
     - 0.75 to 1.25 MHz, project rows
     - extracted
     - 0.964 to 1.031 MHz (calibrated at 27 C)
     - 0.937 to 1.004 MHz (calibrated at -40 C)
     - 1.001 to 1.071 MHz (calibrated at 85 C)
   * - Model -3 dB error against the transistors
     - 3 %
     - model
     - 0.14 %
     - 0.12 %
     - 0.13 %
   * - Input offset, sigma of 30 samples
     - 2.0 mV (stretch 1.5 mV)
     - extracted
     - 1.16 mV
     - 
     - 
   * - Phase margin, stage 1 differential, worst mode and code
     - 55 deg
     - extracted
     - 96.3 deg
     - 103.1 deg
     - 91.2 deg
   * - Phase margin, stage 2 differential, worst mode and code
     - 55 deg
     - extracted
     - 88.3 deg
     - 94.3 deg
     - 83.1 deg
   * - Phase margin, stage 1 common mode, worst mode and code
     - 55 deg
     - extracted
     - 69.8 deg
     - 73.6 deg
     - 66.9 deg
   * - Phase margin, stage 2 common mode, worst mode and code
     - 55 deg
     - extracted
     - 67.7 deg
     - 71.5 deg
     - 65.3 deg
   * - OTA DC gain, CMFB closed, unloaded
     - 60 dB
     - extracted
     - 84.1 dB
     - 86.3 dB
     - 80.1 dB
   * - CMFB settling, either rail, power-up, code step or range change
     - 10 us
     - extracted
     - 0.58 us
     - 0.93 us
     - 0.50 us
   * - Two-tone IM3, 0.5 Vppd a tone
     - -60 dBc (stretch -70 dBc on the model)
     - extracted
     - -85.4 dBc
     - -74.8 dBc
     - -86.5 dBc
   * - 
     - 
     - model
     - -80.4 dBc
     - -79.7 dBc
     - -80.3 dBc
   * - Input noise, 10 kHz to 1 MHz
     - 45 uV at tt, 27 and 85 C
     - extracted
     - 31.2 uV (27 C), 34.8 uV (85 C)
     - 
     - 
   * - 
     - 
     - model
     - 30.5 uV (27 C)
     - 27.1 uV (-40 C)
     - 32.6 uV (85 C)
   * - Test-pin offset match, worst of 20 samples
     - 100 uV
     - extracted
     - 56 uV
     - 
     - 
   * - Test-pin offset match at 1.62 V, worst of 20 samples
     - 100 uV
     - extracted
     - 
     - 
     - 82 uV
   * - Supply current
     - 2.5 mA at tt
     - extracted
     - 1.34 mA
     - 
     - 
   * - Tuning comparator offset, sigma of 30 samples
     - 1.5 mV, project row
     - schematic
     - 1.21 mV
     - 
     - 

The test-pin figures come from a transient at ngspice's default tolerances, which solve the input-short operating point only loosely, so they are approximate and the tt figure reads low.

The phase margins are the worst of normal, stage-1 observe and stage-2 observe mode at codes 0 and 63 in both ranges. The settling figure is the worst of four rail cases, a power-up from 0 V, two code steps from mid-scale to either end of the bank and two changes of wide. Magic writes each finger of the drawn OTA as a device of its own with its own mismatch draw. The model with an ideal OTA gives 1.040 MHz at tt, 4.2 % above the transistors, so the OTA's measured open loop is needed to meet the 3 % row.

.. list-table:: Differential input impedance and attenuation (ac bench of the extracted run, tuned code)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - Input impedance at 100 kHz
     - 5.98 kohm
     - 6.58 kohm
     - 5.32 kohm
   * - Input impedance at 1 MHz
     - 10.4 kohm
     - 11.4 kohm
     - 9.24 kohm
   * - Attenuation against DC at 2 MHz
     - 24.9 dB
     - 24.6 dB
     - 25.0 dB
   * - Attenuation against DC at 3 MHz
     - 39.1 dB
     - 38.7 dB
     - 39.1 dB
   * - Attenuation against DC at 4 MHz
     - 49.1 dB
     - 48.7 dB
     - 49.1 dB

The input impedance is the differential impedance at inp and inn, which the mixer drives. It is set by stage 1's R1 (3 kohm a side at DC) and rises toward the corner as the network's inner node follows. The attenuation holds within 0.4 dB over the corners, because the tuning loop holds the corner.

The two controllers are judged apart from the analog corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Run
   * - Failed checks in the cocotb benches and the reset test
     - 0
     - 0 of 1695 kasbb_testctl checks, 24,822 kasbb_rctune checks and 867 reset checks
     - logic bench (bench/logic.py), Icarus
   * - Outputs unknown after reset
     - 0
     - 0
     - logic bench, reset test of both modules
   * - Setup slack, worst of slow and fast, 5 % derate
     - 0 ns
     - 0.714 ns (slow, clk)
     - flow bench (bench/flow.py), OpenROAD on sky130hd
   * - Hold slack, worst of slow and fast, 5 % derate
     - 0 ns
     - 0.095 ns (fast, reset removal)
     - flow bench
   * - Violations after detailed routing
     - 0
     - 0
     - flow bench

The flow places both controllers in one top (rtl/kasbb_control.sv, 269 standard cells, 3,263 um2 without taps and fill), with sclk at 10 MHz and clk at 16 MHz as asynchronous clocks. charge and latch must reach their pins within 3 ns of the clock edge, which sets the setup slack. The flow repairs at ss_100C_1v60 and ff_n40C_1v95 with a hold margin of 0.1 ns, and the bench times each corner alone with parasitics extracted by the kit's OpenRCX rules.

Curves
------

.. figure:: response.png

   Magnitude response in the 1 MHz range at tt, slow and fast at the tuned code with both OTAs extracted, and the ideal Butterworth at 1.000 MHz (ac bench records of the extracted run, drawn by model/plots.py --from build/signoff/kasbb).

.. figure:: noise_density.png

   Input-referred noise density at tt, 27 and 85 C, in both ranges, each at its own tuned code (noise bench records of the extracted run, drawn by model/plots.py).

.. figure:: im3_spectrum.png

   Output spectrum of the two-tone test at slow and the tuned code, 0.5 Vppd a tone (im3 bench record of the extracted run, drawn by model/plots.py).

.. figure:: fc_box.png

   Tuned -3 dB frequency in the 1 MHz range over process, supply and temperature, model and transistors, each point calibrated at its own conditions (make sweep). doc/sweep.rst also gives the 2 MHz range at every point.

.. figure:: im3_swing.png

   IM3 against the tone level at slow, -40 and 85 C, in both ranges on transistors and in the 1 MHz range on the model (make sweep).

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

The cell is 101.6 um by 217.6 um (22,111 um2). From the bottom, the rows are the output nfets (common centroid ABBAABBA), the first-stage loads (ABBA), the CMFB diodes (ABBA), the two cascodes in the wells of their own sources, the input pair as (ABBA) x 8 two-finger units with a dummy at each end in its own n-well, the CMFB pair as (ABBA) x 6 with dummies in its own well on vdd, and one mirror-symmetric row of every pfet on ib. The poly resistors and the MIM capacitors lie above them. Every row has its own tap ring. Magic DRC, KLayout DRC and netgen LVS are clean in ``signoff run signoff/kasbb_ota.toml``, which also judges the LEF abstract that Magic writes from the GDS against the layout and holds the gain row on the extracted OTA (80.1 dB at fast).

Limits of use
-------------

The tuning loop covers the kit's R and C spread with 3 LSB to spare at the worst ends of the signed-off box (code 3 at slow and 85 C, tune bench) and 2 LSB at the crossed corners of doc/crossed.rst. Untuned, the corner would leave the 0.75 to 1.25 MHz window at the other end of the temperature range (0.738 MHz at slow and 85 C, 1.296 MHz at fast and -40 C, before the banks), because the sheet resistance and capacitance corners alone span 1.674 to 1. A process or temperature beyond the box drives the code to an end of the bank, which range reports, and the corner then follows the spread again, in both ranges.

The tuned corner holds to 0.97 to 1.03 MHz (1.94 to 2.06 MHz) only near the temperature of its calibration, and drifts by about -0.055 %/K after it (see RC tuning for the restart rule). A calibration in operation changes the code once, when done rises. In the cmstart bench a step of the code from mid-scale to 63 moves the output common mode by up to 73 mV at tt and a change of wide by up to 10 mV, each back within 10 mV in under 0.01 us. That bench reads the common mode only. A differential signal settles after done or a change of wide with the filter's own step response, and the units that switch on reconnect holding the charge of their off state. No bench of the project measures how long the differential signal takes to settle.

Every switched bank unit has a second switch that ties its inner node to its own plate while the unit is off, so an off unit carries no signal. The two-tone IM3 at tt is -85.4 dBc at code 25, the fixed-capacitor figure before the banks, and at slow and 85 C (code 3, nearly every unit off) the figure is set by the output swing, as a run with ideal bank switches shows (-75.80 against -75.82 dBc, outside CI).

The output common mode of 0.3 vdd leaves little room below it. At slow each output swings down to about 0.24 V at 0.5 Vppd a tone (design review R12). In the im3 bench at slow and the tuned code, run by ``make sweep`` over the tone level at -40 and 85 C, IM3 stays below -60 dBc up to 0.75 Vppd a tone in both ranges (-66.6 and -66.5 dBc at -40 C, -63.4 and -62.2 dBc at 85 C), which is the usable output level. At 0.9 Vppd a tone the output clips at 85 C (-46.2 dBc) and reaches -60.3 dBc (1 MHz range) and -59.1 dBc (2 MHz range) at -40 C. The model's cubic does not know the clipping and reads -63.7 dBc at 1.0 Vppd and 85 C, where the transistors give -34.4 dBc.

The common-mode loops are conditionally stable. With the sense ports opened, the pair tail closes a positive common-mode loop through the filter network, so the loop gain starts near -180 degrees and the closed loop stands on its low-frequency gain, 29 dB at slow in the loop bench with the sense ports opened (design review R11). The common-mode phase margins above hold at every corner, and the power-up case of the cmstart bench (vdd, the reference and the source common mode ramping from 0 V over 5 us) settles within 10 mV of vcm by the time vdd is final. vcm itself needs 9.3 us at tt and 10.2 us at slow after such a ramp to come within 10 mV (cmstart figure vcm_startup_us, extracted run).

The model predicts the response, the noise and the IM3 at the specified level. Its IM3 comes from each OTA's DC transfer cubic held down by the loop gain at the product, which gives -80 dBc at every corner against -75 dBc on the transistors at slow, so the transistor figure stands for sign-off. Noise figures come from .noise, and the transient runs carry no device noise. The noise row is specified at typical. Before the tuning loop, with high R and C, the input noise reached 44.4 to 45.9 uV at 27 C and 52.1 to 54.1 uV at 85 C in ``make crossed``, because the resistor noise grows with R and the 10 kHz to 1 MHz band ran past the lowered corner. The tuned channel holds its corner, and the noise bench has not been rerun at the crossed corners since.
