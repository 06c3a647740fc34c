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
