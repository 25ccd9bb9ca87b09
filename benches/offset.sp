Kotrel comparator: offset by bisection on the differential input

.include ../build/xschem/comparator.spice
.include ../build/xschem/sr_latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8

* supplies: the comparator and the latch on sources of their own for the power figures
vdd vdd 0 {vdd}
vlatch vdd_latch 0 {vdd}
vlogic vlogic 0 {vdd}

* inputs as the DAC drives them: array capacitance on each side, 1 kOhm from the source
vcm cm 0 0.6
vp src_p cm dc 0
vn src_n cm dc 0
rp src_p inp 1k
rn src_n inn 1k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1 m=1

* cmp_clk from the logic's kit buffer, high for 96 ns from 20 ns
vclk clk_in 0 pulse(0 {vdd} 19.5n 1n 1n 95.15n 192.3n)
rclk clk_in clk_r 50
xclk clk_r 0 0 vlogic vlogic cmp_clk sky130_fd_sc_hd__buf_4

xdut inp inn cmp_clk outp outn vdd 0 comparator
xlatch outp outn q qb vdd_latch 0 sr_latch
xload q 0 0 vlogic vlogic q_load sky130_fd_sc_hd__buf_1
* wire loads of the top level (kotrel_analog)
cwire_p outp 0 1f
cwire_n outn 0 1f
cwire_q q 0 5f
.ic v(q)=0 v(qb)={vdd}

.control
* One decision from q = 0 tells the sign: q rises only when the comparator sees inp above inn.
* Bisect the threshold from +-50 mV down to 0.05 mV.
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
let offset_mv = 1e3*(low + high)/2
print offset_mv

* power at 4 million decisions a second, from one full cycle at the offset plus 1 mV
alter vp dc = (low + high)/4 + 0.25m
alter vn dc = -(low + high)/4 - 0.25m
tran 20p 210n 0 100p
meas tran charge_cmp integ i(vdd) from=15n to=207.3n
meas tran charge_latch integ i(vlatch) from=15n to=207.3n
let supply = v(vdd)[0]
let comparator_uw = -1e6*charge_cmp*supply*4e6
let latch_uw = -1e6*charge_latch*supply*4e6
print comparator_uw latch_uw
.endc
.end
