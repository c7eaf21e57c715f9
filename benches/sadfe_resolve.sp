prism_sadfe_1 resolving the stated input after either stored decision, at VDD/2 and at (VDD + vlow)/2

.param vin_mv=50
.param vlow=0.25
.param ramp=50p
.param edge_preset=1n
.param edge_test=5n
.param high=2.5n
.param switch_at=4n
.param read_at={edge_test+high-200p}
.param stop={edge_test+high}

* case: stored decision, sign of the input and common mode (level 0 is VDD/2, level 1 the networks')
.param stored=1
.param sign=1
.param level=0
.param cm={vdd/2+level*vlow/2}

vpwr vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} {edge_preset-ramp/2} {ramp} {ramp} {high-ramp} {edge_test-edge_preset})
vd d 0 pwl(0 {stored*vdd} {switch_at} {stored*vdd} {switch_at+ramp} {cm+sign*vin_mv/2000})
vd_n d_n 0 pwl(0 {(1-stored)*vdd} {switch_at} {(1-stored)*vdd} {switch_at+ramp} {cm-sign*vin_mv/2000})

xdut clk d d_n 0 0 vpwr vpwr q q_n prism_sadfe_1

* times for the control section
vtime_edge time_edge 0 {edge_test}
vtime_preset time_preset 0 {edge_preset+high-200p}
vtime_fall time_fall 0 {edge_preset+high}
vtime_read time_read 0 {read_at}
vtime_stop time_stop 0 {stop}
vvin vin 0 {vin_mv}

.control
let vin_mv = @vvin[dc]
let edge = @vtime_edge[dc]
let preset_at = @vtime_preset[dc]
let fall_at = @vtime_fall[dc]
let read_at = @vtime_read[dc]
let stop = @vtime_stop[dc]
let window_ps = (read_at - edge)*1e12
let wrong = 0
let decide_ps = 0
let sense_ps = 0

foreach level 0 1
  foreach stored 1 0
    foreach sign 1 -1
      alterparam level = $level
      alterparam stored = $stored
      alterparam sign = $sign
      reset
      tran 1p $&stop 0 10p
      let vdd = v(vpwr)[0]
      let half = vdd/2

      * stored decision, from a large input
      meas tran q_preset find v(q) at=$&preset_at > /dev/null
      meas tran qn_preset find v(q_n) at=$&preset_at > /dev/null
      if $stored eq 1
        let preset_ok = q_preset gt 0.9*vdd and qn_preset lt 0.1*vdd
      else
        let preset_ok = q_preset lt 0.1*vdd and qn_preset gt 0.9*vdd
      end

      * decision late in the high phase, at full swing
      meas tran q_end find v(q) at=$&read_at > /dev/null
      meas tran qn_end find v(q_n) at=$&read_at > /dev/null
      if $sign eq 1
        let right = preset_ok and q_end gt 0.9*vdd and qn_end lt 0.1*vdd
      else
        let right = preset_ok and q_end lt 0.1*vdd and qn_end gt 0.9*vdd
      end
      let wrong = wrong + 1 - right

      * A decision that moves Q is timed at the later of Q and Q_N, one that keeps Q at the
      * amplifier's rising inner node. A wrong case is given the whole window.
      let time_ps = window_ps
      let moves = $stored ne ($sign + 1)/2
      if right
        if moves
          meas tran t_q when v(q)=$&half cross=1 td=$&edge > /dev/null
          meas tran t_qn when v(q_n)=$&half cross=1 td=$&edge > /dev/null
          let time_ps = (max(t_q, t_qn) - edge)*1e12
        else
          if $sign eq 1
            meas tran t_inner when v(xdut.s)=$&half rise=1 td=$&fall_at > /dev/null
          else
            meas tran t_inner when v(xdut.r)=$&half rise=1 td=$&fall_at > /dev/null
          end
          let time_ps = (t_inner - edge)*1e12
        end
      end
      if moves
        let decide_ps = max(decide_ps, time_ps)
      else
        let sense_ps = max(sense_ps, time_ps)
      end
      echo "case level $level stored $stored sign $sign: right $&right, Q moves $&moves, $&time_ps ps"
    end
  end
end

echo "vin_mv = $&vin_mv"
echo "wrong = $&wrong"
echo "decide_ps = $&decide_ps"
echo "sense_ps = $&sense_ps"
.endc
.end
