set name rodup_c2_1
set sites 9
rodup::start $name
rodup::frame $sites

# NMOS: VSS -B- -A- _Y -Y-Y-Y- VSS -_Y- Y
rodup::rect ndiff 0.65 0.48 2.025 1.08
rodup::rect ndiff 2.025 0.48 2.915 0.63
rodup::rect ndiff 2.915 0.48 3.725 1.22
rodup::gate n 0.99 1.12 0.48 1.08
rodup::gate n 1.47 1.6 0.48 1.08
foreach x {2.095 2.405 2.715} {
    rodup::gate n $x [expr {$x + 0.13}] 0.48 0.63
}
rodup::gate n 3.255 3.385 0.48 1.22
rodup::cuts ndc 0.72 0.55 1
rodup::cuts ndc 1.795 0.85 1
rodup::cuts ndc 2.985 0.55 1
rodup::cuts ndc 3.495 0.55 2

# PMOS: VDD -B- -A- _Y -Y-Y- VDD -_Y- Y
rodup::rect pdiff 0.65 3.90 2.025 5.40
rodup::rect pdiff 2.025 5.25 2.605 5.40
rodup::rect pdiff 2.605 4.28 3.725 5.40
rodup::gate p 0.99 1.12 3.90 5.40
rodup::gate p 1.47 1.6 3.90 5.40
foreach x {2.095 2.405} {
    rodup::gate p $x [expr {$x + 0.13}] 5.25 5.40
}
rodup::gate p 3.255 3.385 4.28 5.40
rodup::cuts pdc 0.72 4.01 4
rodup::cuts pdc 1.795 3.97 1
rodup::cuts pdc 2.985 4.69 2
rodup::cuts pdc 3.495 4.35 3

# GATE CONTACTS
foreach row {n p} {
    rodup::gate_pad $row 0.975
    rodup::gate_pad $row 1.455
    rodup::gate_pad $row 3.155 3.085 3.385
}
# staticizer gates joined by a poly bar
rodup::rect poly 2.095 1.75 2.845 2.05
rodup::gate_pad n 2.39
rodup::rect poly 2.095 3.33 2.62 3.63
rodup::gate_pad p 2.39

# SUPPLIES
rodup::wire 0.72 0 0.76
rodup::wire 2.985 0 0.76
rodup::wire 0.72 3.96 5.88
rodup::wire 2.985 4.64 5.88

# B
rodup::wire 0.975 1.77 3.61
rodup::metal1 0.095 2.60 1.135 2.86

# A
rodup::wire 1.455 1.77 4.66
rodup::metal1 1.455 4.40 2.305 4.66

# _Y: drains, then inverter gates through both bands
rodup::wire 1.795 0.80 4.18
rodup::metal1 1.795 1.10 3.315 1.26
rodup::wire 3.155 1.10 2.03
rodup::metal1 1.795 3.97 3.315 4.13
rodup::wire 3.155 3.35 4.13

# Y: drains and staticizer gates
rodup::wire 3.495 0.50 5.24
rodup::wire 2.39 1.77 3.61
rodup::metal1 2.39 2.60 3.655 2.86

rodup::pin A input signal 1.455 4.40 2.305 4.66
rodup::pin B input signal 0.095 2.60 1.135 2.86
rodup::pin Y output signal 2.39 2.60 3.655 2.86
rodup::finish $name $sites $outdir
