*ng_script
* reset keeps the mismatch sample and drops the last solution, so the next operating point starts
* afresh, as in a deck of its own, and not from another temperature or range. reset also restores
* the netlist's options and sources, so optran and the code are set again.
reset
optran $homotopy
source bench/set_code.ctl
