kasbb model: series switch of the test multiplexer
vdd vdd 0 {vdd}
xmux inp inn xinp xinn s1p s1n s2p s2n testp testn 0 0 0 vdd 0 kasbb_testmux

* normal mode, the switch at the source common mode with 1 mv across it
vsource inp 0 {0.3*vdd + 1m}
vreturn xinp 0 {0.3*vdd}
vsourcen inn 0 {0.3*vdd}
vreturnn xinn 0 {0.3*vdd}
rs1p s1p 0 1meg
rs1n s1n 0 1meg
rs2p s2p 0 1meg
rs2n s2n 0 1meg
rtestp testp 0 1meg
rtestn testn 0 1meg

.control
* model/bench.py sets $homotopy above this line
optran $homotopy
op
let switch = 1m/i(vreturn)
echo "switch_ohm = $&switch"
.endc
.end
