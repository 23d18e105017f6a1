# ============================================================================
# critail_bitcell.tcl    painted layout of the 10T bit cell
# ============================================================================
# Coordinates are in um. The cell pitch is 2.58 by 5.185. Shapes on the four
# edges are drawn whole and overlap the neighbour's copy: the column mirrors
# every other cell about y = 0 (shared WBL, WBLB and M7 VDDA drains) and
# about y = 5.185 (shared n-well and tap), and the columns of a row share
# the end VG diffusions, the WWL contacts and the p-tap at x = 0.

drc off
cellname rename (UNNAMED) critail_bitcell

set height 5.185

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc pin {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- diffusion
# write access M5 and M6, read stack M7 (VDDA at the edge) and M9 (RBL)
rect ndiff      0.19 -0.145  0.61  0.575
rect ndiff      1.97 -0.145  2.39  0.575
rect ndiff      1.08 -0.145  1.50  1.49

# M1, M8 and M2 in one strip: VG Q VG A VG QB VG, mirrored about x = 1.29
rect ndiff     -0.145 1.90   2.725 3.40

# pull-ups M3 and M4 on a shared VDDA source
rect nwell     -0.18  4.17   2.76  5.51
rect pdiff      0.365 4.35   2.215 4.77

# taps
rect psubdiff  -0.205 1.17   0.205 1.46
rect nsubdiff   0.0   5.04   2.58  5.33

# ---------------------------------------------------------------- poly
# WWL: each access gate leaves the cell edge and rises to a contact there
rect poly      -0.075 0.14   0.74  0.29
rect poly      -0.075 0.14   0.075 0.985
rect poly      -0.165 0.715  0.165 0.985
rect poly       1.84  0.14   2.655 0.29
rect poly       2.505 0.14   2.655 0.985
rect poly       2.415 0.715  2.745 0.985

# RWL: M7 (L 0.5) and M9 joined on the right of the stack
rect poly       0.95  0.14   1.63  0.64
rect poly       0.95  1.055  1.63  1.205
rect poly       1.575 0.50   1.725 1.355
rect poly       1.61  1.085  1.94  1.355

# strip gates g1 to g6; M8 (g3, g4) is closed by a loop under the strip
foreach {x1 x2 bottom top} {
    0.14 0.29 1.77 3.68
    0.57 0.72 1.77 4.01
    1.00 1.15 1.62 4.01
    1.43 1.58 1.62 3.53
    1.86 2.01 1.77 4.01
    2.29 2.44 1.77 3.68
} {
    rect poly $x1 $bottom $x2 $top
}
rect poly       1.00  1.62   1.58  1.77

# QB joins g1, g2, g3 and M3; Q joins g5, g6 and M4
rect poly       0.14  3.53   0.72  3.68
rect poly       0.695 3.74   1.025 4.01
rect poly       0.65  4.01   1.15  4.90
rect poly       1.86  3.53   2.44  3.68
rect poly       1.555 3.74   1.885 4.01
rect poly       1.43  4.01   1.93  4.90

# low-threshold gates
rect nfetlvt    1.08  1.055  1.50  1.205
foreach x1 {0.14 0.57 1.00 1.43 1.86 2.29} {
    rect nfetlvt $x1 1.90 [expr {$x1 + 0.15}] 3.40
}

# ---------------------------------------------------------------- contacts
# edge drains WBL, VDDA and WBLB, then Q, A, RBL and QB
cut ndc         0.40  0.0
cut ndc         1.29  0.0
cut ndc         2.18  0.0
cut ndc         0.40  0.43
cut ndc         1.29  0.845
cut ndc         1.29  1.345
cut ndc         2.18  0.43

# strip: VG, Q, VG, A, VG, QB, VG in four rows
foreach x {0.0 0.43 0.86 1.29 1.72 2.15 2.58} {
    foreach y {2.14 2.48 2.82 3.16} {
        cut ndc $x $y
    }
}

cut pdc         0.51  4.56
cut pdc         1.29  4.56
cut pdc         2.07  4.56

cut psc         0.0   1.315
foreach x {0.205 0.565 0.925 1.285 1.645 2.005 2.365} {
    cut nsc $x 5.185
}

cut pc          0.0   0.85
cut pc          2.58  0.85
cut pc          1.775 1.22
cut pc          0.86  3.875
cut pc          1.72  3.875

# ---------------------------------------------------------------- local interconnect
# edge drains
rect li         0.235 -0.085 0.565 0.085
rect li         2.015 -0.085 2.345 0.085
rect li         0.815 -0.085 1.455 0.085

# Q: M5 source, M1 drain, M3 drain
rect li         0.315 0.265  0.485 0.595
rect li         0.345 0.265  0.515 4.645
rect li         0.345 4.475  0.675 4.645

# QB: M6 source, M2 drain, M4 drain
rect li         2.095 0.265  2.265 0.595
rect li         2.065 0.265  2.235 4.645
rect li         1.905 4.475  2.235 4.645

# A: around the RBL contact into the strip
rect li         0.785 0.76   1.455 0.93
rect li         0.785 0.76   0.955 1.77
rect li         0.785 1.60   1.375 1.77
rect li         1.205 1.60   1.375 3.325
rect li         1.125 1.17   1.455 1.43

# VG strips
foreach x {0.0 0.86 1.72 2.58} {
    rect li [expr {$x - 0.085}] 1.975 [expr {$x + 0.085}] 3.325
}

# taps, PMOS source and word-line contacts
rect li        -0.165 1.23   0.165 1.40
rect li         0.0   5.10   2.58  5.27
rect li         1.125 4.475  1.455 4.645
rect li         1.205 4.475  1.375 5.27
rect li        -0.165 0.765  0.165 0.935
rect li         2.415 0.765  2.745 0.935
rect li         1.69  1.055  1.86  1.785

# cross-coupling: QB crosses in li, Q in metal1
rect li         0.695 3.79   1.025 4.30
rect li         0.695 4.13   2.235 4.30
rect li         1.555 3.79   1.885 3.96

# ---------------------------------------------------------------- metal1
# edge drains, RBL, p-tap and word lines
cut mcon        0.40  0.0
cut mcon        0.90  0.0
cut mcon        2.18  0.0
cut mcon        1.29  1.255
cut mcon        0.0   1.315
cut mcon        0.0   0.85
cut mcon        2.58  0.85
cut mcon        1.775 1.70

# Q strap: from the Q column to the contact on the g5, g6, M4 gates
cut mcon        0.43  3.875
cut mcon        1.72  3.875

# VG and VDDA rails
foreach x {0.0 0.86 1.72 2.58} {
    cut mcon $x 2.705
    cut mcon $x 3.065
}
foreach x {0.205 0.565 0.925 1.285 1.645 2.005 2.365} {
    cut mcon $x 5.185
}

rect m1         0.24  -0.145 0.56  0.145
rect m1         0.74  -0.145 1.06  0.145
rect m1         2.02  -0.145 2.34  0.145
rect m1         1.13  1.125  1.45  1.385
rect m1        -0.16  1.185  0.16  1.445
rect m1         0.285 3.76   1.865 3.99

# rails across the row
rect m1        -0.16  0.735  2.74  0.965
rect m1        -0.16  1.585  2.74  1.815
rect m1        -0.16  2.02   2.74  2.30
rect m1        -0.16  2.44   2.74  3.30
rect m1        -0.16  5.04   2.74  5.33

# ---------------------------------------------------------------- metal2
rect via1       0.27  -0.13  0.53  0.13
rect via1       0.77  -0.13  1.03  0.13
rect via1       2.05  -0.13  2.31  0.13
rect via1       1.16  1.125  1.42  1.385
rect via1      -0.13  1.185  0.13  1.445
rect via1      -0.13  2.03   0.13  2.29
rect via1       0.77  5.055  1.03  5.315

# bitlines and the column's supply straps
rect m2        -0.07  0.0    0.07  $height
rect m2         0.33  0.0    0.47  $height
rect m2         0.83  0.0    0.97  $height
rect m2         1.22  0.0    1.36  $height
rect m2         2.11  0.0    2.25  $height
rect m2         0.27  -0.16  0.53  0.16
rect m2         0.77  -0.16  1.03  0.16
rect m2         2.05  -0.16  2.31  0.16
rect m2         1.16  1.095  1.42  1.415
rect m2        -0.13  1.155  0.13  1.475
rect m2        -0.13  2.00   0.13  2.32
rect m2         0.77  5.025  1.03  5.345

# ---------------------------------------------------------------- ports
pin WWL   metal1 1  1.0   0.735 1.3   0.965
pin RWL   metal1 2  0.4   1.585 0.7   1.815
pin WBL   metal2 3  0.33  3.5   0.47  3.8
pin WBLB  metal2 4  2.11  3.5   2.25  3.8
pin RBL   metal2 5  1.22  3.5   1.36  3.8
pin VG    metal1 6  1.0   2.6   1.3   3.1
pin VDDA  metal1 7  1.6   5.04  1.9   5.33
pin VSS   metal1 8  1.0   2.02  1.3   2.30

cellname filepath critail_bitcell build/layout
save
quit -noprompt
