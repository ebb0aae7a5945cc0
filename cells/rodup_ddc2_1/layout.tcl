set name rodup_ddc2_1
set sites 27
rodup::start $name
set width [rodup::frame $sites]
set middle [expr {$width / 2.0}]
rodup::tap_column_at $middle
rodup::tap_column_at [expr {$width - [rodup::column_centre]}]

# One half, in the coordinates of half a. Half b is the same drawing with x
# taken from the right edge.
proc half {own} {
    # NMOS: VSS -B- -A- _Y -Y-Y-Yo- VSS -_Yo-_Y- Y -Yi-Yi-Yi- VSS -Y- Yi
    rodup::rect ndiff 0.65 0.48 2.025 1.08
    rodup::rect ndiff 2.025 0.48 2.915 0.63
    rodup::rect ndiff 2.915 0.48 4.335 1.08
    rodup::rect ndiff 4.335 0.48 5.225 0.63
    rodup::rect ndiff 5.225 0.48 6.035 0.78
    foreach x {0.99 1.47 3.30 3.78} {
        rodup::gate n $x [expr {$x + 0.13}] 0.48 1.08
    }
    foreach x {2.095 2.405 2.715 4.405 4.715 5.025} {
        rodup::gate n $x [expr {$x + 0.13}] 0.48 0.63
    }
    rodup::gate n 5.565 5.695 0.48 0.78
    rodup::cuts ndc 0.72 0.55 1
    rodup::cuts ndc 1.795 0.85 1
    rodup::cuts ndc 3.03 0.55 1
    rodup::cuts ndc 4.105 0.85 1
    rodup::cuts ndc 5.295 0.55 1
    rodup::cuts ndc 5.805 0.55 1

    # PMOS: VDD -B- -A- _Y -Y-Yo- VDD -_Yo-_Y- Y -Yi-Yi- VDD -Y- Yi
    rodup::rect pdiff 0.65 3.90 2.025 5.40
    rodup::rect pdiff 2.025 5.25 2.915 5.40
    rodup::rect pdiff 2.915 3.90 4.335 5.40
    rodup::rect pdiff 4.335 5.25 4.915 5.40
    rodup::rect pdiff 4.915 4.95 6.035 5.40
    foreach x {0.99 1.47 3.30 3.78} {
        rodup::gate p $x [expr {$x + 0.13}] 3.90 5.40
    }
    foreach x {2.095 2.715 4.405 4.715} {
        rodup::gate p $x [expr {$x + 0.13}] 5.25 5.40
    }
    rodup::gate p 5.565 5.695 4.95 5.40
    rodup::cuts pdc 0.72 4.01 4
    rodup::cuts pdc 1.795 3.97 1
    rodup::cuts pdc 3.03 4.69 2
    rodup::cuts pdc 4.105 4.35 3
    rodup::cuts pdc 5.295 5.10 1
    rodup::cuts pdc 5.805 5.10 1

    # GATE CONTACTS
    foreach row {n p} {
        rodup::gate_pad $row 0.975
        rodup::gate_pad $row 1.455
        rodup::gate_pad $row 2.805 2.735 3.035
        rodup::gate_pad $row 3.285
        rodup::gate_pad $row 3.765
        rodup::gate_pad $row 4.70
        rodup::gate_pad $row 5.405 5.335 5.695
    }
    # keeper and staticizer gates joined by poly bars
    rodup::rect poly 2.095 1.75 2.535 2.05
    rodup::gate_pad n 2.24
    rodup::gate_pad p 2.24 2.17 2.47
    rodup::rect poly 4.405 1.75 5.155 2.05
    rodup::rect poly 4.405 3.33 4.93 3.63

    # SUPPLIES
    foreach x {0.72 3.03 5.295} {
        rodup::wire $x 0 0.76
    }
    rodup::wire 0.72 3.96 5.88
    rodup::wire 3.03 4.64 5.88
    rodup::wire 5.295 5.05 5.88

    # B and A
    rodup::wire 0.975 1.77 3.61
    rodup::metal1 0.095 2.60 1.135 2.86
    rodup::wire 1.455 1.77 4.66
    rodup::metal1 1.455 4.40 2.305 4.66

    # _Y: drains, then the checker gates through the nMOS band
    rodup::wire 1.795 0.80 4.18
    rodup::metal1 1.795 1.10 3.925 1.26
    rodup::wire 3.765 1.10 3.61
    rodup::net_label _Y$own 1.795 2.40 1.955 2.60

    # Y: drains, keeper gates through the pMOS band, inverter through the nMOS band
    rodup::wire 4.105 0.80 5.24
    rodup::metal1 4.105 1.10 5.565 1.26
    rodup::wire 5.405 1.10 3.61
    rodup::wire 2.24 1.77 4.13
    rodup::metal1 2.24 3.97 2.50 4.13
    rodup::metal1 2.495 3.97 4.265 4.23

    # Yi: drains and staticizer gates through the pMOS band
    rodup::wire 5.805 0.50 5.31
    rodup::wire 4.70 1.77 4.13
    rodup::metal1 4.70 3.97 5.965 4.13
    rodup::net_label Y${own}i 5.805 2.40 5.965 2.60

    # gates driven from the other half
    rodup::wire 2.805 1.77 3.61
    rodup::wire 3.285 1.77 3.61
}

half a
set rodup::mirror $width
half b
set rodup::mirror ""

# CROSSINGS
# Vias in the coordinates of each half; the rows run across the middle column
# in Metal2, covered by OBS in the LEF, at the widest pitch that the verticals
# allow.
proc crossing {net y xa xb} {
    global width
    set rodup::mirror ""
    rodup::via1 $xa $y
    set rodup::mirror $width
    rodup::via1 $xb $y
    set rodup::mirror ""
    rodup::metal2_row $xa [expr {$width - $xb}] $y
}
# The two copies of a pair never run in neighbouring rows, because their
# coupling lets a strike on one copy move the other.
crossing _Ya 1.92 3.80 3.365
crossing Ya 2.43 4.22 2.885
crossing _Yb 2.94 3.365 3.80
crossing Yb 3.45 2.885 4.22

# PINS
foreach {pin class x1 y1 x2 y2} {
    A input 1.455 4.40 2.305 4.66
    B input 0.095 2.60 1.135 2.86
    Y output 2.495 3.97 4.265 4.23
} {
    set rodup::mirror ""
    rodup::pin ${pin}a $class signal $x1 $y1 $x2 $y2
    set rodup::mirror $width
    rodup::pin ${pin}b $class signal $x1 $y1 $x2 $y2
}
set rodup::mirror ""
rodup::finish $name $sites $outdir
