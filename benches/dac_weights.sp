Kotrel DAC: bit capacitances and top-plate total, small signal
* Both sides as in the macro, held: each array with its switch open and the
* comparator on the two top plates, clock low. A 1 A test current into a top
* plate gives its total capacitance, and a 1 V step on one bottom plate moves
* the top plate by that bit's share of it. The bottom plates sit on ideal
* sources, so the drivers and the bottom wire loads drop out, as they do once
* a bottom plate has settled.

.include ../build/xschem/bootstrap_switch.spice
.include ../xschem/cdac.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/sr_latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* supplies and the held inputs
vdd vdd 0 {vdd}
vcm cm 0 0.6
rinp cm inp 1k
rinn cm inn 1k
vsample sample 0 0
vclk cmp_clk 0 0

* the top plates keep 0.6 V through a leak that is open at the test frequency
rleak_p top_p cm 1g
rleak_n top_n cm 1g

xswitch_p inp top_p sample vdd 0 bootstrap_switch
xswitch_n inn top_n sample vdd 0 bootstrap_switch
xdac_p top_p bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 0 cdac
xdac_n top_n bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 0 cdac
xcomparator top_p top_n cmp_clk outp outn vdd 0 comparator
xlatch outp outn q qb vdd 0 sr_latch
* wire loads of the top level (kotrel_analog)
cwire_p outp 0 1f
cwire_n outn 0 1f
cwire_q q 0 5f

* bottom plates at the preset: the p side's bits 8 to 0 and the n side's bit 9 at vref
vbot_p9 bot_p9 0 dc 0 ac 0
vbot_p8 bot_p8 0 dc {vref} ac 0
vbot_p7 bot_p7 0 dc {vref} ac 0
vbot_p6 bot_p6 0 dc {vref} ac 0
vbot_p5 bot_p5 0 dc {vref} ac 0
vbot_p4 bot_p4 0 dc {vref} ac 0
vbot_p3 bot_p3 0 dc {vref} ac 0
vbot_p2 bot_p2 0 dc {vref} ac 0
vbot_p1 bot_p1 0 dc {vref} ac 0
vbot_p0 bot_p0 0 dc {vref} ac 0
vbot_n9 bot_n9 0 dc {vref} ac 0
vbot_n8 bot_n8 0 dc 0 ac 0
vbot_n7 bot_n7 0 dc 0 ac 0
vbot_n6 bot_n6 0 dc 0 ac 0
vbot_n5 bot_n5 0 dc 0 ac 0
vbot_n4 bot_n4 0 dc 0 ac 0
vbot_n3 bot_n3 0 dc 0 ac 0
vbot_n2 bot_n2 0 dc 0 ac 0
vbot_n1 bot_n1 0 dc 0 ac 0
vbot_n0 bot_n0 0 dc 0 ac 0

* test currents into the top plates
itest_p 0 top_p dc 0 ac 0
itest_n 0 top_n dc 0 ac 0

.control
set num_threads=1
set numdgt=9
let omega = 2*pi*1e6

* every figure also goes to dac_weights.txt for benches/dac_weights.py
echo "* top-plate totals (fF) and bit shares" > dac_weights.txt

* totals in fF: C = Im(I/V) / omega with 1 A in
foreach side p n
  alter itest_$side acmag = 1
  ac lin 1 1meg 1meg
  let total_$side = 1e15*imag(1/v(top_$side))/omega
  print total_$side
  let total = total_$side
  echo "total_$side = $&total" >> dac_weights.txt
  alter itest_$side acmag = 0
  destroy all
end

* bits: the top plate's share of a bottom-plate step, times the total
foreach side p n
  foreach bit 9 8 7 6 5 4 3 2 1 0
    alter vbot_$side$bit acmag = 1
    ac lin 1 1meg 1meg
    let share_$side$bit = real(v(top_$side))
    print share_$side$bit
    let share = share_$side$bit
    echo "share_$side$bit = $&share" >> dac_weights.txt
    alter vbot_$side$bit acmag = 0
    destroy all
  end
end
.endc
.end
