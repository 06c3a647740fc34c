kasbb loop gain by double injection
.include bench/fixture.spice
.options klu
.csparam supply = {vdd}

* channel assembled from its blocks
* both stages are split into network and ota so that every loop can be opened.
* the ota output pins are the differential probe nodes and its sense pins the common-mode ones.
xbias ibias ib1 ib2 vcm vdd 0 kasbb_bias
xmux inp inn xinp xinn s1p s1n outp outn testp testn short obs1 obs2 vdd 0 kasbb_testmux
xrange c0 c1 c2 c3 c4 c5 wide
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off vdd 0 kasbb_range
xrc1 xinp xinn sb1 sa1 s1p s1n
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off 0 kasbb_stage1_rc
xota1 sb1 sa1 probe_dm1n probe_dm1p probe_cm1n probe_cm1p vcm ib1 vdd 0 kasbb_ota
xrc2 s1p s1n sb2 sa2 outp outn
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off 0 kasbb_stage2_rc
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
optran 1 0 1 0 1u 0
save v(probe_dm1p) v(probe_dm1n) v(probe_dm2p) v(probe_dm2n)
+ v(probe_cm1p) v(probe_cm1n) v(probe_cm2p) v(probe_cm2n)
+ i(vdm1p) i(vdm1n) i(vdm2p) i(vdm2n) i(vcm1p) i(vcm1n) i(vcm2p) i(vcm2n)

* the loops cross unity at tens of mhz, and the gain check below catches a crossing near either end
set per_decade = 20
set start = 100k
set stop = 1g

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
  let code_{$loop} = -1
  let mode_{$loop} = -1
  let range_{$loop} = -1
end

* both ranges, 1 and 2 mhz
foreach range 1 2
  alter @vwide[dc] = supply*($range - 1)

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

      * One stage's differential loop and the other stage's common-mode loop are injected in
      * the same pair of runs. The halves are symmetric, so neither injection reaches the other
      * loop's half-circuit quantities, and each operating point is solved half as often.
      foreach stage 1 2
        let other_stage = 3 - $stage
        set other = "$&other_stage"

        foreach loop dm{$stage} cm{$other}
          alter @v{$loop}p[acmag] = 1
          alter @v{$loop}n[acmag] = 1
        end
        ac dec $per_decade $start $stop
        set voltage_run = $curplot
        foreach loop dm{$stage} cm{$other}
          alter @v{$loop}p[acmag] = 0
          alter @v{$loop}n[acmag] = 0
          alter @i{$loop}p[acmag] = 1
          alter @i{$loop}n[acmag] = 1
        end
        ac dec $per_decade $start $stop
        set current_run = $curplot
        foreach loop dm{$stage} cm{$other}
          alter @i{$loop}p[acmag] = 0
          alter @i{$loop}n[acmag] = 0
        end
        setplot $results

        foreach loop dm{$stage} cm{$other}
          * half-circuit probe voltage and current of each run
          let s = sign_{$loop}
          let freq = real({$voltage_run}.frequency)
          let v_volt = ({$voltage_run}.v(probe_{$loop}p) + s*{$voltage_run}.v(probe_{$loop}n))/2
          let i_volt = ({$voltage_run}.i(v{$loop}p) + s*{$voltage_run}.i(v{$loop}n))/2
          let v_curr = ({$current_run}.v(probe_{$loop}p) + s*{$current_run}.v(probe_{$loop}n))/2
          let i_curr = ({$current_run}.i(v{$loop}p) + s*{$current_run}.i(v{$loop}n))/2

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
          let gain_start = gain_db[0]
          let gain_stop = gain_db[points-1]

          * the cm loops start near -180 degrees and still have a valid margin, because with the sense
          * ports open the network closes a positive common-mode loop through the ota inputs.
          * a margin above 180 degrees cannot be told from an unstable loop, so it voids the figure.
          * a loop that starts or ends the band near unity may cross outside it, so that voids it too.
          if vecmax(crossing) eq 0
            echo "error: $loop loop gain never crosses unity between $start and $stop Hz in $mode mode at code $code in the $range MHz range"
            let failed_{$loop} = 1
          else
            if pm_high gt 180 | gain_start lt 20 | gain_stop gt -20
              echo "error: $loop loop gain crosses unity with a margin above 180 degrees or within 20 dB of an end of the band in $mode mode at code $code in the $range MHz range"
              let failed_{$loop} = 1
            else
              echo "pm_{$loop}_{$mode}_code{$code}_{$range}mhz_deg = $&pm_mode"
              let pm_worst = pm_{$loop}
              if pm_mode lt pm_worst
                let pm_{$loop} = pm_mode
                let fc_{$loop} = fc_mode/1e6
                let gain_{$loop} = gain_start
                let code_{$loop} = code_value
                let mode_{$loop} = mode_index
                let range_{$loop} = $range
              end
            end
          end
        end
        destroy $voltage_run $current_run
      end

      let mode_index = mode_index + 1
    end
  end
end

* worst range, code and mode of each loop, none where a run failed
foreach loop dm1 dm2 cm1 cm2
  let failed = failed_{$loop}
  let pm_worst = pm_{$loop}
  let fc_worst = fc_{$loop}
  let gain_worst = gain_{$loop}
  if failed eq 0
    echo "pm_{$loop}_deg = $&pm_worst"
    echo "fc_{$loop}_mhz = $&fc_worst"
    echo "gain_100k_{$loop}_db = $&gain_worst"
    let code_worst = code_{$loop}
    let mode_worst = mode_{$loop}
    let range_worst = range_{$loop}
    echo "$loop worst at code $&code_worst in mode $&mode_worst (0 normal, 1 and 2 observe) in the $&range_worst MHz range"
  end
end
.endc
.end
