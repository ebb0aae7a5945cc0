set name rodup_wc2_1
set sites 6
rodup::start $name
rodup::frame $sites

# NMOS: VSS -A- -B- -A- Y
rodup::rect ndiff 0.65 0.48 0.95 0.78
rodup::rect ndiff 0.95 0.48 2.235 0.63
rodup::rect ndiff 2.235 0.48 2.535 0.78
foreach x {1.02 1.50 1.98} {
    rodup::gate n $x [expr {$x + 0.13}] 0.48 0.63
}
rodup::cuts ndc 0.72 0.55 1
rodup::cuts ndc 2.305 0.55 1

# PMOS: VDD -B- -A- Y
rodup::rect pdiff 1.13 5.10 1.43 5.40
rodup::rect pdiff 1.43 5.25 2.235 5.40
rodup::rect pdiff 2.235 5.10 2.535 5.40
foreach x {1.50 1.98} {
    rodup::gate p $x [expr {$x + 0.13}] 5.25 5.40
}
rodup::cuts pdc 1.2 5.17 1
rodup::cuts pdc 2.305 5.17 1

# GATE CONTACTS
rodup::gate_pad n 1.005
foreach row {n p} {
    rodup::gate_pad $row 1.485
    rodup::gate_pad $row 1.965
}

# SUPPLIES
rodup::wire 0.72 0 0.76
rodup::wire 1.2 5.12 5.88

# A: both nMOS gates joined in the band, then up to the pMOS gate
rodup::wire 1.005 1.00 2.03
rodup::metal1 1.005 1.00 2.125 1.26
rodup::wire 1.965 1.00 3.61

# B
rodup::wire 1.485 1.77 3.61
rodup::metal1 0.575 2.60 1.645 2.86

# Y
rodup::wire 2.305 0.50 5.38
rodup::metal1 2.015 4.20 2.785 4.46

rodup::pin A input signal 1.005 1.00 2.125 1.26
rodup::pin B input signal 0.575 2.60 1.645 2.86
rodup::pin Y output signal 2.015 4.20 2.785 4.46
rodup::finish $name $sites $outdir
