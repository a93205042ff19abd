# ----------------------------------------------------------------------------
# hb_array.tcl  Hutbit bit-cell array layout in Magic
# ----------------------------------------------------------------------------
# Units are um. Even rows sit upright with VSS below; odd rows are mirrored, so
# that each row shares its VSS rail with one neighbour and its VDD rail with the
# other, and every word keeps its own VGND rail inside its row.

drc off
set root   [pwd]
set cell_w 2.98
set cell_h 4.27
set tail_w 3.4
set well_y 3.175
set words  16
set bits   16

source [file join [file dirname [info script]] draw.tcl]

# Supply rails shared with the mirrored neighbours: tap strips, li, metal1
# and the n-well, each centred on the cell edge.
proc rails {width height contacts} {
    rect psd    0 -0.145 $width 0.145
    rect nsd    0 [expr {$height - 0.145}] $width [expr {$height + 0.145}]
    rect nwell  0 $::well_y $width [expr {$height + 0.325}]
    rect locali 0 -0.085 $width 0.085
    rect locali 0 [expr {$height - 0.085}] $width [expr {$height + 0.085}]
    rect metal1 0 -0.17 $width 0.17
    rect metal1 0 [expr {$height - 0.17}] $width [expr {$height + 0.17}]
    foreach x $contacts {
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x + 0.085}]
        rect psc  $x1 -0.085 $x2 0.085
        rect mcon $x1 -0.085 $x2 0.085
        rect nsc  $x1 [expr {$height - 0.085}] $x2 [expr {$height + 0.085}]
        rect mcon $x1 [expr {$height - 0.085}] $x2 [expr {$height + 0.085}]
    }
}

# ----------------------------------------------------------------------------
# Bit cell
# ----------------------------------------------------------------------------
load hb_bitcell
rails $cell_w $cell_h {0.745 2.235}

# read stack: VSS, RWL, QB, RWL, RBL
rect ndiff   0.34  0.69  1.86  1.11
rect poly    0     0.20  $cell_w 0.35
rect poly    0.625 0.20  0.775 1.24
rect poly    1.425 0.20  1.575 1.24
rect poly    1.025 0.56  1.175 1.45
rect ndc     0.40  0.815 0.57  0.985
rect ndc     1.63  0.815 1.80  0.985
rect locali  0.40  0     0.57  1.065
rect locali  1.63  0.735 1.80  1.065
rect mcon    1.63  0.815 1.80  0.985
rect metal1  1.565 0.74  1.865 1.06
rect via1    1.585 0.77  1.845 1.03

# RWL strap
rect poly    2.135 0.335 2.465 0.605
rect pc      2.215 0.385 2.385 0.555
rect locali  2.13  0.385 2.47  0.555
rect mcon    2.215 0.385 2.385 0.555
rect metal1  0     0.355 $cell_w 0.585

# latch and write pull-downs: BL, WWL, Q, QB, VGND, Q, QB, WWL, BLB
rect ndiff   0.66  1.58  2.32  2.42
rect ndiff   0.135 2.00  0.86  2.42
rect ndiff   2.12  2.00  2.845 2.42
rect poly    0.42  1.87  0.57  2.86
rect poly    2.41  1.87  2.56  2.86
rect poly    0.95  1.45  1.25  2.90
rect poly    1.73  1.45  2.03  2.90
foreach x {0.195 0.625 2.185 2.615} {
    rect ndc $x 2.125 [expr {$x + 0.17}] 2.295
}
rect ndc     1.405 1.705 1.575 1.875
rect ndc     1.405 2.125 1.575 2.295

# WWL straps
rect poly    0.23  2.53  0.50  2.86
rect poly    2.48  2.53  2.75  2.86
foreach x {0.28 2.53} {
    set x2 [expr {$x + 0.17}]
    rect pc     $x 2.61 $x2 2.78
    rect locali $x 2.53 $x2 2.86
    rect mcon   $x 2.61 $x2 2.78
}
rect metal1  0     2.58  $cell_w 2.81

# pull-ups, W = 0.5 um and L = 0.5 um
# The n-tap strip above sits 0.27 um from the p-diffusion, so the cell height
# follows the pull-up width.
rect pdiff   0.565 3.355 2.415 3.855
rect poly    0.85  2.90  1.35  3.985
rect poly    1.63  2.90  2.13  3.985
rect pfethvt 0.85  3.355 1.35  3.855
rect pfethvt 1.63  3.355 2.13  3.855
foreach x {0.625 1.405 2.185} {
    rect pdc $x 3.52 [expr {$x + 0.17}] 3.69
}

# cross-coupling in li
rect locali  0.625 2.045 0.795 3.77
rect locali  2.185 2.045 2.355 3.77
rect locali  0.625 2.61  1.98  2.78
rect locali  1.00  2.95  2.355 3.12
rect poly    1.63  2.56  1.98  2.90
rect pc      1.73  2.61  1.90  2.78
rect poly    1.00  2.90  1.33  3.17
rect pc      1.08  2.95  1.25  3.12

# VGND and VDD taps of the latch
rect locali  1.405 1.625 1.575 2.375
rect mcon    1.405 1.705 1.575 1.875
rect metal1  0     1.675 $cell_w 1.905
rect locali  1.405 3.40  1.575 [expr {$cell_h + 0.085}]

# bitlines
rect locali  0.115 2.105 0.445 2.315
rect locali  2.535 2.105 2.865 2.315
foreach x {0.195 2.615} {
    set x1 [expr {$x - 0.045}]
    set x2 [expr {$x + 0.215}]
    rect mcon   $x 2.125 [expr {$x + 0.17}] 2.295
    rect metal1 [expr {$x - 0.065}] 2.05 [expr {$x + 0.235}] 2.37
    rect via1   $x1 2.08 $x2 2.34
    rect metal2 $x1 0 $x2 $cell_h
}
rect metal2  1.585 0     1.845 $cell_h

# bit-cell pins and probes
pin VSS  metal1 0     -0.17 0.3   0.17
pin VDD  metal1 0     [expr {$cell_h - 0.17}] 0.3 [expr {$cell_h + 0.17}]
pin RWL  metal1 0     0.355 0.3   0.585
pin VGND metal1 0     1.675 0.3   1.905
pin WWL  metal1 0     2.58  0.3   2.81
pin BL   metal2 0.15  0     0.41  0.3
pin RBL  metal2 1.585 0     1.845 0.3
pin BLB  metal2 2.57  0     2.83  0.3
pin Q    locali 0.625 3.135 0.795 3.335 0
pin QB   locali 2.185 3.135 2.355 3.335 0

# ----------------------------------------------------------------------------
# Word tail: footer in two fingers of 2 um and the VGND clamp
# ----------------------------------------------------------------------------
load hb_tail
rails $tail_w $cell_h {1.2 2.4}

# footer
rect ndiff   0.75  0.42  2.75  1.57
rect poly    0.28  0.705 2.88  0.855
rect poly    0.28  1.135 2.88  1.285
rect poly    0.28  0.705 0.61  1.285
foreach y {0.48 0.91 1.34} {
    rect ndc 0.81 $y 2.69 [expr {$y + 0.17}]
}
rect locali  0.73  0     2.77  0.65
rect locali  0.73  0.91  2.77  1.08
rect locali  0.73  1.34  3.12  1.51
rect locali  2.95  0     3.12  2.215

# ACT gate strap
rect pc      0.36  0.91  0.53  1.08
rect locali  0.36  0.83  0.53  1.16
rect mcon    0.36  0.91  0.53  1.08
rect metal1  0.295 0.835 0.595 1.155
rect via1    0.315 0.865 0.575 1.125
rect metal2  0.315 0     0.575 $cell_h

# footer drain to the VGND rail
rect mcon    2.215 0.91  2.385 1.08
rect metal1  2.155 0.85  2.445 2.07
rect metal1  0     1.675 2.445 1.905

# diode-connected clamp
rect ndiff   0.30  1.84  2.87  2.26
rect poly    0.585 1.71  2.585 2.70
rect ndc     0.36  1.965 0.53  2.135
rect ndc     2.64  1.965 2.81  2.135
rect locali  0.36  1.885 0.53  2.215
rect mcon    0.36  1.965 0.53  2.135
rect metal1  0.30  1.84  0.59  2.195
rect locali  2.64  1.885 3.12  2.215
rect pc      1.50  2.45  1.67  2.62
rect locali  1.50  2.37  1.67  2.70
rect mcon    1.50  2.45  1.67  2.62
rect metal1  1.44  1.84  1.73  2.68

# supply straps that join the rails of every row
rect metal2  1.05  -0.16 1.35  [expr {$cell_h + 0.16}]
rect via1    1.07  -0.13 1.33  0.13
rect metal2  1.75  -0.16 2.05  [expr {$cell_h + 0.16}]
rect via1    1.77  [expr {$cell_h - 0.13}] 2.03 [expr {$cell_h + 0.13}]

# tail pins
pin VSS  metal1 0     -0.17 0.3   0.17
pin VDD  metal1 0     [expr {$cell_h - 0.17}] 0.3 [expr {$cell_h + 0.17}]
pin VGND metal1 0     1.675 0.3   1.905
pin ACT  metal2 0.315 0     0.575 0.3

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
load hb_array
set array_w [expr {$bits * $cell_w + $tail_w}]
box values 0 0 0 0

for {set word 0} {$word < $words} {incr word} {
    # odd rows flipped, VDD rail below
    if {$word % 2} {
        set base   [expr {($word + 1) * $cell_h}]
        set orient v
        set sign   -1
    } else {
        set base   [expr {$word * $cell_h}]
        set orient {}
        set sign   1
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {$bit * $cell_w}]
        getcell hb_bitcell {*}$orient child 0 0 parent ${x}um ${base}um
        identify xc${word}_${bit}
    }
    set x [expr {$bits * $cell_w}]
    getcell hb_tail {*}$orient child 0 0 parent ${x}um ${base}um
    identify xt${word}

    # word-line pins at the left edge, VGND probe on the tail
    foreach {name y1 y2} [list WWL$word 2.58 2.81 RWL$word 0.355 0.585] {
        set a [expr {$base + $sign * $y1}]
        set b [expr {$base + $sign * $y2}]
        pin $name metal1 0 [expr {min($a, $b)}] 0.3 [expr {max($a, $b)}]
    }
    set a [expr {$base + $sign * 1.675}]
    set b [expr {$base + $sign * 1.905}]
    pin VGND$word metal1 [expr {$x + 2.1}] [expr {min($a, $b)}] [expr {$x + 2.4}] \
        [expr {max($a, $b)}] 0
}

# n-well margin around the end taps of every VDD rail
for {set row 1} {$row < $words} {incr row 2} {
    set y1 [expr {($row - 1) * $cell_h + $well_y}]
    set y2 [expr {($row + 1) * $cell_h - $well_y}]
    rect nwell -0.2 $y1 0 $y2
    rect nwell $array_w $y1 [expr {$array_w + 0.2}] $y2
}

# bit-line, ACT and supply pins at the bottom and left edges
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$bit * $cell_w}]
    pin BL$bit  metal2 [expr {$x + 0.15}]  0 [expr {$x + 0.41}]  0.3
    pin RBL$bit metal2 [expr {$x + 1.585}] 0 [expr {$x + 1.845}] 0.3
    pin BLB$bit metal2 [expr {$x + 2.57}]  0 [expr {$x + 2.83}]  0.3
}
set x [expr {$bits * $cell_w}]
pin ACT metal2 [expr {$x + 0.315}] 0 [expr {$x + 0.575}] 0.3
pin VDD metal1 0 [expr {$cell_h - 0.17}] 0.3 [expr {$cell_h + 0.17}]
pin VSS metal1 0 -0.17 0.3 0.17

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
file mkdir $root/build/layout
cd $root/build/layout
foreach name {hb_bitcell hb_tail hb_array} {
    load $name
    save $name
}
load hb_array
gds write hb_array.gds
cd $root
quit -noprompt
