Kotrel comparator: input-referred noise, estimated from .noise
* ngspice has no periodic noise analysis, so this is an estimate from .noise. The first stage
* integrates for the time tint that a transient decision takes, so the input-referred white density
* of the first stage, held at its mid-integration operating point, is taken over a noise bandwidth
* of 1/(2 tint). Keep the default sparse solver: KLU breaks .noise.

.include ../build/xschem/comparator.spice
.include ../build/xschem/sr_latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vmid=1.2

* supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* one decision at +1 mV, inputs fed as the DAC does
vcm cm 0 0.6
vp srcp cm dc 0.5m
vn srcn cm dc -0.5m
rp srcp inp 1k
rn srcn inn 1k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1 m=1
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 95n 192.3n)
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

* second copy for .noise: evaluating, first-stage outputs held at vmid by inductors that are
* open at the noise frequencies
vd noise_inp cm dc 0 ac 1
xnoise noise_inp cm vdd noise_outp noise_outn vdd 0 comparator
lhold_p xnoise.first_p hold_p 1e6
lhold_n xnoise.first_n hold_n 1e6
vhold_p hold_p 0 {vmid}
vhold_n hold_n 0 {vmid}

.control
tran 5p 20n

* integration time: clock edge to the second stage switching
let tclk = -1
let tfire = -1
let vfire = -1
meas tran tclk when v(cmp_clk)={vdd/2} rise=1
meas tran tfire when v(xdut.latch_p)={vdd/2} rise=1
meas tran vfire find v(xdut.first_p) at=tfire
let tint = tfire - tclk
if tclk > 0 and tint > 0 and vfire > 0
  let vm = (vdd + vfire)/2
  set tint_s = "$&tint"
  alter vhold_p dc = vm
  alter vhold_n dc = vm
  op
  let tail_drop = v(xnoise.tail1)
  set tail_mv_s = "$&tail_drop"

  * white density between the flicker corner and the parasitic roll-off
  noise v(xnoise.first_p, xnoise.first_n) vd lin 11 90meg 110meg
  setplot noise1
  let density = mean(inoise_spectrum)
  let noise_mv = 1e3*density/sqrt(2*$tint_s)
  let tint_ns = 1e9*$tint_s
  let tail_mv = 1e3*$tail_mv_s
  let density_nv = 1e9*density
  print tint_ns tail_mv density_nv noise_mv
end
.endc
.end
