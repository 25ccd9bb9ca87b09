# Kotrel bottom-plate drivers, one row a bit, drawn from the kit's device generators.
# Run by make: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_driver.tcl
#
# Every row holds two inverter columns, n device below and p device above as in comparator.tcl:
# the pre-inverter in a vdd well and the output stage in a vref well. in[k] enters on metal3 at
# the left edge and bot[k] leaves on metal3 at the right edge, which faces the DAC's bit buses.
# vss, vdd and vref run up the column on metal2 straps.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# Geometry helpers (um)

proc r {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

proc via1 {x y {along y}} {
    r m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "y"} {
        r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        r metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        r metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        r metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    r m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    r metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc m1v {x y1 y2 {w 0.23}} { r metal1 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc m1h {y x1 x2 {w 0.23}} { r metal1 [expr {min($x1, $x2) - $w/2}] [expr {$y - $w/2}] [expr {max($x1, $x2) + $w/2}] [expr {$y + $w/2}] }
proc m2v {x y1 y2} { r metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2 }
proc m2h {y x1 x2} { r metal2 [expr {min($x1, $x2) - 0.07}] [expr {$y - 0.07}] [expr {max($x1, $x2) + 0.07}] [expr {$y + 0.07}] }
proc m3h {y x1 x2} { r metal3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.165}] }

proc tag {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Devices: generated once each, placed by the centre of the diffusion. flip puts the gate pad
# below the diffusion.

set ::devices {}
proc device {type w l x y {flip 0}} {
    set key "$type/$w/$l"
    if {![dict exists $::devices $key]} {
        set top [cellname list self]
        load kotrel_device_scratch
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type D[dict size $::devices] w $w l $l nf 1 guard 0 topc 1 botc 0
        select cell D[dict size $::devices]
        dict set ::devices $key [instance list celldef]
        load $top
    }
    # The generated cell's origin is the middle of its poly, not of its diffusion: place it once,
    # read where the bare end lands, and move it.
    select clear
    box 0 0 0 0
    set orient [expr {$flip ? "v" : "0"}]
    set def [dict get $::devices $key]
    getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    set bounds [box values]
    set bare [expr {[string match p* $type] ? 0.31 : 0.13}]
    if {$flip} {
        set centre [expr {[lindex $bounds 3]*0.005 - $bare - $w/2.0}]
    } else {
        set centre [expr {[lindex $bounds 1]*0.005 + $bare + $w/2.0}]
    }
    delete
    getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum [expr {2*$y - $centre}]]
    select clear
}

# gate pad centre above (or below) the centre of an nf 1 device
proc pad_y {type w} { return [expr {$w/2.0 + ([string match p* $type] ? 0.205 : 0.16) + 0.115}] }

# Substrate and well taps: a diffusion strip with licon and mcon along it, under a metal1 rail
proc tap {kind x1 x2 yc} {
    if {$kind eq "p"} { set diff psubstratepdiff; set cont psubstratepcontact } else { set diff nsubstratendiff; set cont nsubstratencontact }
    r $diff $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    r $cont [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
    r locali $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
    r viali [expr {$x1 + 0.15}] [expr {$yc - 0.085}] [expr {$x2 - 0.15}] [expr {$yc + 0.085}]
    r metal1 $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
}

# Inverter column at x: n device with its bottom at nb, p device with its bottom at pb, gates
# linked on metal1, drains (right) strapped on metal2, sources (left) to the rails at y0 and top
proc inverter {x wn wp nb pb y0 top} {
    set yn [expr {$nb + $wn/2.0}]
    set yp [expr {$pb + $wp/2.0}]
    device nfet_01v8 $wn 0.15 $x $yn
    device pfet_01v8 $wp 0.15 $x $yp 1
    m1v $x [expr {$yn + [pad_y n $wn]}] [expr {$yp - [pad_y p $wp]}] 0.29
    set xd [expr {$x + 0.22}]
    via1 $xd $yn
    via1 $xd $yp
    m2v $xd $yn $yp
    m1v [expr {$x - 0.22}] $y0 $yn
    m1v [expr {$x - 0.22}] $yp $top
}

load cdac_driver

# columns (x, um): straps, the input via, the two inverters, the drive_n jog. The vdd and vref wells
# end 1.4 um apart, clear of the 1.27 um that wells on different nets need.
set right 8.0
set x_vss 0.6
set x_vdd 1.9
set x_in 2.85
set x_pre 3.5
set x_jog 5.35
set x_out 6.0
set x_vref 7.1

# Output devices by bit: MPOUT and MNOUT widths, as in the schematic. The pre-inverters are all
# 1/0.5 um.
set sizes {9 {4 1.5} 8 {2 0.75} 7 {1 0.42} 6 {0.5 0.42} 5 {0.42 0.42} 4 {0.42 0.42}
    3 {0.42 0.42} 2 {0.42 0.42} 1 {0.42 0.42} 0 {0.42 0.42}}

# Rows from bit 0 at the bottom to bit 9 at the top. A row is its vss rail at y0, the n devices
# 0.5 um above it, a 1.2 um gap for the gate links and the signal tracks, the p devices, and the
# vdd and vref rails 0.5 um above them. The next row's vss taps clear the wells by 0.13 um.
set y0 0.0
for {set bit 0} {$bit <= 9} {incr bit} {
    lassign [dict get $sizes $bit] wp wn
    set nb [expr {$y0 + 0.5}]
    set gap [expr {max(0.5, $wn)}]
    set mid [expr {$nb + $gap + 0.6}]
    set pb [expr {$nb + $gap + 1.2}]
    set top [expr {$pb + max(1.0, $wp) + 0.5}]

    tap p 0 $right $y0
    via1 [expr {$x_vss - 0.25}] $y0 x
    via1 [expr {$x_vss + 0.25}] $y0 x

    # pre-inverter in its vdd well, input from the left edge
    inverter $x_pre 0.5 1 $nb $pb $y0 $top
    tap n [expr {$x_vdd - 0.5}] [expr {$x_pre + 0.1}] $top
    via1 [expr {$x_vdd - 0.25}] $top x
    via1 [expr {$x_vdd + 0.25}] $top x
    r nwell [expr {$x_vdd - 0.68}] [expr {$pb - 0.18}] [expr {$x_pre + 0.545}] [expr {$top + 0.38}]
    m3h $mid 0.165 $x_in
    via2 $x_in $mid
    via1 $x_in $mid x
    m1h $mid $x_in $x_pre
    tag in\[$bit\] metal3 0.2 $mid

    # drive_n across to the output gates
    m2h $mid [expr {$x_pre + 0.22}] $x_jog
    via1 $x_jog $mid x
    m1h $mid $x_jog $x_out

    # output stage in its vref well, bot to the right edge
    inverter $x_out $wn $wp $nb $pb $y0 $top
    tap n [expr {$x_out - 0.35}] [expr {$x_vref + 0.5}] $top
    via1 [expr {$x_vref - 0.25}] $top x
    via1 [expr {$x_vref + 0.25}] $top x
    r nwell [expr {$x_out - 0.545}] [expr {$pb - 0.18}] [expr {$x_vref + 0.68}] [expr {$top + 0.38}]
    via2 [expr {$x_out + 0.22}] $mid
    m3h $mid [expr {$x_out + 0.22}] [expr {$right - 0.165}]
    tag bot\[$bit\] metal3 [expr {$right - 0.2}] $mid

    set y0 [expr {$top + 0.8}]
}

# supply straps, bottom rail to top rails
foreach x [list $x_vss $x_vdd $x_vref] {
    r metal2 [expr {$x - 0.5}] -0.25 [expr {$x + 0.5}] [expr {$top + 0.25}]
}
tag vss metal2 $x_vss 0
tag vdd metal2 $x_vdd $top
tag vref metal2 $x_vref $top

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc cdac_driver: [drc list count total]"
puts [drc listall why]
gds write $out/cdac_driver.gds
quit -noprompt
