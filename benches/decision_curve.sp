Kotrel comparator and latch: decision delay against the input beyond the offset

.include ../build/xschem/comparator.spice
.include ../build/xschem/sr_latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8

* supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* inputs as the DAC drives them: array capacitance on each side, 1 kOhm from the source
vcm cm 0 0.6
vp src_p cm dc 0
vn src_n cm dc 0
vstep_p step_p src_p pwl(0 0 1 0)
vstep_n step_n src_n pwl(0 0 1 0)
rp step_p inp 1k
rn step_n inn 1k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1 m=1

* cmp_clk from the logic's kit buffer, high for 96 ns from 20 ns in each 192.3 ns cycle
vclk clk_in 0 pulse(0 {vdd} 19.5n 1n 1n 95.15n 192.3n)
rclk clk_in clk_r 50
xclk clk_r 0 0 vlogic vlogic cmp_clk sky130_fd_sc_hd__buf_4

xdut inp inn cmp_clk outp outn vdd 0 comparator
xlatch outp outn q qb vdd 0 sr_latch
xload q 0 0 vlogic vlogic q_load sky130_fd_sc_hd__buf_1
* wire loads of the top level (kotrel_analog)
cwire_p outp 0 1f
cwire_n outn 0 1f
cwire_q q 0 5f
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1

* offset, bisected as in the decision bench
let low = -50m
let high = 50m
let steps = 0
while steps < 11
  let middle = (low + high)/2
  alter vp dc = middle/2
  alter vn dc = -middle/2
  tran 20p 60n
  let qend = v(q)[length(v(q)) - 1]
  let supply = v(vdd)[0]
  if qend > supply/2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let steps = steps + 1
end
let offset = (low + high)/2
let offset_mv = 1e3*offset
print offset_mv
alter vp dc = offset/2
alter vn dc = -offset/2

* For each level beyond the offset a primer at -5 mV clears q, the level sets it, and
* the same level in the other sign clears it again, so both measured decisions toggle q.
* A level that decides wrong or later than the clock's high phase writes -1.
compose levels values 0.1m 0.2m 0.5m 1m 2m 5m 10m 20m 50m 100m 200m 500m
echo "level_mv delay_rise_ns delay_fall_ns" > decision_curve.txt
let index = 0
while index < length(levels)
  let level = levels[index]
  let half_level = level/2
  alter @vstep_p[pwl] = [ 0 -2.5m 152n -2.5m 153n $&half_level 344n $&half_level 345n -$&half_level ]
  alter @vstep_n[pwl] = [ 0 2.5m 152n 2.5m 153n -$&half_level 344n -$&half_level 345n $&half_level ]
  tran 20p 500n 0 100p
  let supply = v(vdd)[0]
  let half = supply/2
  let rise_ns = -1
  let fall_ns = -1
  meas tran q_primer find v(q) at=210n
  meas tran q_set find v(q) at=402n
  meas tran q_clear find v(q) at=495n
  let t_rise = -1
  meas tran t_rise trig v(cmp_clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=205n
  if q_primer < half and q_set > half and t_rise > 0 and t_rise < 96n
    let rise_ns = 1e9*t_rise
  end
  let t_fall = -1
  meas tran t_fall trig v(cmp_clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=398n
  if q_set > half and q_clear < half and t_fall > 0 and t_fall < 96n
    let fall_ns = 1e9*t_fall
  end
  let level_mv = 1e3*level
  echo "$&level_mv $&rise_ns $&fall_ns" >> decision_curve.txt
  if index = 3 and rise_ns > 0 and fall_ns > 0
    let delay_1mv_ns = rise_ns
    if fall_ns > rise_ns
      let delay_1mv_ns = fall_ns
    end
    print delay_1mv_ns
  end
  destroy all
  let index = index + 1
end
.endc
.end
