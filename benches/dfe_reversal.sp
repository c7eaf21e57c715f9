prism_sadfe_1 and prism_sa_1 behind copies of one gate chain, clocked at periods set by omega targets

.param ramp=50p
.param cwire=2f
.param per=8n
.param settle=8n

* Pattern: three lead-in symbols and then the de Bruijn sequence 0000100110101111, so that every
* history of four symbols occurs once. Symbol k is launched at the rising clock edge k*per and
* captured at the next one.
.param symbols=19
.param first_checked=3
vpattern pattern 0 pwl(0 {vdd}
+ {1*per-ramp/2} {vdd} {1*per+ramp/2} {vdd}
+ {2*per-ramp/2} {vdd} {2*per+ramp/2} {vdd}
+ {3*per-ramp/2} {vdd} {3*per+ramp/2} 0
+ {4*per-ramp/2} 0 {4*per+ramp/2} 0
+ {5*per-ramp/2} 0 {5*per+ramp/2} 0
+ {6*per-ramp/2} 0 {6*per+ramp/2} 0
+ {7*per-ramp/2} 0 {7*per+ramp/2} {vdd}
+ {8*per-ramp/2} {vdd} {8*per+ramp/2} 0
+ {9*per-ramp/2} 0 {9*per+ramp/2} 0
+ {10*per-ramp/2} 0 {10*per+ramp/2} {vdd}
+ {11*per-ramp/2} {vdd} {11*per+ramp/2} {vdd}
+ {12*per-ramp/2} {vdd} {12*per+ramp/2} 0
+ {13*per-ramp/2} 0 {13*per+ramp/2} {vdd}
+ {14*per-ramp/2} {vdd} {14*per+ramp/2} 0
+ {15*per-ramp/2} 0 {15*per+ramp/2} {vdd}
+ {16*per-ramp/2} {vdd} {16*per+ramp/2} {vdd}
+ {17*per-ramp/2} {vdd} {17*per+ramp/2} {vdd}
+ {18*per-ramp/2} {vdd} {18*per+ramp/2} {vdd})

* Probe: a fall at the first edge and a rise hold periods later, each after a settled symbol
.param probing=0
.param hold=1
vprobe probe 0 pwl(0 {vdd} {per-ramp/2} {vdd} {per+ramp/2} 0 {(1+hold)*per-ramp/2} 0 {(1+hold)*per+ramp/2} {vdd})
bsrc src 0 v = probing ? v(probe) : v(pattern)

vpwr vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} {per-ramp/2} {ramp} {ramp} {per/2-ramp} {per})

* chain into prism_sadfe_1: prism_s2d_2, then xor2 with B low, and2 with B high, xor2 with B low
xs2d_1 src 0 0 vpwr vpwr a1 a1_n prism_s2d_2
xg1_1 a1 a1_n 0 vpwr 0 0 vpwr vpwr b1 b1_n prism_dr_xor2_1
xg2_1 b1 b1_n vpwr 0 0 0 vpwr vpwr c1 c1_n prism_dr_and2_1
xg3_1 c1 c1_n 0 vpwr 0 0 vpwr vpwr d1 d1_n prism_dr_xor2_1
ca1 a1 0 {cwire}
ca1_n a1_n 0 {cwire}
cb1 b1 0 {cwire}
cb1_n b1_n 0 {cwire}
cc1 c1 0 {cwire}
cc1_n c1_n 0 {cwire}
cd1 d1 0 {cwire}
cd1_n d1_n 0 {cwire}
xsadfe clk d1 d1_n 0 0 vpwr vpwr q1 q1_n prism_sadfe_1

* the same chain into prism_sa_1
xs2d_2 src 0 0 vpwr vpwr a2 a2_n prism_s2d_2
xg1_2 a2 a2_n 0 vpwr 0 0 vpwr vpwr b2 b2_n prism_dr_xor2_1
xg2_2 b2 b2_n vpwr 0 0 0 vpwr vpwr c2 c2_n prism_dr_and2_1
xg3_2 c2 c2_n 0 vpwr 0 0 vpwr vpwr d2 d2_n prism_dr_xor2_1
ca2 a2 0 {cwire}
ca2_n a2_n 0 {cwire}
cb2 b2 0 {cwire}
cb2_n b2_n 0 {cwire}
cc2 c2 0 {cwire}
cc2_n c2_n 0 {cwire}
cd2 d2 0 {cwire}
cd2_n d2_n 0 {cwire}
xsa clk d2 d2_n 0 0 vpwr vpwr q2 q2_n prism_sa_1

* values for the control section
vsettle value_settle 0 {settle}
vramp value_ramp 0 {ramp}
vsymbols value_symbols 0 {symbols}
vfirst_checked value_first_checked 0 {first_checked}

.control
* omega of equation 11 at the capture edge after a reversal, one period for each
compose targets values 0.3 0.45 0.55 0.6 0.61 0.62
let periods = length(targets)
let passes = 4

let settle = @vsettle[dc]
let ramp = @vramp[dc]
let symbols = @vsymbols[dc]
let first_checked = @vfirst_checked[dc]

* Vectors made before the first analysis stay visible from every later one.
let vdd = 0
let half = 0
let settled = 0
let errors = 0
let errors_sa = 0
let per = 0
let hold = 0
let pass = 0
let previous_per = 0
let previous_miss = 0
let j = 0

while j lt periods
  * Probe runs clock the registers at the period under trial, because their load and kickback
  * move the chain's waveform with the clock. Each measures a settled fall and rise, with a the
  * differential before the launch: the time from the launch to the target's differential
  * (1 - 2 omega) a, and omega at the capture edge. The first run is clocked at the settling time
  * and the second at the time it measured; from then on the secant on omega at the capture edge
  * gives the next period.
  let per = settle
  let pass = 1
  while pass le passes
    let hold = ceil(settle/per)
    alterparam probing = 1
    alterparam per = $&per
    alterparam hold = $&hold
    reset
    let stop = (1 + 2*hold)*per + 2*ramp
    tran 1p $&stop 0 10p
    let vdd = v(vpwr)[0]
    let half = vdd/2
    let input = v(d1) - v(d1_n)

    let fall_at = per
    let rise_at = (1 + hold)*per
    let ahead = fall_at - ramp
    meas tran before_fall find input at=$&ahead > /dev/null
    let ahead = rise_at - ramp
    meas tran before_rise find input at=$&ahead > /dev/null
    let level = -(1 - 2*targets[j])*before_fall
    meas tran reach_fall when input=$&level cross=1 td=$&fall_at > /dev/null
    let level = -(1 - 2*targets[j])*before_rise
    meas tran reach_rise when input=$&level cross=1 td=$&rise_at > /dev/null
    let edge = fall_at + per
    meas tran seen_fall find input at=$&edge > /dev/null
    let edge = rise_at + per
    meas tran seen_rise find input at=$&edge > /dev/null
    let settled = (before_fall - before_rise)/2
    let delay = (reach_fall - fall_at + reach_rise - rise_at)/2
    let miss = (1 + (seen_fall - seen_rise)/(2*settled))/2 - targets[j]

    let next = delay
    if pass gt 2 and miss ne previous_miss
      let next = per - miss*(per - previous_per)/(miss - previous_miss)
    end
    let previous_per = per
    let previous_miss = miss
    let per = next
    let trial_ps = per*1e12
    echo "target $&j pass $&pass: omega off by $&miss, next $&trial_ps ps"
    let pass = pass + 1
  end

  * The counted run compares every symbol from first_checked on with Q of both registers just
  * before the edge that follows its capture. The omega measured is the mean, over the reversals
  * that follow three equal symbols, of the differential at the capture edge.
  alterparam probing = 0
  alterparam per = $&per
  reset
  let stop = (symbols + 1)*per
  tran 1p $&stop 0 10p
  let input = v(d1) - v(d1_n)

  let errors_here = 0
  let errors_sa_here = 0
  let omega_sum = 0
  let reversals = 0
  let k = first_checked
  while k lt symbols
    let at_now = (k + 0.5)*per
    let at_before = (k - 0.5)*per
    let at_earlier = (k - 1.5)*per
    let at_earliest = (k - 2.5)*per
    meas tran now find v(src) at=$&at_now > /dev/null
    meas tran before find v(src) at=$&at_before > /dev/null
    meas tran earlier find v(src) at=$&at_earlier > /dev/null
    meas tran earliest find v(src) at=$&at_earliest > /dev/null
    let symbol = now gt half
    let previous = before gt half
    let settled_before = previous eq (earlier gt half) and previous eq (earliest gt half)

    let read_at = (k + 2)*per - ramp
    meas tran q find v(q1) at=$&read_at > /dev/null
    meas tran q_n find v(q1_n) at=$&read_at > /dev/null
    meas tran q_sa find v(q2) at=$&read_at > /dev/null
    meas tran q_n_sa find v(q2_n) at=$&read_at > /dev/null
    if symbol
      let right = q gt 0.9*vdd and q_n lt 0.1*vdd
      let right_sa = q_sa gt 0.9*vdd and q_n_sa lt 0.1*vdd
    else
      let right = q lt 0.1*vdd and q_n gt 0.9*vdd
      let right_sa = q_sa lt 0.1*vdd and q_n_sa gt 0.9*vdd
    end
    let errors_here = errors_here + 1 - right
    let errors_sa_here = errors_sa_here + 1 - right_sa

    if symbol ne previous and settled_before
      let edge = (k + 1)*per
      meas tran seen find input at=$&edge > /dev/null
      if not symbol
        let seen = -seen
      end
      let omega_sum = omega_sum + (1 - seen/settled)/2
      let reversals = reversals + 1
    end
    echo "target $&j symbol $&k: $&symbol, prism_sadfe_1 right $&right, prism_sa_1 right $&right_sa"
    let k = k + 1
  end

  let errors = errors + errors_here
  let errors_sa = errors_sa + errors_sa_here
  let n = j + 1
  let omega = omega_sum/reversals
  let period_ps = per*1e12
  echo "omega_$&n = $&omega"
  echo "period_{$&n}_ps = $&period_ps"
  echo "errors_$&n = $&errors_here"
  echo "errors_sa_$&n = $&errors_sa_here"
  let j = j + 1
end

let settled_mv = settled*1000
echo "settled_mv = $&settled_mv"
echo "errors = $&errors"
echo "errors_sa = $&errors_sa"
.endc
.end
