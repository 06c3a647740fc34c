* tuning loop of the i/q pair
.include bench/replica.spice

* 16 mhz reference through 1 kohm, reset from 20 ns to 1 us
* the logic runs in verilator, which applies an asynchronous reset only on its falling edge
vclk clk_drv 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclk clk_drv clk 1k
vrst rst_drv 0 pwl(0 {vdd} 20n {vdd} 21n 0 1u 0 1.001u {vdd})
rrst rst_drv rst_n 1k

* start low, serial port in the deck
vstart start 0 0

* both controllers, built by make cosim
* one threshold at vdd/2, because an adc_bridge output between in_low and in_high is unknown
abridge_in [rst_n sclk csn sdi clk start cmp] [d_rst_n d_sclk d_csn d_sdi d_clk d_start d_cmp] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
* nodes in the order of the wrapper's vectors, most significant bit first
actl [d_rst_n d_sclk d_csn d_sdi d_clk d_start d_cmp]
+ [d_sdo d_mode_q2 d_mode_q1 d_mode_q0 d_mode_i2 d_mode_i1 d_mode_i0
+ d_en d_charge d_latch d_trial5 d_trial4 d_trial3 d_trial2 d_trial1 d_trial0
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_range] null controllers
.model controllers d_cosim simulation="$ROOT/build/cosim/kasbb_cosim.so"

* replica controls through 1 kohm, code and done read at the end
abridge_out [d_en d_charge d_latch d_trial0 d_trial1 d_trial2 d_trial3 d_trial4 d_trial5]
+ [en_drv charge_drv latch_drv trial0_drv trial1_drv trial2_drv trial3_drv trial4_drv trial5_drv] to_level
abridge_code [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done]
+ [code0 code1 code2 code3 code4 code5 done] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ren en_drv en 1k
rcharge charge_drv charge 1k
rlatch latch_drv latch 1k
rtrial0 trial0_drv trial0 1k
rtrial1 trial1_drv trial1 1k
rtrial2 trial2_drv trial2 1k
rtrial3 trial3_drv trial3 1k
rtrial4 trial4_drv trial4 1k
rtrial5 trial5_drv trial5 1k

.csparam half = {vdd/2}
.csparam supply = {vdd}
