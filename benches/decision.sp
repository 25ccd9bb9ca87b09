Kotrel comparator and latch: decision delay 1 mV beyond the offset, both signs

.include ../build/xschem/comparator.spice
.include ../build/xschem/sr_latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param vdd=1.5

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
* offset: one decision from q = 0, bisected from +-50 mV to 0.05 mV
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

* Primer at +5 mV sets q, then offset -1 mV clears it and offset +1 mV sets it again. The steps
* come while cmp_clk is low, 60 ns before each evaluation.
alter vp dc = offset/2
alter vn dc = -offset/2
alter @vstep_p[pwl] = [ 0 2.5m 152n 2.5m 153n -0.5m 344n -0.5m 345n 0.5m ]
alter @vstep_n[pwl] = [ 0 -2.5m 152n -2.5m 153n 0.5m 344n 0.5m 345n -0.5m ]
tran 20p 500n 0 100p

* q after each decision, read just before the next evaluation
let supply = v(vdd)[0]
let half = supply/2
meas tran q_primer find v(q) at=210n
meas tran q_below find v(q) at=402n
let ready = 0
if q_primer > supply/2 and q_below < supply/2
  let ready = 1
end
let t_below = -1
meas tran t_below trig v(cmp_clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=205n
if ready > 0 and t_below > 0 and t_below < 96n
  let delay_ns = 1e9*t_below
  print delay_ns
end
meas tran q_above find v(q) at=495n
let t_above = -1
meas tran t_above trig v(cmp_clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=398n
if q_below < supply/2 and q_above > supply/2 and t_above > 0 and t_above < 96n
  let delay_ns = 1e9*t_above
  print delay_ns
end
.endc
.end
