kasbb test mode offset
.include bench/fixture.spice
.options klu
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel
* banks at mid-scale from the fixture, since the code sets capacitors only and no dc figure moves with it

vsigp sigp scm dc 0
vsign sign scm dc 0

* normal to 10 us, stage-1 observe to 20 us, stage-2 observe to 30 us, set by the test controller

* reset from 20 ns, released at 1 us
* the logic runs in verilator, which applies an asynchronous reset only on its falling edge
vrst rst_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 1u 0 1.001u {vdd})

* frames a5 (short, stage-1 observe) and a6 (short, stage-2 observe) at 5 MHz
* a frame applies on the third rising sclk edge with csn high, here at 10 us and 20 us, and
* sclk stops after the fourth, the minimum of design review case S2
vcsn csn 0 pwl(0 {vdd} 7.9u {vdd} 7.901u 0 9.5u 0 9.501u {vdd} 17.9u {vdd} 17.901u 0 19.5u 0 19.501u {vdd})
vsdi sdi 0 pwl(0 0
+ 7.9u 0 7.901u {vdd} 8.1u {vdd} 8.101u 0 8.3u 0 8.301u {vdd} 8.5u {vdd} 8.501u 0
+ 8.9u 0 8.901u {vdd} 9.1u {vdd} 9.101u 0 9.3u 0 9.301u {vdd} 9.5u {vdd} 9.501u 0
+ 17.9u 0 17.901u {vdd} 18.1u {vdd} 18.101u 0 18.3u 0 18.301u {vdd} 18.5u {vdd} 18.501u 0
+ 18.9u 0 18.901u {vdd} 19.3u {vdd} 19.301u 0)
vsclk sclk 0 pwl(0 0
+ 8.0u 0 8.001u {vdd} 8.1u {vdd} 8.101u 0
+ 8.2u 0 8.201u {vdd} 8.3u {vdd} 8.301u 0
+ 8.4u 0 8.401u {vdd} 8.5u {vdd} 8.501u 0
+ 8.6u 0 8.601u {vdd} 8.7u {vdd} 8.701u 0
+ 8.8u 0 8.801u {vdd} 8.9u {vdd} 8.901u 0
+ 9.0u 0 9.001u {vdd} 9.1u {vdd} 9.101u 0
+ 9.2u 0 9.201u {vdd} 9.3u {vdd} 9.301u 0
+ 9.4u 0 9.401u {vdd} 9.5u {vdd} 9.501u 0
+ 9.6u 0 9.601u {vdd} 9.7u {vdd} 9.701u 0
+ 9.8u 0 9.801u {vdd} 9.9u {vdd} 9.901u 0
+ 10.0u 0 10.001u {vdd} 10.1u {vdd} 10.101u 0
+ 10.2u 0 10.201u {vdd} 10.3u {vdd} 10.301u 0
+ 18.0u 0 18.001u {vdd} 18.1u {vdd} 18.101u 0
+ 18.2u 0 18.201u {vdd} 18.3u {vdd} 18.301u 0
+ 18.4u 0 18.401u {vdd} 18.5u {vdd} 18.501u 0
+ 18.6u 0 18.601u {vdd} 18.7u {vdd} 18.701u 0
+ 18.8u 0 18.801u {vdd} 18.9u {vdd} 18.901u 0
+ 19.0u 0 19.001u {vdd} 19.1u {vdd} 19.101u 0
+ 19.2u 0 19.201u {vdd} 19.3u {vdd} 19.301u 0
+ 19.4u 0 19.401u {vdd} 19.5u {vdd} 19.501u 0
+ 19.6u 0 19.601u {vdd} 19.7u {vdd} 19.701u 0
+ 19.8u 0 19.801u {vdd} 19.9u {vdd} 19.901u 0
+ 20.0u 0 20.001u {vdd} 20.1u {vdd} 20.101u 0
+ 20.2u 0 20.201u {vdd} 20.3u {vdd} 20.301u 0)

* tuner idle, its clock and start low
vclk clk 0 0
vstart start 0 0
vcmp cmp 0 0

* both controllers, built by make cosim
* one threshold at vdd/2, because an adc_bridge output between in_low and in_high is
* unknown and Icarus takes 0 to x and x to 1 as two rising sclk edges
abridge_in [rst_n sclk csn sdi clk start cmp] [d_rst_n d_sclk d_csn d_sdi d_clk d_start d_cmp] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
* nodes in the order of the wrapper's vectors, most significant bit first
actl [d_rst_n d_sclk d_csn d_sdi d_clk d_start d_cmp]
+ [d_sdo d_mode_q2 d_mode_q1 d_mode_q0 d_short d_obs2 d_obs1
+ d_en d_charge d_latch d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_range] null controllers
.model controllers d_cosim simulation="$ROOT/build/cosim/kasbb_cosim.so"
abridge_out [d_short d_obs1 d_obs2] [short_drv obs1_drv obs2_drv] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.csparam half = {vdd/2}

.control
* no transient fallback, so an operating point that does not converge voids the run
optran 1 0 1 0 1u 0

save xdut.s1p xdut.s1n outp outn testp testn short obs1 obs2
* every edge of the frames and of the mode lines is a breakpoint of its own, so a max step of
* 100 ns keeps the edges and the window averages of 10 ns with a third of the time points
tran 1n 30u 0 100n

let s1_uv = (v(xdut.s1p)-v(xdut.s1n))*1e6
let s2_uv = (v(outp)-v(outn))*1e6
let test_uv = (v(testp)-v(testn))*1e6
let s1_cm = (v(xdut.s1p)+v(xdut.s1n))/2
let s2_cm = (v(outp)+v(outn))/2
let test_cm = (v(testp)+v(testn))/2

* mode changes at the mux, behind the fixture's 1 kohm
meas tran t_short_on when v(short)=$&half rise=1
meas tran t_obs1_on when v(obs1)=$&half rise=1
meas tran t_obs1_off when v(obs1)=$&half fall=1
meas tran t_obs2_on when v(obs2)=$&half rise=1

* last 3 us of each phase
meas tran s1_normal_uv avg s1_uv from=7u to=10u
meas tran s2_normal_uv avg s2_uv from=7u to=10u
meas tran test1_uv avg test_uv from=17u to=20u
meas tran test1_cm avg test_cm from=17u to=20u
meas tran s1_cm_test avg s1_cm from=17u to=20u
meas tran test2_uv avg test_uv from=27u to=30u
meas tran test2_cm avg test_cm from=27u to=30u
meas tran s2_cm_test avg s2_cm from=27u to=30u

* the ratio means little once the offset nears the mode-to-mode error
if abs(s1_normal_uv) > 10
  let ratio = test1_uv/s1_normal_uv
  echo "s1_gain_ratio = $&ratio"
else
  echo "no stage-1 gain ratio, normal-mode stage-1 offset below 10 uV"
end

* each frame must apply on its edge at 10 us or 20 us, which the windows assume
let slip = max(max(abs(t_short_on-10u), abs(t_obs1_on-10u)), max(abs(t_obs1_off-20u), abs(t_obs2_on-20u)))

* the tester load drops about 1.4 mV across a closed observe path, so more means an open one
let gap1 = abs(test1_cm-s1_cm_test)
let gap2 = abs(test2_cm-s2_cm_test)
let match = max(abs(test1_uv-s1_normal_uv), abs(test2_uv-s2_normal_uv))
if slip > 20n
  echo "mode change $&slip s away from its frame's edge"
else
  if gap1 > 10m
    echo "test pin not connected to stage 1, common mode off by $&gap1 V"
  else
    if gap2 > 10m
      echo "test pin not connected to stage 2, common mode off by $&gap2 V"
    else
      echo "vos_match_uv = $&match"
    end
  end
end
.endc
.end
