*ng_script
* bank code of the channel from $code, on the fixture's code sources
foreach bit 0 1 2 3 4 5
  let gate = supply*(floor($code/2^{$bit}) - 2*floor($code/2^({$bit}+1)))
  alter @vcode{$bit}[dc] = gate
end
