kasbb loop gain by double injection
.include bench/fixture.spice
.csparam supply = {vdd}

* channel assembled from its blocks
* both stages are split into network and ota so that every loop can be opened.
* the ota output pins are the differential probe nodes and its sense pins the common-mode ones.
xbias ibias ib1 ib2 vcm vdd 0 kasbb_bias
xmux inp inn xinp xinn s1p s1n outp outn testp testn short obs1 obs2 vdd 0 kasbb_testmux
xrc1 xinp xinn sb1 sa1 s1p s1n c0 c1 c2 c3 c4 c5 0 kasbb_stage1_rc
xota1 sb1 sa1 probe_dm1n probe_dm1p probe_cm1n probe_cm1p vcm ib1 vdd 0 kasbb_ota
xrc2 s1p s1n sb2 sa2 outp outn c0 c1 c2 c3 c4 c5 0 kasbb_stage2_rc
xota2 sb2 sa2 probe_dm2n probe_dm2p probe_cm2n probe_cm2p vcm ib2 vdd 0 kasbb_ota

xroutes xinp xinn s1p s1n ib1 ib2 vcm 0 kasbb_routes

* an idle probe is a short and an open, so only the loop under test is broken

* differential probes, between the ota outputs and the network
vdm1p probe_dm1p s1p dc 0 ac 0
vdm1n probe_dm1n s1n dc 0 ac 0 180
idm1p 0 probe_dm1p dc 0 ac 0
idm1n 0 probe_dm1n dc 0 ac 0 180
vdm2p probe_dm2p outp dc 0 ac 0
vdm2n probe_dm2n outn dc 0 ac 0 180
idm2p 0 probe_dm2p dc 0 ac 0
idm2n 0 probe_dm2n dc 0 ac 0 180

* common-mode probes, between the ota outputs and the sense ports
vcm1p probe_cm1p probe_dm1p dc 0 ac 0
vcm1n probe_cm1n probe_dm1n dc 0 ac 0
icm1p 0 probe_cm1p dc 0 ac 0
icm1n 0 probe_cm1n dc 0 ac 0
vcm2p probe_cm2p probe_dm2p dc 0 ac 0
vcm2n probe_cm2n probe_dm2n dc 0 ac 0
icm2p 0 probe_cm2p dc 0 ac 0
icm2n 0 probe_cm2n dc 0 ac 0

* source and controls
vsigp sigp scm 0
vsign sign scm 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
save v(probe_dm1p) v(probe_dm1n) v(probe_dm2p) v(probe_dm2n)
+ v(probe_cm1p) v(probe_cm1n) v(probe_cm2p) v(probe_cm2n)
+ i(vdm1p) i(vdm1n) i(vdm2p) i(vdm2n) i(vcm1p) i(vcm1n) i(vcm2p) i(vcm2n)

setplot new
set results = $curplot
let sign_dm1 = -1
let sign_dm2 = -1
let sign_cm1 = 1
let sign_cm2 = 1
foreach loop dm1 dm2 cm1 cm2
  let pm_{$loop} = 1e4
  let fc_{$loop} = 0
  let gain_{$loop} = 0
  let failed_{$loop} = 0
end

* both ends of the bank cover every code that the calibration can choose
foreach code 0 63
  let code_value = $code
  foreach bit 0 1 2 3 4 5
    let level = supply*(floor(code_value/2^$bit) - 2*floor(code_value/2^($bit + 1)))
    alter @vcode{$bit}[dc] = level
  end

  * normal, then short with stage 1 observed, then short with stage 2 observed
  let mode_index = 0
  foreach mode normal observe1 observe2
    alter @vshort[dc] = supply*(mode_index gt 0)
    alter @vobs1[dc] = supply*(mode_index eq 1)
    alter @vobs2[dc] = supply*(mode_index eq 2)

    foreach loop dm1 dm2 cm1 cm2
      alter @v{$loop}p[acmag] = 1
      alter @v{$loop}n[acmag] = 1
      ac dec 50 1k 1g
      set voltage_run = $curplot
      alter @v{$loop}p[acmag] = 0
      alter @v{$loop}n[acmag] = 0

      alter @i{$loop}p[acmag] = 1
      alter @i{$loop}n[acmag] = 1
      ac dec 50 1k 1g
      set current_run = $curplot
      alter @i{$loop}p[acmag] = 0
      alter @i{$loop}n[acmag] = 0

      * half-circuit probe voltage and current of each run
      setplot $results
      let s = sign_{$loop}
      let freq = real({$voltage_run}.frequency)
      let v_volt = ({$voltage_run}.v(probe_{$loop}p) + s*{$voltage_run}.v(probe_{$loop}n))/2
      let i_volt = ({$voltage_run}.i(v{$loop}p) + s*{$voltage_run}.i(v{$loop}n))/2
      let v_curr = ({$current_run}.v(probe_{$loop}p) + s*{$current_run}.v(probe_{$loop}n))/2
      let i_curr = ({$current_run}.i(v{$loop}p) + s*{$current_run}.i(v{$loop}n))/2
      destroy $voltage_run $current_run

      * loop gain after tian, visvanathan, hantgan and kundert, "striving for small-signal stability",
      * ieee circuits and devices magazine, 2001
      * t is positive at low frequency for negative feedback, so the margin is 180 plus its phase at unity
      let tian = 2*(i_volt*v_curr - v_volt*i_curr) + v_volt + i_curr
      let loop_gain = tian/(1 - tian)
      let gain_db = db(loop_gain)
      let phase_deg = 180/pi*cph(loop_gain)

      * every unity crossing, interpolated, worst margin kept
      let points = length(gain_db)
      let below = gain_db[0,points-2]
      let above = gain_db[1,points-1]
      let crossing = abs((below gt 0) - (above gt 0))
      let fraction = below/(below - above + 1e3*(1 - crossing))
      let phase_low = phase_deg[0,points-2]
      let phase_high = phase_deg[1,points-1]
      let margin = 180 + phase_low + fraction*(phase_high - phase_low)
      let freq_low = freq[0,points-2]
      let freq_high = freq[1,points-1]
      let unity = freq_low*exp(fraction*ln(freq_high/freq_low))
      let masked = crossing*margin + 1e4*(1 - crossing)
      let pm_mode = vecmin(masked)
      let pm_high = vecmax(crossing*margin - 1e4*(1 - crossing))
      let fc_mode = vecmax((masked eq pm_mode)*unity)
      let gain_mode = gain_db[0]

      * the cm loops start near -180 degrees and still have a valid margin, because with the sense
      * ports open the network closes a positive common-mode loop through the ota inputs.
      * a margin above 180 degrees cannot be told from an unstable loop, so it voids the figure.
      if vecmax(crossing) eq 0
        echo "error: $loop loop gain never crosses unity between 1 kHz and 1 GHz in $mode mode at code $code"
        let failed_{$loop} = 1
      else
        if pm_high gt 180
          echo "error: $loop loop gain crosses unity with a margin above 180 degrees in $mode mode at code $code"
          let failed_{$loop} = 1
        else
          echo "pm_{$loop}_{$mode}_code{$code}_deg = $&pm_mode"
          let pm_worst = pm_{$loop}
          if pm_mode lt pm_worst
            let pm_{$loop} = pm_mode
            let fc_{$loop} = fc_mode/1e6
            let gain_{$loop} = gain_mode
          end
        end
      end
    end

    let mode_index = mode_index + 1
  end
end

* worst code and mode of each loop, none where a run failed
foreach loop dm1 dm2 cm1 cm2
  let failed = failed_{$loop}
  let pm_worst = pm_{$loop}
  let fc_worst = fc_{$loop}
  let gain_worst = gain_{$loop}
  if failed eq 0
    echo "pm_{$loop}_deg = $&pm_worst"
    echo "fc_{$loop}_mhz = $&fc_worst"
    echo "gain_1k_{$loop}_db = $&gain_worst"
  end
end
.endc
.end
