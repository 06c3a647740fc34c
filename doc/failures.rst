Design failures
===============

Each entry gives the failure as it was seen in a simulation, its cause and the fix.

Short input pair had no gain
----------------------------

An input pair of 750/0.15 um reached an intrinsic gain of only 5 to 11 in a one-device sweep, so the OTA could not reach 60 dB at fast. The pfet_01v8 output resistance collapses below L of 0.2 um. The pair is now 640/0.2 um, and a pfet cascode with its gate on vss sits on each pair drain. The OTA then gives 79 dB at fast in the ota bench.

Noise over its limit at 85 C
----------------------------

The first loads (12/3 um nfets, 0.3 V overdrive) gave 45.6 uV of input noise at 85 C in the noise bench. Flicker noise of the loads was 30 % of the output noise power, because gm3/gm1 was 0.4 on 36 um2. The loads are now 10/5 um at 0.5 V overdrive (gm3/gm1 of 0.26 on 50 um2), which brings the figure to 39 uV.

CMFB pair in triode at fast
---------------------------

With the higher load overdrive, the load gate rose to 1.12 V at fast, above the drain limit of a 120/0.15 um error-amplifier pair whose source sat at only 1.19 V. The output common mode then missed vcm by 44 mV. The pair is now 240/0.18 um, whose higher threshold at fast keeps 90 mV of margin while the tail keeps 84 mV at slow.

Bleed dominated part of the offset
----------------------------------

A regression of 30 mismatch samples of one OTA showed 0.41 mV of its 0.80 mV offset coming from the 5/0.5 um bleed sources, whose 5 mV threshold mismatch reaches the first-stage outputs at full gm. Each bleed now has 19 kohm of res_high_po in its source, which cuts that share to 0.11 mV at 2 uA of bleed.

Test-pin error from the common-mode offset
------------------------------------------

The testmode bench reached 89 uV of its 100 uV limit. The CMFB pair mismatch (2.9 mV sigma of output common mode) drives current through R1 and R2 in normal mode but not with the input short, and the 1.41 um isolation resistors mismatched by about 20 ohm under the tester current. The error-amplifier pair was doubled in area, the diode ratio retuned so the output common mode lands within 1 mV of vcm at every corner, and the isolation resistors widened to 2.85 um. The worst of 20 samples is now 53 uV.

Stage-2 observe path left open
------------------------------

The first channel netlist tied the multiplexer's stage-2 inputs to nets that nothing drove, so the test pin floated in stage-2 observe. The testmode bench caught it because it compares the test-pin common mode with the observed stage's and voids the run on a gap. The multiplexer now takes outp and outn.

Settling measured against a latched output
------------------------------------------

The first cmstart bench measured settling against the common mode at the end of the run, so an amplifier latched at a rail read as settled at once. The bench now compares the final common mode with vcm, and a run that ends more than 25 mV away reports the whole 20 us window.

Precision resistor implant too narrow
-------------------------------------

The first drawing put rpm and psdm round each 0.35 um sense strip alone. KLayout's deck found them narrower than rpm.1a's 1.27 um and closer than rpm.2's 0.84 um to the next strip, and Magic then read the strips as plain poly. One rpm and psdm box now covers each chain of strips and is at least 1.27 um wide.

Contact arrays off the grid
---------------------------

Cuts placed by rounding each position to the 5 nm grid came out 0.185 um apart in places, against 0.19 um for mcon. The array now starts on the grid and steps by whole pitches.

Upper Miller capacitor left floating
------------------------------------

LVS found six capacitors in the layout against four in the schematic after parallel merging. The met4 route from the nulling resistor reached only the lower capacitor of each stacked Miller pair, so the upper top plate floated. A met4 strap now joins the two top plates of each pair.

Sense lead capacitors short and one of them open
------------------------------------------------

LVS found 246.4 um2 of capm for each lead capacitor against 256 um2, because the plate had been sized by its metal3 edge, and the right capacitor's metal3 tab ended beyond the cms rail, which left that plate on a net of its own. The capm is now 16 um square and both tabs land on the rail.

Two-pole OTA fit ran away
-------------------------

The first model fitted the OTA's open loop with two poles. The extracted OTA shows -81 degrees at its unity-gain frequency at tt, a phase lead that the nulling resistor's left-half-plane zero gives, so the fit pushed the second pole to 3.8e14 Hz. The open loop is now two poles and a zero, fitted from 100 kHz to the unity-gain frequency. At tt the fit gives 2.5 kHz, 55 MHz and a 40 MHz zero, and the model lands within 0.3 % of the transistors at every corner of the box.

Five percent fit bound too tight in the box
-------------------------------------------

The model bench refused the fit at slow, -40 C and 1.98 V, where it missed the unity-gain phase by 5.4 %. The zero and the second pole only shape the gain near the unity-gain frequency, far above the filter corner, so the bound is now 10 %. The model error at that point is 0.15 %.

Frames garbled by the adc bridge
--------------------------------

The first d_cosim testmode bench dropped every frame. An adc_bridge gives an unknown output between in_low and in_high, and Icarus took each 0 to x to 1 passage of sclk as two rising edges. Both thresholds are now vdd/2, and the bench prints the times at which short, obs1 and obs2 change, with no figure when a change is more than 20 ns from its frame's edge.

CMFB pair out of saturation at ff, 85 C and 1.62 V
--------------------------------------------------

The crossed corners (``make crossed``) put ff transistors at 85 C on the low supply, which no signed-off corner does. There the testmode bench missed its 100 uV bound in two of 20 samples (184.7 uV and 125.4 uV). In the worse sample the OTA inputs sat 11.6 mV lower in input-short mode than in normal mode, where the source holds them near 0.3 vdd, because once the input is shorted they follow the stage output common mode, which was 14 mV under vcm. The OTA offset moved with them. In the ota_op bench the error amplifier pair sat 3 to 4 mV inside triode. Its drain is the diode voltage of the first-stage loads (1.03 V), while its source is only vcm plus a low ff threshold at 85 C (0.49 V plus 0.61 V).

Two changes fix it. The pair now sits in a well on vdd, so its body effect lifts the common source, and it is 360 um wide instead of 240 um, which lowers its vsg again for the tail at sf, -40 C. Two end dummies of the drawn row, held off with their gates on vdd, are in the schematic too. The first-stage loads and the error amplifier diodes are nfet_01v8_lvt of the same size, which puts cmg 0.11 V lower at every corner. The well change alone kept the pair in saturation but left one sample of 20 at 118.5 uV, with the output common mode 8 mV under vcm, and the low-vt devices brought the same sample to 72.0 uV. The price is the low-vt mismatch (5.46 against 3.36 mV um), which raises the offset sigma at tt from 0.87 to 1.13 mV on the extracted OTAs (1.10 mV over 300 samples). The testmode_offset_low_supply row now runs this corner in CI.

Other ways were simulated first. Longer pairs (0.22 to 1 um) moved the fault to the error amplifier tail at sf, -40 C. Loads of 16 um instead of 10 um gave the pair 107 mV but left 55.3 degrees of common-mode phase margin at ss with low R and C on the schematic. Low-vt loads with the old pair gave 93 mV for the pair and 66 mV for the tail.

-3 dB frequency outside the window at crossed temperatures
-----------------------------------------------------------

At ss with high R and C and 85 C the channel reaches 0.738 MHz, and at ff with low R and C and -40 C it reaches 1.296 MHz. The kit's res_high_po sheet spans 277 to 370 ohm/sq and cap_mim_m3_1 spans 1.78 to 2.23 fF/um2, so the RC product alone spans 1.674 to 1, already more than the window's 1.667 to 1, and the resistor's 3 % a side over -40 to 85 C takes it further. ``make crossed`` also runs the ac bench at both temperature ends of each crossed corner, where the channel spans 0.726 to 1.316 MHz. Three ways were worked through on paper. Centring the typical corner cannot help, since lifting the low end to 0.75 MHz needs a 1.7 % higher corner and pulling the high end to 1.25 MHz needs a 3.6 % lower one. Narrower resistors put more of the value into the contact heads, which spread by only 12.5 % and carry no temperature coefficient, but even with half of each resistor in its heads the ratio only falls to about 1.70 to 1, while the narrower strips add mismatch. A faster OTA removes only its own droop of the corner (3.9 % at tt), which moves every corner by about the same factor. The f3db_temperature row therefore stays on the pending list with these figures until an RC tuning loop exists.

The RC tuning loop now holds the row, and the note below on the tuned corner gives its figures.

Replica sized from its time constant decided one code low
---------------------------------------------------------

The replica resistor was first sized so that R times the replica capacitance at code 26 times ln 2 gave 1.000 us, which is 84.1 kohm. The tune bench then returned code 25 at tt. The equation leaves out the junctions of the off units' switches (0.76 unit at code 0), the strip's own capacitance and the comparator input. The resistor is now sized from the tune bench so that the tt decision falls between codes 26 and 27 (83.0 kohm as eleven strips), and those parasitics take the place of the half unit that makes the result the nearest code (0.55 unit at tt, 0.44 at slow, 0.68 at fast).

Driver pfet leaked after calibration
------------------------------------

With L of 0.15 um the 100 um driver pfet of kasbb_tune leaked 2.5 uA at ff and 85 C while en was low. Every pfet of the replica's logic and driver now has L of 0.25 um, and the tuner draws 0.22 uA after done at fast and 85 C (tune bench).

Calibration decks voided by the Icarus model
--------------------------------------------

The ac, noise, im3 and model decks run their own analysis after the calibration transient. An Icarus model cannot start again in that second analysis, so d_cosim reported mismatched port counts there, and the sign-off command voids a run with that message. The controllers are now built with Verilator through ngspice's vlnggen script (make cosim), whose model starts afresh in every analysis, so the message no longer appears. Verilator applies an asynchronous reset only on its edge, so each deck now drives rst_n high for 20 ns before the reset. The first testmode run on the Verilator model dropped its first frame because kasbb_testctl had never been reset.

Clock edges slowed the two-tone transient
-----------------------------------------

Once the logic started afresh in the second analysis, the 16 MHz reference kept setting breakpoints through the 110 us two-tone transient, which then ran for more than ten minutes at tt. After the calibration the decks now stop the reference, which holds the tuner in reset.

Code read as 46.8
-----------------

The first calibration script compared each code bit with vdd/2 using the characters < and >, which ngspice takes as file redirection in a control line. The code then read as 46.8 at tt. The comparisons now use lt and gt, and the script voids the run unless every bit ends within 10 % of a rail and done is high.

Off bank units raise the two-tone distortion
--------------------------------------------

With the banks in place the im3 bench gave -77.8 dBc at tt against -85.4 dBc before. At tt the figure is -85.6 dBc at code 63, where every unit is on, and -74.7 dBc at code 0, where every unit is off. An off unit's inner node has no path but its off switch and junction, so it rests near 0.04 V. The plate of a C2 unit is on the stage output, so the inner node follows the output below ground, where the switch starts to conduct into the OTA input. A keeper that held the node at vcm would have to stay far above the unit's reactance down to the lowest tone (about 120 Mohm at 10 kHz for a 131 fF unit), which no device of the kit gives linearly. This is not mended. The row holds with 14.7 dB to spare at the worst code, and at slow the figure (-74.7 dBc) is still set by the output swing as before.

Bank range nearly used up at crossed corners
--------------------------------------------

With ss transistors and low R and C at -40 C (crossed corner slow_fastrc) the tune bench returns code 62, one LSB from the top of the bank, and with ff transistors and high R and C at 85 C (fast_slowrc) code 2. The signed-off corners need codes 3 to 60. ss transistors on the low supply add two codes against ff on the high supply at the same R and C (fast_cold returns 60). The replica's driver, switches and comparator are the parts of the loop that the transistors move, but which of them sets the two codes has not been measured. The tuned corner still holds at both crossings (1.015 and 0.990 MHz), but the 2 LSB margin of the tune_code_margin row is not there. This is not mended. The fix worked out on paper is a fixed part of 60 units with the unit at the nominal value over 86, which spans 0.698 to 1.430 and should leave about 2.6 and 3 LSB at these crossings, for steps of 1.16 % instead of 1.11 %.

Every operating point fell back to gmin stepping
------------------------------------------------

Every operating point of the channel failed its direct Newton iteration and dynamic gmin stepping and then converged by true gmin stepping, about 5 s each, and an ac run spent about a third of its time there. The two-way switches gave every off unit's inner node a DC path, but the channel at mid-scale still failed in the same way, and the extracted OTA alone does too (its DC transfer sweep needs gmin stepping at every point). Operating points now go straight to source stepping (``optran 1 0 1 0 1u 0`` in the decks and ``gminsteps=0`` for the rest), which reaches the same point within the solver's tolerance in about 1 s at tt (mismatch sample 1 of the offset bench reads -1.34 mV against -1.28 mV by gmin stepping). A run in which source stepping fails is void, as before.

Bank range still short with 60 fixed units
------------------------------------------

The fixed part of 60 units with the unit at the nominal value over 86, worked out on paper in the note above, was built together with the two-way switches, the replica's route and bottom-plate load and the re-centred replica. The tune bench then returned code 63 at slow_fastrc and -40 C, no margin at all, because the filter itself needs about 63.5 codes there (1.0045 MHz at code 63 in a fixed-code AC run) while fast_slowrc at 85 C needs about 2.5. That spread of 61 codes does not fit between codes 2 and 61. The bank is now 57 fixed units with the unit at the nominal value over 82, which spans 0.695 to 1.463 at steps of 1.22 %, and the tune bench gives code 60 at slow_fastrc and -40 C and code 2 at fast_slowrc and 85 C. The replica keeps its offsets of two A units and one B unit below the filter's fixed part.

Operating points lost by source stepping alone
----------------------------------------------

With source stepping as the only homotopy, the ac bench lost the operating point at 85 C in the 2 MHz range in mismatch sample 2 of seed 4242, even when it started afresh, and two other samples lost it at 85 C after the analyses at -40 C had left their solution behind. The model bench's open-loop OTA deck lost its operating point in 9 of 10 samples. Every operating point of a channel deck now starts from reset, so that it does not depend on the analysis before it, and a channel deck that still loses one runs once more with gmin stepping, which keeps the first log beside the second (NAME.lost1.log) and says so on stderr. The second run gave the same figure in sample 2 (0.996416 MHz both ways). The model's OTA deck starts with gmin stepping. A run that loses its operating point both ways is void. In the clean-clone run of the release, the ac decks of slow at 85 C and of mismatch sample 21 fell back in this way, each at the operating point of one of their AC analyses, and gave their figures on the second run. The 60 samples of seed 777 (doc/records.rst) needed no second run.

Typical table took 49 minutes
-----------------------------

``make run`` took 49 minutes in a fresh clone and printed nothing until its table, because it ran the benches one after another with every mismatch sample. It now runs them side by side under one cap of cores, prints a line as each ends and takes the mismatch rows from 5 samples or none, which its table says. On 8 cores it took 5.2 minutes for the release with the 2 MHz range. The longest bench is an im3 run of about 5 minutes, half of it the calibration of the whole circuit in one deck.

Faults rerun one corner after another
-------------------------------------

In a clean-clone run the planted CMFB fault reran cmstart at tt, slow and fast one after the other, 8 minutes each with 5 ns steps, after every other check had finished, which took the run well past 30 minutes. cmstart now runs on KLU with 50 ns steps, about 2 to 3 minutes a corner, and its settling times at tt moved by at most 1.4 ns.

Model bench lost the OTA's operating point at one box point
-----------------------------------------------------------

In ``make sweep`` the model bench's open-loop OTA deck lost its operating point at tt, 1.62 V and 27 C, with gmin stepping as well as with source stepping, so that point of doc/sweep.rst has no model figure. The signed-off corners and the other 26 box points converged. It is not mended. The channel decks at the same point converged (ac bench, 1.994 MHz in the 2 MHz range).

Poll read the old code after a late restart
-------------------------------------------

In the first build of the tuning frames, busy cleared once the synchronised done had been seen low and then high after a restart frame. The cocotb benches of kasbb_testctl and of both controllers applied a restart frame within one sclk period after a running calibration raised done. done_sync was still low from that calibration, so busy counted its low and cleared on its high, and a poll five idle cycles later read done = 1 with the previous result (01111100 where 00000000 was due, in restart_after_done). kasbb_rctune now returns restart_ack, its synchronised restart toggle, which flips on the edge at which the calibration begins and done falls. busy counts done only once restart_ack, taken through two sclk flops, equals the restart toggle. restart_at_done and restart_after_done fail on the first build and pass on the fix.

Code read straight from the clk domain
--------------------------------------

The first readback took the result from kasbb_rctune as it stood at the falling sclk edge that loaded it, qualified only by done_sync and busy. A calibration from the start pin sets no busy, and with sclk slower than about 230 kHz the two done flops can miss its low, so done_sync stayed high while the result changed and the readback could load it as it moved. The result now passes two sclk flops and a third holds the previous sample, done reads 1 only while those two agree, and the code is read from the flops. start_pin_slow, which ends such calibrations from 1 ns to 3 us before the loading edge at a 50 kHz sclk, fails 12 checks on the first build and none on the fix.
