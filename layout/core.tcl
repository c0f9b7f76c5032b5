# bobgrad core layout: difference circuit, two sample-and-holds and their MIM capacitors

snap internal
random seed 1
foreach cell {core difference sample_hold} { file delete -force $cell.mag }

# device sizes as in the schematics: kind, total W, L, fingers
array set size {
    difference.XMTAILH      {nfet_01v8 1 4 1}
    difference.XMTAILV      {nfet_01v8 1 4 1}
    difference.XMRIGHT      {nfet_01v8 8 2 2}
    difference.XMLEFT       {nfet_01v8 8 2 2}
    difference.XMUP         {nfet_01v8 8 2 2}
    difference.XMDOWN       {nfet_01v8 8 2 2}
    difference.XMLOAD       {pfet_01v8_lvt 1 16 1}
    difference.XMOUT        {pfet_01v8_lvt 1 16 1}
    difference.XMRESET      {pfet_01v8_lvt 2 0.35 1}
    difference.XMRESETX     {pfet_01v8_lvt 1 0.35 1}
    difference.XMTREF1      {pfet_01v8 1 4 1}
    difference.XMTREF2      {pfet_01v8 1 4 1}
    difference.XMTREF3      {pfet_01v8 1 4 1}
    difference.XMTREF4      {pfet_01v8 1 4 1}
    difference.XMTDIODE     {nfet_01v8 15 2 4}
    difference.XMCASA       {nfet_01v8_lvt 8 0.5 2}
    difference.XMCASB       {nfet_01v8_lvt 8 0.5 2}
    difference.XMCONNECT    {pfet_01v8_lvt 0.42 0.35 1}
    difference.XMBREAK      {nfet_01v8 4 2 1}
    difference.XMSWRIGHT    {nfet_01v8 1 0.15 1}
    difference.XMSWLEFT     {nfet_01v8 1 0.15 1}
    difference.XMSWUP       {nfet_01v8 1 0.15 1}
    difference.XMSWDOWN     {nfet_01v8 1 0.15 1}
    difference.XMDUMPRIGHT  {nfet_01v8 1 0.15 1}
    difference.XMDUMPLEFT   {nfet_01v8 1 0.15 1}
    difference.XMDUMPUP     {nfet_01v8 1 0.15 1}
    difference.XMDUMPDOWN   {nfet_01v8 1 0.15 1}
    sample_hold.XMTAIL      {nfet_01v8 1 4 1}
    sample_hold.XMINP       {nfet_01v8 4 2 2}
    sample_hold.XMINN       {nfet_01v8 4 2 2}
    sample_hold.XMLOADA     {pfet_01v8_lvt 1 4 1}
    sample_hold.XMLOADB     {pfet_01v8_lvt 1 4 1}
    sample_hold.XMCOPYA     {pfet_01v8_lvt 1 4 1}
    sample_hold.XMCOPYB     {pfet_01v8_lvt 1 4 1}
    sample_hold.XMSINKD     {nfet_01v8 2 4 2}
    sample_hold.XMSINK      {nfet_01v8 2 4 2}
    sample_hold.XMOUTN      {nfet_01v8_lvt 0.42 0.15 1}
    sample_hold.XMINNERN    {nfet_01v8_lvt 0.42 0.15 1}
    sample_hold.XMCLAMPN    {pfet_01v8 0.42 0.15 1}
    sample_hold.XMOUTP      {pfet_01v8 0.42 0.35 1}
    sample_hold.XMINNERP    {pfet_01v8 0.42 0.35 1}
    sample_hold.XMCLAMPP    {nfet_01v8 0.42 0.15 1}
    sample_hold.XMFOLLOW    {pfet_01v8_lvt 2 0.5 1}
    sample_hold.XMSOURCE    {pfet_01v8 2 4 2}
}
foreach axis {H V} {
    foreach {bit w nf} {0 0.5 1 1 1.0 2 2 2.0 4 3 4.0 8} {
        set size(difference.XMTBIT$axis$bit) [list nfet_01v8 $w 2 $nf]
        set size(difference.XMTSW$axis$bit) {nfet_01v8 0.42 0.15 1}
    }
    foreach name {XMTINT XMTAX XMTPOS XMTNEG XMINVN} { set size(difference.$name$axis) {nfet_01v8 0.42 0.15 1} }
    set size(difference.XMINVP$axis) {pfet_01v8 0.42 0.15 1}
}
array set cap {
    difference.XCINT   {22.2 22.2}
    sample_hold.XCHOLD {15.65 15.65}
}

# geometry helpers, in um
proc i {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc path {layer pts {wd 0.2}} {
    set h [expr {$wd / 2.0}]
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
    }
}

# vias with landing pads; via1 pads are long along the wire (v or h)
proc v1 {x y {dir v}} {
    if {$dir eq "v"} { set a 0.13; set b 0.16 } else { set a 0.16; set b 0.13 }
    foreach layer {metal1 metal2} { rect $layer [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}] }
    sq via1 $x $y 0.13
}
proc v2 {x y} { sq metal2 $x $y 0.19; sq metal3 $x $y 0.19; sq via2 $x $y 0.14 }
proc v3 {x y} { sq metal3 $x $y 0.19; sq metal4 $x $y 0.19; sq via3 $x $y 0.16 }
proc lc {x y} { sq locali $x $y 0.145; sq metal1 $x $y 0.145; sq viali $x $y 0.085 }
proc stub {x y1 y2} { path metal2 [list $x $y1 $x $y2]; v1 $x $y1; v1 $x $y2 }

# kit device with its channel centred at (cx, cy); Magic's w is per finger
proc mos {name type w l nf cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 {*}$args
    place $name nmos,pmos,nmoslvt,pmoslvt $cx $cy
    set ::dev($name) [list $type $w $l $nf $cx $cy]
}

# The generator centres the bounding box, so the instance is moved by what it contains.
# A flipped instance (sideways) mirrors that offset.
proc place {name layers cx cy {flip 0}} {
    load [instance list celldef $name]
    select top cell
    lassign [box values] bx1 by1 bx2
    select area $layers
    lassign [select bbox] gx1 gy1 gx2 gy2
    load $::edit
    select cell $name
    set ox [expr {$flip ? $bx2 - ($gx1 + $gx2) / 2 : ($gx1 + $gx2) / 2 - $bx1}]
    move to [expr {[i $cx] - $ox}]i [expr {[i $cy] - ($gy1 + $gy2) / 2 + $by1}]i
    select clear
}

proc edit {cell} { load $cell; set ::edit $cell }

# one finger per entry, each entry a device of the size table
proc strip {name cx cy fingers args} {
    global size drawn
    foreach f $fingers {
        lassign $size($f) t W l nf
        set w [expr {$W / double($nf)}]
        if {[info exists type] && ($t ne $type || $w != $wf || $l != $lf)} { error "$f does not fit strip $name" }
        set type $t; set wf $w; set lf $l
        incr drawn($f)
    }
    mos $name $type $wf $lf [llength $fingers] $cx $cy {*}$args
}
proc in {cell args} { lmap a $args { set a $cell.$a } }
proc rep {n x} { lrepeat $n $x }

# terminals: column k, gate k, pad rows, channel edges
proc col {name k} { lassign $::dev($name) t w l nf cx; expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)} }
proc gx {name k} { lassign $::dev($name) t w l nf cx; expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)} }
proc gap {name} { expr {[string match p* [lindex $::dev($name) 0]] ? 0.32 : 0.275} }
proc padt {name} { lassign $::dev($name) t w l nf cx cy; expr {$cy + $w / 2.0 + [gap $name]} }
proc padb {name} { lassign $::dev($name) t w l nf cx cy; expr {$cy - $w / 2.0 - [gap $name]} }
proc dtop {name} { lassign $::dev($name) t w l nf cx cy; expr {$cy + $w / 2.0} }
proc dbot {name} { lassign $::dev($name) t w l nf cx cy; expr {$cy - $w / 2.0} }
proc cy {name} { lindex $::dev($name) 5 }
proc xr {name} { lassign $::dev($name) t w l nf; expr {[col $name $nf] + 0.145} }

# column on li to a ring, column on m1 to a point, and gate bars
proc li_to {name k y} { rect locali [expr {[col $name $k]-0.085}] $y [expr {[col $name $k]+0.085}] [cy $name] }
proc ext {name k y} { rect metal1 [expr {[col $name $k]-0.115}] [cy $name] [expr {[col $name $k]+0.115}] $y }
proc bar {name y {x1 ""} {x2 ""}} {
    lassign $::dev($name) t w l nf
    if {$x1 eq ""} { set x1 [expr {[col $name 0]-0.115}] }
    if {$x2 eq ""} { set x2 [expr {[col $name $nf]+0.115}] }
    rect metal1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
}

# A diode column is widened over the pad beside it (side -1, 1 or both) to leave no notch.
proc diode {name k side y} {
    set x [col $name $k]
    rect metal1 [expr {$x - ($side <= 0 ? 0.4 : 0.115)}] $y [expr {$x + ($side >= 0 ? 0.4 : 0.115)}] [cy $name]
}

# guard ring on its centre line: p taps the substrate, n draws its well
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set c psubdiffcont; set d psubdiff
    } else {
        set c nsubdiffcont; set d nsubdiff
        rect nwell [expr {$x1-0.265}] [expr {$y1-0.265}] [expr {$x2+0.265}] [expr {$y2+0.265}]
    }
    foreach {a b e f} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        rect locali [expr {$a-0.085}] [expr {$b-0.085}] [expr {$e+0.085}] [expr {$f+0.085}]
        rect $c [expr {$a+0.3}] [expr {$b-0.085}] [expr {$e-0.3}] [expr {$f+0.085}]
        rect $d [expr {$a-0.085}] [expr {$b-0.085}] [expr {$e+0.085}] [expr {$f+0.085}]
    }
    foreach {a b e f} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect locali [expr {$a-0.085}] [expr {$b-0.085}] [expr {$e+0.085}] [expr {$f+0.085}]
        rect $c [expr {$a-0.085}] [expr {$b+0.3}] [expr {$e+0.085}] [expr {$f-0.3}]
        rect $d [expr {$a-0.085}] [expr {$b-0.085}] [expr {$e+0.085}] [expr {$f+0.085}]
    }
}

# ---------------------------------------------------------------- sample_hold
edit sample_hold
set yN 2.1; set yP 8.1
set yPL [expr {$yP - 1.2}]; set yPH [expr {$yP + 1.35}]
set t1 4.7; set t2 5.2; set t3 5.7; set t4 6.2

# NMOS row: tail, input pair (ABBA with a dummy at each end), sink mirror (ABBA), n branch of the switch
strip tail 3.19 $yN [in sample_hold XMTAIL] topc 1 botc 0
mos pdum1 nfet_01v8 2 2 1 7.09 $yN
strip pair 13.425 $yN [in sample_hold XMINP XMINN XMINN XMINP]
mos pdum2 nfet_01v8 2 2 1 19.76 $yN
strip sink 30.225 $yN [in sample_hold XMSINKD XMSINK XMSINK XMSINKD] topc 1 botc 0
strip outn 39.76 $yN [in sample_hold XMOUTN] topc 0 botc 1
strip innern 40.8 $yN [in sample_hold XMINNERN] topc 0 botc 1
ring p 0.4 0.4 41.6 4.5

# PMOS row: both diode loads in the middle, each copy beyond its diode, then the follower source,
# the n branch clamp and the p branch (outer and inner in one strip, MIDP shared)
strip mirb 9.625 $yP [in sample_hold XMCOPYB XMLOADB] topc 0 botc 1
strip mira 18.835 $yP [in sample_hold XMLOADA XMCOPYA] topc 0 botc 1
strip source 28.08 $yP [in sample_hold XMSOURCE XMSOURCE] topc 1 botc 0
strip clampn 33.25 $yP [in sample_hold XMCLAMPN] topc 0 botc 1
strip switch 34.77 $yP [in sample_hold XMOUTP XMINNERP] topc 1 botc 0
ring n 0.4 $yPL 36.18 $yPH

# p branch clamp on the substrate between the wells
strip clampp 37.32 $yP [in sample_hold XMCLAMPP] topc 1 botc 0

# follower in its own well, tied to GRAD
strip follow 39.64 $yP [in sample_hold XMFOLLOW] topc 0 botc 1
ring n 38.5 [expr {[padb follow] - 0.6}] 40.8 [expr {[dtop follow] + 0.5}]
path locali [list [col follow 1] $yP 40.8 $yP] 0.17

# supplies
li_to tail 1 0.4
foreach k {1 3} { li_to sink $k 0.4 }
li_to mirb 1 $yPH
li_to mira 1 $yPH
foreach k {0 2} { li_to source $k $yPL }
li_to clampn 0 $yPH
li_to clampp 1 4.5
foreach d {pdum1 pdum2} {
    foreach y [list [padt $d] [padb $d]] {
        rect locali [expr {[col $d 0]-0.085}] [expr {$y-0.085}] [expr {[col $d 1]+0.085}] [expr {$y+0.085}]
    }
    foreach k {0 1} { rect locali [expr {[col $d $k]-0.085}] [padb $d] [expr {[col $d $k]+0.085}] [padt $d] }
    rect locali [expr {[col $d 0]-0.085}] 0.4 [expr {[col $d 0]+0.085}] [padb $d]
}

# pair: LOAD_A and TAIL over the strip, LOAD_B straight up to its mirror
set ya [expr {$yN + 0.25}]; set yb [expr {$yN + 0.75}]; set yt [expr {$yN - 0.5}]
path metal2 [list [col pair 0] $ya [col pair 4] $ya]
foreach k {0 4} { v1 [col pair $k] $ya }
path metal2 [list [col tail 0] $yt [col pair 3] $yt]
foreach k {1 3} { v1 [col pair $k] $yt }
v1 [col tail 0] $yt
v1 [col pair 2] $yb
path metal2 [list [col pair 2] $yb [col pair 2] [padb mirb]]
v1 [col pair 2] [padb mirb] h

# pair gates: IN on li over the top, SENSE on m1 under the bottom
set yin [expr {[padt pair] + 0.5}]
foreach k {0 3} { rect locali [expr {[gx pair $k]-0.15}] [padt pair] [expr {[gx pair $k]+0.15}] $yin }
path locali [list 1.0 $yin [gx pair 3] $yin] 0.3
rect metal1 [expr {[gx pair 1]-0.9}] [expr {[padb pair]-0.115}] [expr {[gx pair 2]+0.9}] [expr {[padb pair]+0.115}]

# mirror gate bars with their diode columns
bar mirb [padb mirb]; diode mirb 2 -1 [padb mirb]
bar mira [padb mira]; diode mira 0 1 [padb mira]
bar sink [padt sink]; diode sink 0 1 [padt sink]; diode sink 4 -1 [padt sink]

# channel between the rows: LOAD_A and SINK
stub [col pair 0] $ya $t1
stub [col mira 0] [padb mira] $t1
path metal1 [list [col pair 0] $t1 [col mira 0] $t1]
stub 22.0 [padt sink] $t2
stub [col mirb 0] $yP $t2
path metal1 [list [col mirb 0] $t2 22.0 $t2]

# OUT
proc upv {name k y} { ext $name $k $y; v1 [col $name $k] $y }
stub [col sink 2] $yN $t1
stub [col mira 2] $yP $t1
stub [col switch 0] $yP $t1
upv outn 0 2.8
stub [col outn 0] 2.8 $t1
path metal1 [list [col mira 2] $t1 [col outn 0] $t1]

# MIDN
upv outn 1 2.8
upv innern 0 2.8
path metal2 [list [col outn 1] 2.8 [col innern 0] 2.8]
stub [col outn 1] 2.8 $t2
stub [col clampn 1] $yP $t2
path metal1 [list [col clampn 1] $t2 [col outn 1] $t2]

# MIDP over the inner switch's HOLD column, which drops below the strip first
v1 [col switch 1] $yP
v1 [col clampp 0] $yP
path metal2 [list [col switch 1] $yP [col clampp 0] $yP]

# HOLD, out to the right for its capacitor
set yhs [expr {[dbot switch] - 0.45}]
upv switch 2 $yhs
stub [col switch 2] $yhs $t4
upv innern 1 2.8
stub [col innern 1] 2.8 $t4
stub [gx follow 0] [expr {[padb follow] - 0.1}] $t4
path metal1 [list [col switch 2] $t4 42.2 $t4]

# GRAD
stub [col source 1] $yP $t3
stub [col follow 1] $yP $t3
path metal1 [list [col source 1] $t3 42.2 $t3]

# follower drain to VSS through the clamp's source column
v1 [col clampp 1] $yP
v1 [col follow 0] $yP
path metal2 [list [col clampp 1] $yP [col follow 0] $yP]

# SAMPLE_T from the n branch gates along the bottom, well away from HOLD, up beside the clamp
# and out on the left. The riser keeps clear of the clamp's MIDN column.
set yst 1.2
rect metal1 [expr {[gx outn 0]-0.145}] [expr {[padb outn]-0.115}] [expr {[gx innern 0]+0.145}] [expr {[padb outn]+0.115}]
v1 [gx outn 0] [expr {[padb outn] - 0.1}] h
rect metal2 [expr {[gx outn 0] - 0.16}] [expr {$yst - 0.1}] [expr {[gx outn 0] + 0.16}] [padb outn]
path metal2 [list [gx outn 0] $yst 0.6 $yst]
set xsc [expr {[col clampn 0] - 0.33}]; set ysc [expr {$yP - 0.9}]
stub $xsc $yst $ysc
path metal1 [list $xsc $ysc [gx clampn 0] $ysc [gx clampn 0] [padb clampn]]
v1 0.6 $yst h
path metal1 [list 0.6 $yst -0.2 $yst]

# SAMPLE_B over the top to the p branch gates and the clamp, dropping to m1 at the edge
set ysb [expr {$yPH + 0.25}]
bar switch [padt switch]
foreach d {switch clampp} { stub [gx $d 0] [expr {[padt $d] + 0.1}] $ysb }
path metal2 [list [gx switch 0] $ysb 42.2 $ysb]
v1 42.2 $ysb h

# PBIAS over the mirrors from the left to the follower source, under a VDD strip on m2.
# Under the VSS plane alone the line let supply ripple through to GRAD.
bar source [padt source] -0.2
rect metal2 0.0 [expr {[padt source] - 0.3}] [expr {[col source 2] + 0.115}] [expr {$yPH + 0.15}]
foreach x {2.0 12.0 22.0 31.0} { lc $x $yPH; v1 $x $yPH }

# SENSE, NBIAS and IN leave on the left, on m1
set x [gx pair 1]
v1 $x [padb pair] h
path metal2 [list $x [padb pair] 0.1 [padb pair]]
v1 0.1 [padb pair] h
path metal1 [list 0.1 [padb pair] -0.2 [padb pair]]
path metal1 [list [expr {[col tail 0] + 0.2}] [padt tail] -0.2 [padt tail]] 0.23
lc 1.3 $yin
path metal1 [list 1.3 $yin -0.2 $yin]

array set shpin [list sense [padb pair] nbias [padt tail] in $yin grad $t3 hold $t4 sample_t $yst \
    sample_b $ysb pbias [padt source] vdd $yP vss 1.8]

# ---------------------------------------------------------------- difference
edit difference

# trim DAC: one bit strip per axis, each switch under its bit drain, gate tracks between
set x0 2.8
set yV 1.9; set yVS 2.85; set yHS 6.5; set yH 7.5
set L1 3.9; set L2 4.4; set L3 4.9; set L4 5.4; set yli 4.65
set sx [expr {$x0 + 7.5 * 2.29}]
strip bith $sx $yH [in difference XMTBITH0 {*}[rep 2 XMTBITH1] {*}[rep 4 XMTBITH2] {*}[rep 8 XMTBITH3]] topc 1 botc 0
strip bitv $sx $yV [in difference {*}[rep 8 XMTBITV3] {*}[rep 4 XMTBITV2] {*}[rep 2 XMTBITV1] XMTBITV0] topc 0 botc 1
set yR1 8.8
ring p 0.4 0.4 38.6 $yR1

# bit drains joined over each strip
path metal2 [list [col bith 4] $yH [col bith 6] $yH]
path metal2 [list [col bith 8] $yH [col bith 14] $yH]
foreach k {4 6 8 10 12 14} { v1 [col bith $k] $yH }
path metal2 [list [col bitv 1] $yV [col bitv 7] $yV]
path metal2 [list [col bitv 9] $yV [col bitv 11] $yV]
foreach k {1 3 5 7 9 11} { v1 [col bitv $k] $yV }

# bit sources to a VSS bar in the channel
path locali [list 0.4 $yli 38.6 $yli] 0.3
foreach k {1 3 5 7 9 11 13 15} { rect locali [expr {[col bith $k]-0.085}] $yli [expr {[col bith $k]+0.085}] $yH }
foreach k {0 2 4 6 8 10 12 14} { rect locali [expr {[col bitv $k]-0.085}] $yV [expr {[col bitv $k]+0.085}] $yli }

# H and V gate tracks share levels, H leaving left and V right
foreach {k c lvl} [list 0 0 $L1 1 2 $L2 2 4 $L3 3 8 $L4] {
    strip swh$k [expr {[col bith $c] + 0.22}] $yHS [in difference XMTSWH$k] topc 0 botc 1
    rect metal1 [expr {[col bith $c]-0.115}] $yHS [expr {[col bith $c]+0.115}] $yH
    v1 [col swh$k 1] $yHS
    stub [gx swh$k 0] [expr {[padb swh$k] - 0.1}] $lvl
    path metal1 [list -0.2 $lvl [gx swh$k 0] $lvl]
}
foreach {k c lvl} [list 0 15 $L1 1 13 $L2 2 11 $L4 3 7 $L3] {
    strip swv$k [expr {[col bitv $c] - 0.22}] $yVS [in difference XMTSWV$k] topc 1 botc 0
    rect metal1 [expr {[col bitv $c]-0.115}] $yV [expr {[col bitv $c]+0.115}] $yVS
    v1 [col swv$k 0] $yVS
    stub [gx swv$k 0] [expr {[padt swv$k] + 0.1}] $lvl
    path metal1 [list [gx swv$k 0] $lvl 41.0 $lvl]
}

# switch outputs
set xsv 37.95
path metal2 [list [col swh0 1] $yHS [col swh3 1] $yHS]
path metal2 [list [col swv3 0] $yVS $xsv $yVS]

# trim gate bars, joined by a riser at each side
set xtg 0.9; set xtgr 38.4
bar bith [padt bith] $xtg
bar bitv [padb bitv] $xtg $xtgr
v1 $xtg [padt bith] h
v1 $xtg [padb bitv] h
v1 $xtgr [padb bitv] h
path metal2 [list $xtg [padb bitv] $xtg [padt bith]]

# branch row: integrate, axis and sign switches of each branch, both tails in the middle
set G1 9.2; set G2 9.7; set G3 10.2; set G4 10.7; set G5 11.2
set yT 12.3; set yv 13.0
set SA 13.6; set SB 14.1; set SE 14.6; set SD 15.1; set SC 15.6
foreach {name device x} {tinth XMTINTH 10.0 taxh XMTAXH 11.0 tposh XMTPOSH 12.0 tnegh XMTNEGH 13.0 invnh XMINVNH 14.0
        invnv XMINVNV 26.0 tnegv XMTNEGV 27.0 tposv XMTPOSV 28.0 taxv XMTAXV 29.0 tintv XMTINTV 30.0} {
    strip $name $x $yT [in difference $device] topc 0 botc 1
}
strip tail 19.5 $yT [in difference XMTAILH XMTAILV] topc 0 botc 1

# gates down to the levels under the row, the tails from a bar
foreach {name lvl} [list tinth $G1 tintv $G1 taxh $G2 taxv $G2 \
        tnegh $G3 invnh $G3 invnv $G3 tnegv $G3 tposv $G4 tposh $G5] {
    stub [gx $name 0] [expr {[padb $name] - 0.1}] $lvl
}
bar tail [padb tail]
stub [col tail 1] [expr {[padb tail] - 0.1}] $G4
path metal1 [list -0.2 $G1 [gx tintv 0] $G1]
path metal1 [list -0.2 $G2 [gx taxh 0] $G2]
path metal1 [list [gx taxv 0] $G2 41.0 $G2]
path metal1 [list -0.2 $G3 [gx invnh 0] $G3]
path metal1 [list [gx invnv 0] $G3 41.0 $G3]
path metal1 [list -0.2 $G4 [col tail 1] $G4]

# bridges between neighbouring columns, then stubs up to the tracks above the row
foreach {a b} {tinth taxh tposh tnegh tnegv tposv taxv tintv} {
    path metal1 [list [col $a 1] $yT [col $b 0] $yT] 0.23
}
foreach {name k lvl} [list tinth 0 $SB taxh 1 $SE tposh 0 $SC tnegh 0 $SE tnegh 1 $SD invnh 0 $SA \
        tail 0 $SA tail 2 $SA invnv 1 $SE tnegv 0 $SD tposv 0 $SB tposv 1 $SC \
        taxv 0 $SB tintv 1 $SA] {
    ext $name $k $yv
    stub [col $name $k] $yv $lvl
}

# tracks above the row, risers and side spines
set px 19.5; set py 18.9
set pc3 [expr {$px - 1.5 * 2.29}]; set pc5 [expr {$px + 1.5 * 2.29}]
set xsbh 1.9; set xt4h 1.4; set xsbv 39.4; set xt4v 38.9
set xrsh 16.95; set xrsb 9.2; set xrsv 25.46; set xmir 8.7; set xout 30.4
path metal1 [list $xsbh $SA [col invnh 0] $SA]
path metal1 [list [col tail 0] $SA $pc3 $SA]
path metal1 [list $pc5 $SA [col tail 2] $SA]
path metal1 [list [col tintv 1] $SA $xsv $SA]
path metal1 [list [col tinth 0] $SB $xrsh $SB]
path metal1 [list [col tposv 0] $SB [col taxv 0] $SB]
path metal1 [list [col taxh 1] $SE [col tnegh 0] $SE]
path metal1 [list $xrsv $SE $xsbv $SE]
path metal1 [list [col tnegh 1] $SD $xout $SD]
path metal1 [list $xmir $SC [col tposv 1] $SC]
stub $xrsh $yHS $SB
stub $xsv $yVS $SA
stub $xrsb $SA $G5
path metal1 [list $xrsb $G5 [gx tposh 0] $G5]
stub $xrsv $SE $G4
path metal1 [list $xrsv $G4 [gx tposv 0] $G4]

# input pairs: RIGHT LEFT LEFT RIGHT, the held-off break finger, UP DOWN DOWN UP, a dummy
# at each end, half the trim diode beyond. Columns: DA_R 0 4, SOURCE_H 1 3, DB_L 2,
# DA_U 5 9, SOURCE_V 6 8, DB_D 7.
strip pair $px $py [in difference XMRIGHT XMLEFT XMLEFT XMRIGHT XMBREAK XMUP XMDOWN XMDOWN XMUP]
set dx [expr {[xr pair] + 0.3 + 1.29 - $px}]
mos dum_l nfet_01v8 4 2 1 [expr {$px - $dx}] $py
mos dum_r nfet_01v8 4 2 1 [expr {$px + $dx}] $py
strip diode_l 3.33 $py [in difference XMTDIODE XMTDIODE] topc 1 botc 0
strip diode_r 35.67 $py [in difference XMTDIODE XMTDIODE] topc 1 botc 0

# drain switches in a row over the pair, each with its pair-side column over the
# pair drain that it serves, V mirroring H. Their gates take the AXIS lines at the top,
# so that an AXIS edge runs 2 um from the PR_RIGHT and PR_UP gate line and not beside it.
set ysw [expr {$py + 4.1}]
strip swleft [expr {[col pair 2] + 0.22}] $ysw [in difference XMSWLEFT] topc 1 botc 0
strip swright [expr {[col pair 4] - 0.22}] $ysw [in difference XMSWRIGHT] topc 1 botc 0
strip swup [expr {[col pair 5] + 0.22}] $ysw [in difference XMSWUP] topc 1 botc 0
strip swdown [expr {[col pair 7] - 0.22}] $ysw [in difference XMSWDOWN] topc 1 botc 0
set yB [expr {$ysw + 1.6}]; set yA [expr {$ysw + 1.95}]
set yat [expr {$ysw + 1.2}]; set yab [expr {$ysw + 2.0}]

# dump switches in the same row: RIGHT and UP over the outer drain columns, LEFT and
# DOWN beside their drain switches. Their gate contacts get no mcon, because the
# other AXIS line's bar runs over them.
strip dumpright [expr {[col pair 0] + 0.22}] $ysw [in difference XMDUMPRIGHT] topc 1 botc 0 viagate 0
strip dumpleft [expr {[col swleft 0] - 0.83}] $ysw [in difference XMDUMPLEFT] topc 1 botc 0 viagate 0
strip dumpup [expr {[col pair 9] - 0.22}] $ysw [in difference XMDUMPUP] topc 1 botc 0 viagate 0
strip dumpdown [expr {[col swdown 1] + 0.83}] $ysw [in difference XMDUMPDOWN] topc 1 botc 0 viagate 0

# cascodes side by side over the switches, a dummy on each side. CASA stands between
# the DRAIN_A columns of its switches, CASB beyond them over the DRAIN_B line.
set yC [expr {$yA + 0.45 + 2.275}]
strip casa $px $yC [in difference XMCASA XMCASA] topc 0 botc 1
strip casb [expr {$px + 2.9}] $yC [in difference XMCASB XMCASB] topc 0 botc 1
mos cdum_l nfet_01v8_lvt 4 0.5 1 [expr {[col casa 0] - 1.055}] $yC topc 0 botc 1
mos cdum_r nfet_01v8_lvt 4 0.5 1 [expr {[col casb 2] + 1.055}] $yC topc 1 botc 0
set yR2 [expr {$py - 3.3}]; set yR3 [expr {[dtop casa] + 0.825}]
ring p 0.4 $yR2 38.6 $yR3
foreach {name k} {invnh 1 tail 1 invnv 0} { li_to $name $k $yR2 }
foreach k {0 1} { li_to cdum_l $k [padb cdum_l]; li_to cdum_r $k $yR3 }
rect locali [expr {[col cdum_l 0]-0.085}] [expr {[padb cdum_l]-0.085}] [expr {[col cdum_l 1]+0.085}] [expr {[padb cdum_l]+0.085}]
li_to cdum_l 0 $yR3
rect locali [expr {[col cdum_r 0]-0.085}] [expr {[padt cdum_r]-0.085}] [expr {[col cdum_r 1]+0.085}] $yR3

# pair drains and sources over the pair; each drain rises to its switch
set yda [expr {$py + 0.4}]; set ydb [expr {$py + 1.2}]; set ysrc [expr {$py - 1.2}]
path metal2 [list [col pair 0] $yda [col pair 4] $yda]
path metal2 [list [col pair 5] $yda [col pair 9] $yda]
path metal2 [list [col pair 1] $ysrc [col pair 3] $ysrc]
path metal2 [list [col pair 6] $ysrc [col pair 8] $ysrc]
foreach k {0 4 5 9} { v1 [col pair $k] $yda }
foreach k {2 7} { v1 [col pair $k] $ydb }
foreach k {1 3 6 8} { v1 [col pair $k] $ysrc }
path metal2 [list $pc3 $ysrc $pc3 $SA]; v1 $pc3 $SA
path metal2 [list $pc5 $ysrc $pc5 $SA]; v1 $pc5 $SA
foreach {k y sw c} [list 2 $ydb swleft 0 4 $yda swright 1 5 $yda swup 0 7 $ydb swdown 1] {
    path metal2 [list [col pair $k] $y [col pair $k] $ysw]
    v1 [col $sw $c] $ysw
}

# dump sources: RIGHT and UP straight up from their columns, LEFT and DOWN across
set yup [expr {$py + 1.7}]
stub [col pair 0] $yup $ysw
stub [col pair 9] $yup $ysw
path metal1 [list [col dumpleft 1] $ysw [col swleft 0] $ysw]
path metal1 [list [col swdown 1] $ysw [col dumpdown 0] $ysw]

# switch gates: AXIS_B from a spine on the left, AXIS_T from one on the right
set xab 2.4; set xat 37.4
bar swleft [padt swleft] $xab [expr {[gx swright 0] + 0.115}]
bar swup [padt swup] [expr {[gx swup 0] - 0.115}] $xat
stub $xab $G2 [padt swleft]
stub $xat $G2 [padt swup]

# DRAIN_B on metal 1 between the dump gate lines, DRAIN_A on metal 2 above it. The
# DRAIN_B vias lie flat to keep clear of the gate lines.
foreach {sw c} {swleft 1 swdown 0} {
    path metal2 [list [col $sw $c] $ysw [col $sw $c] $yB]
    v1 [col $sw $c] $ysw; v1 [col $sw $c] $yB h
}
path metal1 [list [col swleft 1] $yB [col swdown 0] $yB] 0.23
foreach {sw c} {swright 0 swup 1} {
    v1 [col $sw $c] $ysw
    path metal2 [list [col $sw $c] $ysw [col $sw $c] $yA]
}
path metal2 [list [col swright 0] $yA [col swup 1] $yA]
foreach k {0 2} {
    v1 [col casa $k] $yC; path metal2 [list [col casa $k] $yC [col casa $k] $yA]
    v1 [col casb $k] $yC; path metal2 [list [col casb $k] $yC [col casb $k] $yB]; v1 [col casb $k] $yB h
}

# dump gates: AXIS_T under DRAIN_B from the right, AXIS_B over it from the left and
# down beyond its end, each reached from the gate contacts on li
set xj [expr {[col swdown 0] + 0.5}]; set yabr [expr {$yab - 0.25}]
path metal1 [list $xat [padt swup] $xat $yat [gx dumpright 0] $yat]
path metal1 [list $xab [padt swleft] $xab $yab $xj $yab $xj $yabr [gx dumpup 0] $yabr]
foreach {d y} [list dumpright $yat dumpleft $yat dumpdown $yabr dumpup $yabr] {
    path locali [list [gx $d 0] [padt $d] [gx $d 0] $y] 0.17
    lc [gx $d 0] $y
}

# cascode gates on VMID, a bar under both that runs out to the right
set xvm 40.0
bar casa [padb casa] [expr {[col casa 0] - 0.115}] $xvm
v1 $xvm [padb casa] h

# cascode drains: MIRROR and OUT on m1 tracks above the strip, each down to its branch track
# beyond the ends of the pair's drain tracks. MIRROR rises to the mirror at xmr, clear of
# the sign and bit-4 lines that run to the H inverter.
set ymt [expr {[dtop casa] + 0.425}]; set yot [expr {$ymt + 0.5}]; set xmr [expr {$px + 0.8}]
stub [col casb 1] $yC $yot
stub $xmir $SC $ymt
stub $xout $SD $yot
stub [col casa 1] $yC $ymt
path metal1 [list $xmir $ymt $xmr $ymt]

# pair gates: RIGHT and UP on li over the top, LEFT and DOWN on m1 under the bottom,
# the break finger's gate on li down to the ring
set ygt [expr {[padt pair] + 0.5}]; set ygb [expr {$py - 2.85}]
foreach k {0 3 5 8} { rect locali [expr {[gx pair $k]-0.15}] [padt pair] [expr {[gx pair $k]+0.15}] $ygt }
path locali [list 2.3 $ygt [gx pair 3] $ygt] 0.3
path locali [list [gx pair 5] $ygt 37.8 $ygt] 0.3
rect locali [expr {[gx pair 4]-0.085}] $yR2 [expr {[gx pair 4]+0.085}] [padb pair]
lc 2.3 $ygt; lc 37.8 $ygt
path metal1 [list -0.2 $ygt 2.3 $ygt]
path metal1 [list 37.8 $ygt 41.0 $ygt]
foreach {a b c} {1 2 2 6 7 7} {
    rect metal1 [expr {[gx pair $a]-0.9}] [expr {[padb pair]-0.115}] [expr {[gx pair $b]+0.9}] [expr {[padb pair]+0.115}]
    path metal1 [list [col pair $c] [padb pair] [col pair $c] $ygb]
}
path metal1 [list -0.2 $ygb [col pair 2] $ygb]
path metal1 [list [col pair 7] $ygb 41.0 $ygb]

# dummies and diode sources to the ring
foreach d {dum_l dum_r} {
    foreach y [list [padt $d] [padb $d]] {
        rect locali [expr {[col $d 0]-0.085}] [expr {$y-0.085}] [expr {[col $d 1]+0.085}] [expr {$y+0.085}]
    }
    foreach k {0 1} { rect locali [expr {[col $d $k]-0.085}] [padb $d] [expr {[col $d $k]+0.085}] [padt $d] }
    rect locali [expr {[col $d 0]-0.085}] $yR2 [expr {[col $d 0]+0.085}] [padb $d]
}
foreach d {diode_l diode_r} {
    bar $d [padt $d]
    diode $d 1 0 [padt $d]
    foreach k {0 2} { li_to $d $k $yR2 }
}
bar diode_l [padt diode_l] $xtg
bar diode_r [padt diode_r] [expr {[col diode_r 0] - 0.115}] $xtgr
v1 $xtg [padt diode_l] h
v1 $xtgr [padt diode_r] h
path metal2 [list $xtgr [padb bitv] $xtgr [padt diode_r]]
path metal2 [list $xtg [padt bith] $xtg [padt diode_l]]

# PMOS: reference chain and inverters below, the mirror, INT switch and reset above
set yN1 [expr {$yR3 + 0.5}]
set yPB [expr {$yN1 + 0.9}]; set yPA [expr {$yPB + 2.2}]
strip tref 10.025 $yPB [in difference XMTREF4 XMTREF3 XMTREF2 XMTREF1] topc 1 botc 0
strip invph 19.5 $yPB [in difference XMINVPH] topc 1 botc 0
strip invpv 38.0 $yPB [in difference XMINVPV] topc 1 botc 0
strip mirror 17.935 $yPA [in difference XMLOAD XMOUT] topc 0 botc 1
strip connect 35.205 $yPA [in difference XMCONNECT] topc 0 botc 1
strip resetx 36.505 $yPA [in difference XMRESETX] topc 1 botc 0
strip reset 37.805 $yPA [in difference XMRESET] topc 1 botc 0
set yN2 [expr {[padt reset] + 0.45}]
ring n 0.4 $yN1 39.0 $yN2
foreach {name k y} [list tref 4 $yN1 invph 1 $yN1 invpv 0 $yN1 mirror 1 $yN2] { li_to $name $k $y }

# dump drains joined in the switch row and taken up to the ring
foreach {a b} {dumpright dumpleft dumpdown dumpup} {
    path metal1 [list [col $a 1] $ysw [col $b 0] $ysw]
    set xd [expr {([col $a 1] + [col $b 0]) / 2.0}]
    path metal2 [list $xd $ysw $xd $yN1]
    v1 $xd $ysw h; v1 $xd $yN1 h; lc $xd $yN1
}

# reference chain: trim gate from the left riser, PBIAS bar out to the left
path metal1 [list $xtg $yPB [col tref 0] $yPB] 0.23
v1 $xtg $yPB h
path metal2 [list $xtg [padt diode_l] $xtg $yPB]
bar tref [padt tref] -0.2

# mirror: diode column into the gate bar, which MIRROR reaches from CASA
bar mirror [padb mirror]
diode mirror 0 1 [padb mirror]
v1 $xmr $ymt
path metal2 [list $xmr $ymt $xmr [padb mirror]]
v1 $xmr [padb mirror] h

# OUT from CASB to the mirror output and the INT switch
stub [col mirror 2] $yot $yPA
path metal1 [list [col casb 1] $yot [col mirror 2] $yot]
path metal1 [list [col mirror 2] $yPA [col connect 0] $yPA] 0.23

# INT from the switch through both reset devices, then over the mirror and out on the left
path metal1 [list [col connect 1] $yPA [col reset 0] $yPA] 0.23
set yint [expr {$yPA + 0.92}]
stub [col connect 1] $yPA $yint
path metal2 [list [col connect 1] $yint 0.1 $yint]
v1 0.1 $yint h
path metal1 [list 0.1 $yint -0.2 $yint]

# INTEGRATE_B down beside the mirror output and out to the right above the cascodes
v1 [gx connect 0] [expr {[padb connect] - 0.1}] h
stub [gx connect 0] [expr {[padb connect] - 0.1}] $yot
path metal1 [list [gx connect 0] $yot 41.0 $yot]

# reset switch and its compensating device
foreach {d y} [list resetx [expr {$yPA + 0.92}] reset [expr {$yPA + 1.42}]] {
    v1 [gx $d 0] [expr {[padt $d] + 0.1}] h
    path metal2 [list [gx $d 0] $y 41.0 $y]
}
set yvm [expr {$yPA - 0.6}]
v1 [col reset 1] $yvm
path metal2 [list [col reset 1] $yvm 41.0 $yvm]
path metal2 [list $xvm [padb casa] $xvm $yvm]

# sign inverters, where the sign and bit-4 spines end
set yt4 [expr {$yPB + 0.63}]; set ysb [expr {$yPB - 0.05}]
path metal2 [list $xt4h $G3 $xt4h $yt4 [gx invph 0] $yt4]
v1 $xt4h $G3 h; v1 [gx invph 0] $yt4 h
path metal2 [list $xsbh $SA $xsbh $ysb [col invph 0] $ysb]
v1 $xsbh $SA h; v1 [col invph 0] $ysb
set yt4v [padt invpv]
path metal2 [list $xt4v $G3 $xt4v $yt4v]
v1 $xt4v $G3 h; v1 $xt4v $yt4v h
path metal1 [list [gx invpv 0] $yt4v $xt4v $yt4v]
path metal2 [list $xsbv $SE $xsbv $yPB]
v1 $xsbv $SE h; v1 $xsbv $yPB h
path metal1 [list [col invpv 1] $yPB $xsbv $yPB]

array set dfpin [list pr_left $ygb pr_right $ygt pr_up $ygt pr_down $ygb vmid $yvm \
    axis_t $G2 axis_b $G2 integrate_t $G1 integrate_b $yot reset_t [expr {$yPA + 0.92}] reset_b [expr {$yPA + 1.42}] \
    trim_h4 $G3 trim_h3 $L4 trim_h2 $L3 trim_h1 $L2 trim_h0 $L1 \
    trim_v4 $G3 trim_v3 $L3 trim_v2 $L4 trim_v1 $L2 trim_v0 $L1 \
    nbias $G4 pbias [padt tref] int $yint vdd $yPA top $yN2 vss_dac 1.0 vss_pair $py]

# ---------------------------------------------------------------- core
edit core
set xb 3.0; set ysv 1.2; set ysh [expr {$ysv + $shpin(sample_b) + 0.3}]; set ydf [expr {$ysh + $shpin(sample_b) + 0.3}]
set W 46.8; set H [expr {$ydf + $dfpin(top) + 0.35}]

# every device of the size table drawn with all its fingers
foreach name [array names size] {
    set nf [lindex $size($name) 3]
    set n [expr {[info exists drawn($name)] ? $drawn($name) : 0}]
    if {$n != $nf} { error "$name: $nf fingers in the schematic, $n drawn" }
}

proc put {cell name x y} {
    load $cell
    select top cell
    lassign [box values] bx1 by1
    load $::edit
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to [expr {[i $x] + $bx1}]i [expr {[i $y] + $by1}]i
    select clear
}
put sample_hold hold_v $xb $ysv
put sample_hold hold_h $xb $ysh
put difference diff $xb $ydf

# MIM capacitors over the circuits, bottom plates on one VSS plane in metal3
proc mim {name size cx cy flip} {
    lassign $size w l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$flip} { select cell $name; sideways; select clear }
    place $name mimcap $cx $cy $flip
}
mim cint $cap(difference.XCINT) 14.9 38.6 0
mim chold_h $cap(sample_hold.XCHOLD) 17.725 9.325 1
mim chold_v $cap(sample_hold.XCHOLD) 35.375 9.325 1
rect metal3 0.1 0.1 [expr {$W - 0.1}] [expr {$H - 0.1}]

# top plates to islands in the plane, each 1.34 um or more from any MIM
proc island {x y} {
    box values [i [expr {$x-0.7}]] [i [expr {$y-0.7}]] [i [expr {$x+0.7}]] [i [expr {$y+0.7}]]
    erase metal3
    v1 $x $y; v2 $x $y; v3 $x $y
    sq metal3 $x $y 0.25
}
set xtl 1.0; set xtn 1.5; set xti 2.0; set xtv 2.5; set xhi 45.4
set yi [expr {$ydf + 18.0}]
island $xti $yi
rect metal4 [expr {$xti-0.19}] [expr {$yi-0.2}] 4.5 [expr {$yi+0.2}]
set yhv [expr {$ysv + $shpin(hold)}]; set yhh [expr {$ysh + $shpin(hold)}]
path metal1 [list [expr {$xb + 42.2}] $yhv $xhi $yhv]
path metal1 [list [expr {$xb + 42.2}] $yhh $xhi $yhh]
island $xhi $yhv
rect metal4 42.0 [expr {$yhv-0.2}] [expr {$xhi+0.19}] [expr {$yhv+0.2}]

# The H island and strap sit 2.4 um above C_hold V, because at 0.45 um the strap put
# 1 fF between the two hold nodes.
set ysp [expr {$yhh + 2.6}]
island $xhi $ysp
stub $xhi $yhh $ysp
rect metal4 24.8 16.5 25.4 [expr {$ysp+0.2}]
rect metal4 24.8 [expr {$ysp-0.2}] [expr {$xhi+0.19}] [expr {$ysp+0.2}]

# rings to VSS through the plane and to the VDD trunk
foreach y [list [expr {$ysv + $shpin(vss)}] [expr {$ysh + $shpin(vss)}] \
        [expr {$ydf + $dfpin(vss_dac)}] [expr {$ydf + $dfpin(vss_pair)}]] {
    lc [expr {$xb + 0.4}] $y; v1 [expr {$xb + 0.4}] $y; v2 [expr {$xb + 0.4}] $y
}
foreach y [list [expr {$ysv + $shpin(vdd)}] [expr {$ysh + $shpin(vdd)}] [expr {$ydf + $dfpin(vdd)}]] {
    lc [expr {$xb + 0.4}] $y; v1 [expr {$xb + 0.4}] $y
    path metal2 [list $xtv $y [expr {$xb + 0.4}] $y]
}

# trunks on the left
set yvt [expr {$ydf + $dfpin(top) - 0.2}]
path metal2 [list $xtv [expr {$ysv + $shpin(vdd)}] $xtv $yvt]
path metal2 [list $xti [expr {$ysv + $shpin(in)}] $xti [expr {$ydf + $dfpin(int)}]]
path metal2 [list $xtn [expr {$ysv + $shpin(nbias)}] $xtn [expr {$ydf + $dfpin(nbias)}]]
path metal2 [list $xtl [expr {$ysv + $shpin(pbias)}] $xtl [expr {$ydf + $dfpin(pbias)}]]

# The PBIAS trunk runs under a VDD strip in a slot of the VSS plane, for the same reason
# as the PBIAS lines in the sample-and-holds.
set ypb [expr {$ysv + $shpin(pbias)}]
box values [i 0.1] [i [expr {$ypb - 0.7}]] [i 1.65] [i [expr {$yvt + 0.7}]]
erase metal3
rect metal3 0.35 [expr {$ypb - 0.3}] 1.25 [expr {$yvt + 0.3}]
v1 $xtv $yvt h
path metal1 [list $xtl $yvt $xtv $yvt]
v1 $xtl $yvt h; v2 $xtl $yvt
foreach y [list $ysv $ysh] {
    foreach {p x} [list in $xti nbias $xtn pbias $xtl] {
        path metal1 [list [expr {$xb - 0.2}] [expr {$y + $shpin($p)}] $x [expr {$y + $shpin($p)}]]
        v1 $x [expr {$y + $shpin($p)}] h
    }
}
foreach {p x} [list int $xti nbias $xtn pbias $xtl] {
    path metal1 [list [expr {$xb - 0.2}] [expr {$ydf + $dfpin($p)}] $x [expr {$ydf + $dfpin($p)}]]
    v1 $x [expr {$ydf + $dfpin($p)}] h
}

# ports, in the order of the core subcircuit
proc port_at {name layer x y side} {
    global W
    if {$side eq "l"} { path $layer [list 0.2 $y $x $y] } elseif {$side eq "r"} { path $layer [list $x $y [expr {$W - 0.2}] $y] }
    set xl [expr {$side eq "l" ? 0.3 : ($side eq "r" ? $W - 0.3 : $x)}]
    box values [i $xl] [i $y] [i $xl] [i $y]
    label $name c $layer
    port make [incr ::nport]
}
set nport 0
set xl [expr {$xb - 0.2}]; set xr [expr {$xb + 41.0}]; set xsr [expr {$xb + 42.2}]
port_at PR_LEFT metal1 $xl [expr {$ydf + $dfpin(pr_left)}] l
port_at PR_RIGHT metal1 $xl [expr {$ydf + $dfpin(pr_right)}] l
port_at PR_UP metal1 $xr [expr {$ydf + $dfpin(pr_up)}] r
port_at PR_DOWN metal1 $xr [expr {$ydf + $dfpin(pr_down)}] r
port_at VMID metal2 $xr [expr {$ydf + $dfpin(vmid)}] r
port_at INT metal2 $xti 20.0 c
port_at GRAD_H metal1 $xsr [expr {$ysh + $shpin(grad)}] r
port_at GRAD_V metal1 $xsr [expr {$ysv + $shpin(grad)}] r
port_at SENSE_H metal1 $xl [expr {$ysh + $shpin(sense)}] l
port_at SENSE_V metal1 $xl [expr {$ysv + $shpin(sense)}] l
port_at AXIS_T metal1 $xr [expr {$ydf + $dfpin(axis_t)}] r
port_at AXIS_B metal1 $xl [expr {$ydf + $dfpin(axis_b)}] l
port_at INTEGRATE_T metal1 $xl [expr {$ydf + $dfpin(integrate_t)}] l
port_at INTEGRATE_B metal1 $xr [expr {$ydf + $dfpin(integrate_b)}] r
port_at RESET_T metal2 $xr [expr {$ydf + $dfpin(reset_t)}] r
port_at RESET_B metal2 $xr [expr {$ydf + $dfpin(reset_b)}] r
port_at SAMPLE_H_T metal1 $xl [expr {$ysh + $shpin(sample_t)}] l
port_at SAMPLE_H_B metal1 $xsr [expr {$ysh + $shpin(sample_b)}] r
port_at SAMPLE_V_T metal1 $xl [expr {$ysv + $shpin(sample_t)}] l
port_at SAMPLE_V_B metal1 $xsr [expr {$ysv + $shpin(sample_b)}] r
foreach b {4 3 2 1 0} { port_at TRIM_H$b metal1 $xl [expr {$ydf + $dfpin(trim_h$b)}] l }
foreach b {4 3 2 1 0} { port_at TRIM_V$b metal1 $xr [expr {$ydf + $dfpin(trim_v$b)}] r }
port_at NBIAS metal2 $xtn 20.0 c
port_at PBIAS metal2 $xtl 20.0 c
port_at VDD metal2 $xtv 30.0 c
port_at VSS metal3 0.3 0.3 c

select top cell
writeall force
gds write core.gds
quit -noprompt
