* replica of the tuning loop on its own supply for its current
* every tuned deck places it first, so that a mismatch sample draws the same values for it in
* the tuner deck and in the channel deck (ngspice draws in instance order)
vtune vdd_tune 0 {vdd}
xtune charge latch en trial0 trial1 trial2 trial3 trial4 trial5 cmp vdd_tune 0 kasbb_tune
