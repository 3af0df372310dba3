* ota_ac: OTA loop gain in the integrator's feedback, both phases at both window ends
.include $ROOT/benches/refs.inc

Vdd vdd 0 {vdd}

* One copy of the modulator core's analog loop, with its clocks held at one phase.
* dm_v and dm_i are the two runs of the double injection at the OTA inputs. cm_g and cm_o
* inject into the common-mode feedback node and into the output common mode.
.subckt loop_fixture vdd
+ params: phase1=0 vpix_level=1.2 dac=1 out_end=0 dm_v=0 dm_i=0 cm_g=0 cm_o=0

* references through 1 kohm and 1 pF
Vmid_s mid_s 0 {vmid}
Rmid mid_s mid 1k
Cmid mid 0 1p
Vpix_s pix_s 0 {vpix_level}
Rpix pix_s pix 1k
Cpix pix 0 1p
Vcmi_s cmi_s 0 {vcmi}
Rcmi cmi_s cmi 1k
Ccmi cmi 0 1p
Vrefp_s refp_s 0 {vmid + dvr/2}
Rrefp refp_s refp 1k
Crefp refp 0 1p
Vrefn_s refn_s 0 {vmid - dvr/2}
Rrefn refn_s refn 1k
Crefn refn 0 1p
Vocm_s ocm_s 0 {vocm}
Rocm ocm_s ocm 1k
Cocm ocm 0 1p
Ib ib 0 {ibias}

* static clocks and DAC bit
Vphi1_s phi1_s 0 {phase1*vdd_dig}
Rphi1 phi1_s phi1 1k
Vphi2_s phi2_s 0 {(1 - phase1)*vdd_dig}
Rphi2 phi2_s phi2 1k
Vd_s d_s 0 {dac*vdd_dig}
Rd d_s d 1k

* the loop
Xint pix mid cmi bp_p bp_n isum_p isum_n out_p out_n phi1 phi2 vdd 0 integrator
Xfb d phi2 refp refn bp_p bp_n vdd 0 fbsw
Xota fsum_p fsum_n out_p out_n ocm ib phi1 phi2 vdd 0 ota
Xcmp out_p out_n phi1 q qb vdd 0 comparator

* photoreceptor current source on ib
XMpr pr_drain ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpr pr_drain 0 {vmid}

* wiring between the leaves, as the extracted modulator has it
* Each leaf brings its own wiring with its extraction. The channel that joins them adds about
* 4 fF on each summing node, 11 fF on each output and 14 fF on each bottom-plate node.
Csum_p fsum_p 0 4f
Csum_n fsum_n 0 4f
Cout_p out_p 0 11f
Cout_n out_n 0 11f
Cbp_p bp_p 0 14f
Cbp_n bp_n 0 14f

* loop break at the OTA inputs
Vbreak_p fsum_p isum_p dc 0 ac {dm_v} 0
Vbreak_n fsum_n isum_n dc 0 ac {dm_v} 180
Iinj_p 0 fsum_p dc 0 ac {dm_i} 0
Iinj_n 0 fsum_n dc 0 ac {dm_i} 180

* common-mode injections
Iinj_g 0 xota.cmfb dc 0 ac {cm_g}
Iinj_op 0 out_p dc 0 ac {cm_o/2}
Iinj_on 0 out_n dc 0 ac {cm_o/2}

* DC paths for the capacitor-only nodes
* The inductors hold each node at its end-of-phase value in .op and are open at the loop's
* frequencies (resonance near 20 Hz). The summing nodes sit at vcmi + u/2 with the output
* at out_end, and the feedback node at the value its refresh capacitors settle to.
Lsum_p isum_p hold_p 1e9
Lsum_n isum_n hold_n 1e9
Bsum_p hold_p 0 v = v(cmi) + (v(mid) - v(pix))/2 - (v(out_p) - v(out_n) - out_end)/2
Bsum_n hold_n 0 v = v(cmi) + (v(mid) - v(pix))/2 + (v(out_p) - v(out_n) - out_end)/2
Lcmfb xota.cmfb hold_cmfb 1e9
Bcmfb hold_cmfb 0 v = (v(out_p) + v(out_n))/2 + v(ib) - v(ocm)

.ends loop_fixture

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
