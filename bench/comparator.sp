kasbb tuning comparator offset
vdd vdd 0 {vdd}
.include spice/kasbb_tune.spice
xcmp inp inn latch en cmp vdd 0 kasbb_tune_comparator

* differential ramp about vdd/2, -6 to +6 mV over 300 decisions from 2 us on
* 0.04 mV a decision
vcm cm 0 {vdd/2}
vrampp sigp cm pwl(0 -3m 2u -3m 20.75u 3m)
vrampn cm sign pwl(0 -3m 2u -3m 20.75u 3m)
rinp sigp inp 1k
rinn sign inn 1k

* 16 MHz latch and enable through 1 kohm
vlatch latch_drv 0 pulse(0 {vdd} 1.5u 1n 1n 30.25n 62.5n)
rlatch latch_drv latch 1k
ven en_drv 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_drv en 1k
.csparam half = {vdd/2}

.control
* no transient fallback, so an operating point that does not converge voids the run
optran 1 0 1 0 1u 0

* the latch regenerates faster than the default step control follows and can then settle
* the wrong way, so trtol is 1 here as in every deck with xspice parts
option trtol=1
save inp inn latch cmp
tran 1n 20.95u 0 5n

* every decision before the ramp must be low and the last one high
meas tran before find v(cmp) at=1.99u
meas tran after find v(cmp) at=20.9u
if before > $&half
  echo "comparator high below the ramp, offset under -6 mV"
else
  if after < $&half
    echo "comparator never flipped, offset over +6 mV"
  else
    * the flip belongs to the last latch edge before it
    meas tran t_flip when v(cmp)=$&half rise=1 from=2u
    meas tran t_first when v(latch)=$&half rise=1
    let edges = floor((t_flip-t_first)/62.5n)
    let t_from = t_first + edges*62.5n - 20n
    meas tran t_latch when v(latch)=$&half rise=1 from=$&t_from
    let difference = v(inp) - v(inn)
    meas tran vin_flip find difference at=$&t_latch
    * the offset lies between this decision and the previous one, 0.04 mV lower, and the midpoint is taken
    let vos = (vin_flip - 0.02m)*1e3
    let delay = (t_flip - t_latch)*1e9
    echo "vos_mv = $&vos"
    echo "decision_ns = $&delay"
  end
end
.endc
.end
