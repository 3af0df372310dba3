* ota_ac: OTA loop gain in the integrator's feedback, both phases at both window ends
.include $ROOT/benches/refs.inc

Vdd vdd 0 {vdd}

.include $ROOT/benches/loop_fixture.inc

* four configurations, four runs each
* The output end is the largest step, (Cs/Ci)(2 dvr), with the DAC adding to the input.
.param step = 2*dvr/3
Xp1lo_v vdd loop_fixture phase1=1 vpix_level={vmid-dvr} dac=0 out_end={step} dm_v=0.5
Xp1lo_i vdd loop_fixture phase1=1 vpix_level={vmid-dvr} dac=0 out_end={step} dm_i=0.5
Xp1lo_g vdd loop_fixture phase1=1 vpix_level={vmid-dvr} dac=0 out_end={step} cm_g=1
Xp1lo_o vdd loop_fixture phase1=1 vpix_level={vmid-dvr} dac=0 out_end={step} cm_o=1
Xp1hi_v vdd loop_fixture phase1=1 vpix_level={vmid+dvr} dac=1 out_end={-step} dm_v=0.5
Xp1hi_i vdd loop_fixture phase1=1 vpix_level={vmid+dvr} dac=1 out_end={-step} dm_i=0.5
Xp1hi_g vdd loop_fixture phase1=1 vpix_level={vmid+dvr} dac=1 out_end={-step} cm_g=1
Xp1hi_o vdd loop_fixture phase1=1 vpix_level={vmid+dvr} dac=1 out_end={-step} cm_o=1
Xp2lo_v vdd loop_fixture phase1=0 vpix_level={vmid-dvr} dac=0 out_end={step} dm_v=0.5
Xp2lo_i vdd loop_fixture phase1=0 vpix_level={vmid-dvr} dac=0 out_end={step} dm_i=0.5
Xp2lo_g vdd loop_fixture phase1=0 vpix_level={vmid-dvr} dac=0 out_end={step} cm_g=1
Xp2lo_o vdd loop_fixture phase1=0 vpix_level={vmid-dvr} dac=0 out_end={step} cm_o=1
Xp2hi_v vdd loop_fixture phase1=0 vpix_level={vmid+dvr} dac=1 out_end={-step} dm_v=0.5
Xp2hi_i vdd loop_fixture phase1=0 vpix_level={vmid+dvr} dac=1 out_end={-step} dm_i=0.5
Xp2hi_g vdd loop_fixture phase1=0 vpix_level={vmid+dvr} dac=1 out_end={-step} cm_g=1
Xp2hi_o vdd loop_fixture phase1=0 vpix_level={vmid+dvr} dac=1 out_end={-step} cm_o=1

.control
save vdd
foreach c p1lo p1hi p2lo p2hi
  save x{$c}_v.out_p x{$c}_v.out_n x{$c}_v.ocm x{$c}_v.fsum_p x{$c}_v.fsum_n x{$c}_v.isum_p x{$c}_v.isum_n
  save x{$c}_v.xota.tail x{$c}_v.xota.top_p x{$c}_v.xota.top_n x{$c}_v.xota.fold_p x{$c}_v.xota.fold_n
  save i(v.x{$c}_i.vbreak_p) i(v.x{$c}_i.vbreak_n)
  save x{$c}_g.xota.cmfb x{$c}_g.out_p x{$c}_g.out_n x{$c}_o.xota.cmfb x{$c}_o.out_p x{$c}_o.out_n
end
op

* operating point of each configuration
foreach c p1lo p1hi p2lo p2hi
  let out_cm = (v(x{$c}_v.out_p) + v(x{$c}_v.out_n))/2
  let out_dm = v(x{$c}_v.out_p) - v(x{$c}_v.out_n)
  let ocm_err = 1000*(out_cm - v(x{$c}_v.ocm))
  let ocm_err_mag = abs(ocm_err)
  let sum_cm = (v(x{$c}_v.fsum_p) + v(x{$c}_v.fsum_n))/2
  let tail_vsd = v(vdd) - v(x{$c}_v.xota.tail)
  let top_vsd = v(vdd) - max(v(x{$c}_v.xota.top_p), v(x{$c}_v.xota.top_n))
  let fold_v = min(v(x{$c}_v.xota.fold_p), v(x{$c}_v.xota.fold_n))
  echo "{$c}_out_cm_v = $&out_cm"
  echo "{$c}_out_dm_v = $&out_dm"
  echo "{$c}_ocm_error_mv = $&ocm_err"
  echo "ocm_err_mv = $&ocm_err_mag"
  echo "{$c}_sum_cm_v = $&sum_cm"
  echo "{$c}_tail_headroom_v = $&tail_vsd"
  echo "{$c}_top_headroom_v = $&top_vsd"
  echo "{$c}_fold_v = $&fold_v"
end

* DC differential gain, well below the output pole
ac lin 1 0.1 0.1
foreach c p1lo p1hi p2lo p2hi
  let gain = db((v(x{$c}_v.out_p) - v(x{$c}_v.out_n))/(v(x{$c}_v.fsum_p) - v(x{$c}_v.fsum_n)))
  echo "gain_db = $&gain"
end

* loop gains from 1 kHz, where the DC paths no longer act
* Each crossover is the first fall through 0 dB, interpolated in log frequency.
ac dec 40 1k 1g
let npoints = length(frequency)
let logf = ln(real(frequency))
foreach c p1lo p1hi p2lo p2hi
  let tv = -(v(x{$c}_v.isum_p) - v(x{$c}_v.isum_n))/(v(x{$c}_v.fsum_p) - v(x{$c}_v.fsum_n))
  let di = i(v.x{$c}_i.vbreak_p) - i(v.x{$c}_i.vbreak_n)
  let ti = di/(1 - di)
  let dm_loop = (tv*ti - 1)/(tv + ti + 2)

  let z11 = v(x{$c}_g.xota.cmfb)
  let z21 = (v(x{$c}_g.out_p) + v(x{$c}_g.out_n))/2
  let z12 = v(x{$c}_o.xota.cmfb)
  let z22 = (v(x{$c}_o.out_p) + v(x{$c}_o.out_n))/2
  let cm_loop = z12*(z12 - z21)/(z11*z22 - z12*z12)

  foreach loop dm cm
    let mag = db({$loop}_loop)
    let phase = 180/pi*cph({$loop}_loop)
    let unity = -1
    let margin = -999
    let k = 1
    while k < npoints
      if unity < 0
        if mag[k-1] >= 0
          if mag[k] < 0
            let r = mag[k-1]/(mag[k-1] - mag[k])
            let unity = exp(logf[k-1] + r*(logf[k] - logf[k-1]))
            let margin = 180 + phase[k-1] + r*(phase[k] - phase[k-1])
          end
        end
      end
      let k = k + 1
    end
    let {$loop}_unity = unity
    let {$loop}_margin = margin
  end
  echo "{$c}_dm_unity_hz = $&dm_unity"
  echo "pm_deg = $&dm_margin"
  echo "{$c}_cm_unity_hz = $&cm_unity"
  echo "cm_pm_deg = $&cm_margin"
end
.endc
.end
