*ng_script
* bank gates of the channel set to the calibrated code, which holds from here on
source bench/set_code.ctl

* The logic starts again in every later analysis, so the reference clock stops here and
* holds it in reset. Its edges would also set breakpoints all through a long transient.
alter @vclk[pulse] = [ 0 0 1 1n 1n 1 2 ]
