*ng_script
* bank gates of the channel set to the calibrated code, which holds from here on
foreach bit 0 1 2 3 4 5
  let gate = supply*(floor($code/2^{$bit}) - 2*floor($code/2^({$bit}+1)))
  alter @vcode{$bit}[dc] = gate
end
