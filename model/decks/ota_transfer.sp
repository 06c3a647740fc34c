kasbb model: ota dc transfer
vdd vdd 0 {vdd}
iref 0 ibias 10u
xbias ibias ib1 ib2 vcm vdd 0 kasbb_bias

* unity inverting feedback with the stage's 12 kohm on each side
* every point of the sweep takes gmin stepping here, so the sweep is coarse
xdc dinp dinn doutp doutn doutp doutn vcm ib2 vdd 0 kasbb_ota
vincm incm 0 {0.3*vdd}
vsweep sweepp incm dc 0
esweep sweepn incm sweepp incm -1
rinp sweepp dinp 12k
rinn sweepn dinn 12k
rfbp doutn dinp 12k
rfbn doutp dinn 12k

.control
* model/bench.py sets $homotopy above this line
optran $homotopy
set wr_singlescale
dc vsweep -0.3 0.3 0.05
let x = v(dinp)-v(dinn)
let y = v(doutp)-v(doutn)
wrdata dc_transfer.txt x y
.endc
.end
