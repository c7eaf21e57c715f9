prism_sa_1 and prism_sadfe_1 resolving the stated input at the crossing level of a prism_dr_xor2_1

.param vin_mv=50
.param ramp=50p
.param cwire=2f

* gate transitions, one input at a time
.param step=5n
.param chain_stop={5*step}

* register cases: a preset cycle of large input, then the stated input at the common mode cm
.param edge_preset=1n
.param edge_test=5n
.param high=2.5n
.param switch_at=4n
.param read_at={edge_test+high-200p}
.param stop={edge_test+high}
.param sign=1
.param stored_sa=0
.param stored_sadfe=0
.param cm=0.15

vpwr vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} {edge_preset-ramp/2} {ramp} {ramp} {high-ramp} {edge_test-edge_preset})

* gate chain: A, then B, then A and then B again, so Y of the second gate rises twice and falls twice
va a 0 pwl(0 0 {step} 0 {step+ramp} {vdd} {3*step} {vdd} {3*step+ramp} 0)
vb b 0 pwl(0 0 {2*step} 0 {2*step+ramp} {vdd} {4*step} {vdd} {4*step+ramp} 0)
xs2d_a a 0 0 vpwr vpwr a1 a1_n prism_s2d_2
xs2d_b b 0 0 vpwr vpwr b1 b1_n prism_s2d_2
xfirst a1 a1_n 0 vpwr 0 0 vpwr vpwr y1 y1_n prism_dr_xor2_1
xgate y1 y1_n b1 b1_n 0 0 vpwr vpwr y y_n prism_dr_xor2_1
xload clk y y_n 0 0 vpwr vpwr load_q load_q_n prism_sadfe_1
cy1 y1 0 {cwire}
cy1_n y1_n 0 {cwire}
cy y 0 {cwire}
cy_n y_n 0 {cwire}

* registers under test
vd_sa d_sa 0 pwl(0 {stored_sa*vdd} {switch_at} {stored_sa*vdd} {switch_at+ramp} {cm+sign*vin_mv/2000})
vd_n_sa d_n_sa 0 pwl(0 {(1-stored_sa)*vdd} {switch_at} {(1-stored_sa)*vdd} {switch_at+ramp} {cm-sign*vin_mv/2000})
xsa clk d_sa d_n_sa 0 0 vpwr vpwr q_sa q_n_sa prism_sa_1
vd_sadfe d_sadfe 0 pwl(0 {stored_sadfe*vdd} {switch_at} {stored_sadfe*vdd} {switch_at+ramp} {cm+sign*vin_mv/2000})
vd_n_sadfe d_n_sadfe 0 pwl(0 {(1-stored_sadfe)*vdd} {switch_at} {(1-stored_sadfe)*vdd} {switch_at+ramp} {cm-sign*vin_mv/2000})
xsadfe clk d_sadfe d_n_sadfe 0 0 vpwr vpwr q_sadfe q_n_sadfe prism_sadfe_1

* times for the control section
vtime_chain time_chain 0 {chain_stop}
vtime_edge time_edge 0 {edge_test}
vtime_preset time_preset 0 {edge_preset+high-200p}
vtime_fall time_fall 0 {edge_preset+high}
vtime_read time_read 0 {read_at}
vtime_stop time_stop 0 {stop}

.control
let chain_stop = @vtime_chain[dc]
let edge = @vtime_edge[dc]
let preset_at = @vtime_preset[dc]
let fall_at = @vtime_fall[dc]
let read_at = @vtime_read[dc]
let stop = @vtime_stop[dc]
let window_ps = (read_at - edge)*1e12

* Vectors made before the first analysis stay visible from every later one.
let cross_rise = 0
let cross_fall = 0
let k = 1
let sa_wrong = 0
let sa_decide_ps = 0
let sadfe_wrong = 0
let sadfe_decide_ps = 0
let repeat_wrong = 0
let repeat_sense_ps = 0
let stored = 0
let stored_sa = 0
let cm = 0

* crossing level of the gate's rails, the highest of each direction
tran 1p $&chain_stop 0 10p
while k le 4
  meas tran t_cross when v(y)=v(y_n) cross=$&k > /dev/null
  meas tran level find v(y) at=$&t_cross > /dev/null
  if k % 2 eq 1
    let cross_rise = max(cross_rise, level)
  else
    let cross_fall = max(cross_fall, level)
  end
  echo "crossing $&k at $&t_cross s: $&level V"
  let k = k + 1
end

* A transition is the input of either sign against the stored decision, a repeat the input of the
* stored decision's sign; prism_sa_1 takes transitions only. Each sign is applied at the crossing
* level of the gate's change to that value.
foreach sign 1 -1
  foreach repeat 0 1
    if $sign eq 1
      let stored = $repeat
      let cm = cross_rise
    else
      let stored = 1 - $repeat
      let cm = cross_fall
    end
    let stored_sa = (1 - $sign)/2
    alterparam sign = $sign
    alterparam stored_sa = $&stored_sa
    alterparam stored_sadfe = $&stored
    alterparam cm = $&cm
    reset
    tran 1p $&stop 0 10p
    let vdd = v(vpwr)[0]
    let half = vdd/2

    * right when the preset took and the test decision is at full swing late in the high phase
    foreach dfe 0 1
      set cell = sa
      let stored_here = stored_sa
      if $dfe eq 1
        set cell = sadfe
        let stored_here = stored
      end
      meas tran q_preset find v(q_$cell) at=$&preset_at > /dev/null
      meas tran qn_preset find v(q_n_$cell) at=$&preset_at > /dev/null
      meas tran q_end find v(q_$cell) at=$&read_at > /dev/null
      meas tran qn_end find v(q_n_$cell) at=$&read_at > /dev/null
      if stored_here eq 1
        let right = q_preset gt 0.9*vdd and qn_preset lt 0.1*vdd
      else
        let right = q_preset lt 0.1*vdd and qn_preset gt 0.9*vdd
      end
      if $sign eq 1
        let right = right and q_end gt 0.9*vdd and qn_end lt 0.1*vdd
      else
        let right = right and q_end lt 0.1*vdd and qn_end gt 0.9*vdd
      end

      * Q moves on a transition and is timed at the later of Q and Q_N; a repeat is timed at
      * the amplifier's rising inner node. A wrong case is given the whole window.
      let time_ps = window_ps
      if right
        if $repeat eq 0
          meas tran t_q when v(q_$cell)=$&half cross=1 td=$&edge > /dev/null
          meas tran t_qn when v(q_n_$cell)=$&half cross=1 td=$&edge > /dev/null
          let time_ps = (max(t_q, t_qn) - edge)*1e12
        else
          if $sign eq 1
            meas tran t_inner when v(x{$cell}.s)=$&half rise=1 td=$&fall_at > /dev/null
          else
            meas tran t_inner when v(x{$cell}.r)=$&half rise=1 td=$&fall_at > /dev/null
          end
          let time_ps = (t_inner - edge)*1e12
        end
      end

      if $dfe eq 0
        if $repeat eq 0
          let sa_wrong = sa_wrong + 1 - right
          let sa_decide_ps = max(sa_decide_ps, time_ps)
          echo "case $cell sign $sign at $&cm V: right $&right, $&time_ps ps"
        end
      else
        if $repeat eq 0
          let sadfe_wrong = sadfe_wrong + 1 - right
          let sadfe_decide_ps = max(sadfe_decide_ps, time_ps)
        else
          let repeat_wrong = repeat_wrong + 1 - right
          let repeat_sense_ps = max(repeat_sense_ps, time_ps)
        end
        echo "case $cell sign $sign repeat $repeat at $&cm V: right $&right, $&time_ps ps"
      end
    end
  end
end

let cross_rise_mv = cross_rise*1000
let cross_fall_mv = cross_fall*1000
echo "cross_rise_mv = $&cross_rise_mv"
echo "cross_fall_mv = $&cross_fall_mv"
echo "sa_wrong = $&sa_wrong"
echo "sa_decide_ps = $&sa_decide_ps"
echo "sadfe_wrong = $&sadfe_wrong"
echo "sadfe_decide_ps = $&sadfe_decide_ps"
echo "repeat_wrong = $&repeat_wrong"
echo "repeat_sense_ps = $&repeat_sense_ps"
.endc
.end
