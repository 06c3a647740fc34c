*ng_script
* bank gates of the channel set to the calibrated code, which holds from here on
foreach bit 0 1 2 3 4 5
  let gate = supply*(floor($code/2^{$bit}) - 2*floor($code/2^({$bit}+1)))
  alter @vcode{$bit}[dc] = gate
end

* The logic starts again in every later analysis, so the reference clock stops here and
* holds it in reset. Its edges would also set breakpoints all through a long transient.
alter @vclk[pulse] = [ 0 0 1 1n 1n 1 2 ]
