# ============================================================================
# critail_sense.tcl    painted RBL precharge, skewed inverter and latch
# ============================================================================
# Coordinates are in um. The stage is 2.58 wide, hangs below y = 0, where
# the column's row 0 starts, and ends at y = -14.62. From the top: the VDDA
# well with the precharge pair, the p-well with the long inverter nfet and
# the clocked nfets, the VDD well with the other pfets, and the p-well of
# the feedback and output nfets. Series pairs share their inner node, and
# the LE, LEB and dout_b gates are each one poly line through both wells.

drc off
cellname rename (UNNAMED) critail_sense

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

# via1 with its metal1 and metal2 pads, centred at (x, y)
proc via {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- wells and taps
rect nwell     -0.18  -2.00   2.76  -0.50
rect nwell     -0.18  -12.29  2.76  -7.805
rect nsubdiff   0.0   -0.97   2.58  -0.68
rect nsubdiff   1.30  -9.90   2.38  -9.61
rect psubdiff   1.62  -2.63   2.03  -2.34
rect psubdiff   0.0   -14.60  2.58  -14.31

foreach x {0.205 0.565 0.925 1.285 1.645 2.005 2.365} {
    cut nsc $x -0.825
    cut psc $x -14.455
}
foreach x {1.52 2.16} {
    cut nsc $x -9.755
}
cut psc         1.825 -2.485

# ---------------------------------------------------------------- precharge
# two fingers of W 0.5 on one RBL drain
rect pdiff      0.715 -1.74   1.865 -1.24
rect poly       1.00  -1.87   1.15  -1.11
rect poly       1.43  -1.87   1.58  -1.11
rect poly       1.00  -2.02   1.58  -1.87
rect poly       1.125 -2.195  1.455 -1.925
cut pdc         0.86  -1.49
cut pdc         1.29  -1.49
cut pdc         1.72  -1.49
cut pc          1.29  -2.06

# ---------------------------------------------------------------- skewed inverter
# nfet W 0.42 L 4, VSS at the top, sense_out at the bottom
rect ndiff      0.20  -6.91   0.62  -2.34
rect poly       0.07  -6.625  0.75  -2.625
rect poly       0.07  -3.07   1.07  -2.74
cut ndc         0.41  -2.485
cut ndc         0.41  -6.77
cut pc          0.935 -2.905

# pfet W 2 with sense_out on the left
rect pdiff      0.20  -9.985  0.92  -7.985
rect poly       0.485 -10.14  0.635 -7.855
rect poly       0.485 -10.47  0.82  -10.14
foreach y {-8.14 -8.48 -8.82 -9.16 -9.50 -9.84} {
    cut pdc 0.345 $y
    cut pdc 0.775 $y
}
cut pc          0.685 -10.305

# ---------------------------------------------------------------- latch and driver
# right column x 1.3 to 2.38: supply, gate A, inner node, gate B, dout_b;
# from the top clocked nfets, feedback pfets, clocked pfets, feedback nfets
rect ndiff      1.30  -7.465  2.38  -7.045
rect pdiff      1.30  -8.48   2.38  -8.06
rect pdiff      1.30  -11.975 2.38  -11.135
rect ndiff      1.30  -13.78  2.38  -13.36

# left column: output pair, DOUT on the left
rect pdiff      0.20  -12.11  0.92  -10.81
rect ndiff      0.20  -13.61  0.92  -12.96

# gate A: sense_out (clocked nfet), DOUT (feedback pfet), sense_out (clocked
# pfet), DOUT (feedback nfet)
rect poly       1.585 -7.595  1.735 -6.635
rect poly       1.40  -6.905  1.73  -6.635
rect poly       1.585 -8.935  1.735 -7.93
rect poly       1.40  -8.935  1.73  -8.665
rect poly       1.585 -12.105 1.735 -10.68
rect poly       1.40  -10.95  1.73  -10.68
rect poly       1.585 -13.91  1.735 -12.95
rect poly       1.40  -13.22  1.73  -12.95

# gate B: LE through the first well edge, LEB through the second
rect poly       1.945 -8.61   2.095 -6.915
rect poly       1.95  -7.875  2.28  -7.605
rect poly       1.945 -13.91  2.095 -11.005
rect poly       1.95  -12.43  2.28  -12.16

# output driver gate dout_b
rect poly       0.485 -13.74  0.635 -10.68
rect poly       0.55  -12.85  0.82  -12.52

foreach {type y} {ndc -7.255 pdc -8.27 ndc -13.57} {
    cut $type 1.445 $y
    cut $type 2.235 $y
}
foreach y {-11.385 -11.725} {
    cut pdc 1.445 $y
    cut pdc 2.235 $y
}
foreach y {-11.40 -11.74} {
    cut pdc 0.345 $y
    cut pdc 0.775 $y
}
cut ndc         0.345 -13.285
cut ndc         0.775 -13.285

cut pc          1.565 -6.77
cut pc          1.565 -8.80
cut pc          1.565 -10.815
cut pc          1.565 -13.085
cut pc          2.115 -7.74
cut pc          2.115 -12.295
cut pc          0.685 -12.685

# ---------------------------------------------------------------- local interconnect
rect li         0.0   -0.91   2.58  -0.74
rect li         0.775 -1.655  0.945 -0.74
rect li         1.635 -1.655  1.805 -0.74
rect li         1.205 -1.655  1.375 -1.325
rect li         1.125 -2.145  1.455 -1.975

rect li         0.245 -2.57   0.575 -2.40
rect li         1.66  -2.57   1.99  -2.40
rect li         0.77  -2.99   1.375 -2.82

# sense_out: inverter drains, both sense_out gates
rect li         0.245 -6.855  1.73  -6.685
rect li         0.26  -10.90  0.43  -6.685
rect li         0.26  -10.90  1.73  -10.73
rect li         0.61  -9.925  0.94  -8.055
rect li         0.60  -10.47  0.77  -10.14
rect li         0.60  -10.39  1.375 -10.22

# right column supplies and dout_b
rect li         1.28  -7.34   1.61  -7.17
rect li         2.15  -7.42   2.32  -6.615
rect li         1.95  -7.825  2.28  -7.655
rect li         1.36  -8.435  1.53  -8.105
rect li         2.15  -8.965  2.32  -8.105
rect li         1.40  -8.885  1.73  -8.715
rect li         1.30  -9.84   2.38  -9.67
rect li         1.36  -11.89  1.53  -11.22
rect li         2.15  -11.89  2.32  -10.65
rect li         1.95  -12.38  2.28  -12.21
rect li         1.40  -13.17  1.73  -13.0
rect li         1.36  -14.07  1.53  -13.405
rect li         2.15  -13.735 2.32  -13.405

# left column output pair and taps
rect li         0.26  -11.905 0.43  -11.085
rect li         0.69  -11.905 0.86  -11.235
rect li         0.60  -12.85  0.77  -12.52
rect li         0.26  -13.45  0.43  -13.0
rect li         0.69  -14.07  0.86  -13.12
rect li         0.0   -14.54  2.58  -14.37

# ---------------------------------------------------------------- metal1
# taps, sources and gate contacts
foreach x {0.205 0.565 0.925 1.285 1.645 2.005 2.365} {
    cut mcon $x -0.825
    cut mcon $x -14.455
}
foreach x {1.52 2.16} {
    cut mcon $x -9.755
}
cut mcon        1.29  -2.06
cut mcon        0.41  -2.485
cut mcon        1.825 -2.485
cut mcon        1.445 -7.255
cut mcon        2.115 -7.74
cut mcon        1.445 -8.27
cut mcon        0.775 -8.27
cut mcon        0.775 -9.755
cut mcon        1.565 -8.80
cut mcon        1.445 -11.59
cut mcon        0.775 -11.59
cut mcon        2.115 -12.295
cut mcon        1.565 -13.085
cut mcon        0.345 -13.085
cut mcon        1.445 -13.985
cut mcon        0.775 -13.985

# rails across the row
rect m1        -0.16  -0.97   2.74  -0.68
rect m1        -0.16  -2.175  2.74  -1.945
rect m1        -0.16  -2.615  2.74  -2.355
rect m1        -0.16  -7.87   2.74  -7.61
rect m1        -0.16  -8.40   2.74  -8.14
rect m1        -0.16  -9.885  2.74  -9.625
rect m1        -0.16  -11.72  2.74  -11.46
rect m1        -0.16  -12.41  2.74  -12.18
rect m1        -0.16  -14.62  2.74  -13.87

# local metal1: clocked nfet source to the VSS strap, DOUT to its track
rect m1        -0.16  -7.385  1.61  -7.125
rect m1         0.21  -8.93   1.73  -8.67
rect m1         0.185 -13.25  1.73  -12.955

# ---------------------------------------------------------------- metal2
# tracks: VSS 0, DOUT 0.345, VDDA 0.9, RBL 1.29, VDD 1.79, dout_b 2.235
via 1.29  -1.49
via 1.29  -2.905
via 1.29  -10.305
via 0.685 -12.685
via 2.235 -6.78
via 2.235 -8.80
via 2.235 -10.815
via 2.235 -13.57
via 0.345 -8.80
via 0.345 -11.17
via 0.345 -13.35
# contacts under the vias
foreach {x y} {1.29 -1.49 1.29 -2.905 1.29 -10.305 0.685 -12.685 2.235 -6.78
               2.235 -8.80 2.235 -10.815 2.235 -13.57 0.345 -11.17} {
    cut mcon $x $y
}

# supply straps onto the rails
rect via1       0.77  -0.955  1.03  -0.695
rect m2         0.77  -0.985  1.03  -0.665
foreach y {-2.485 -7.255 -14.245} {
    rect via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
    rect m2   -0.13 [expr {$y - 0.16}] 0.13 [expr {$y + 0.16}]
}
foreach y {-8.27 -9.755 -11.59} {
    rect via1 1.66 [expr {$y - 0.13}] 1.92 [expr {$y + 0.13}]
    rect m2   1.66 [expr {$y - 0.16}] 1.92 [expr {$y + 0.16}]
}

rect m2        -0.07  -14.62  0.07   0.0
rect m2         0.83  -0.985  0.97   0.0
rect m2         1.22  -10.47  1.36   0.0
rect m2         0.275 -14.62  0.415 -8.80
rect m2         1.72  -11.59  1.86  -8.27
rect m2         2.165 -13.57  2.305 -6.78
rect m2         0.555 -12.845 2.305 -12.525

# ---------------------------------------------------------------- ports
pin RBL   metal2 1  1.22  -4.0   1.36  -3.7
pin PCHB  metal1 2  0.2   -2.175 0.5   -1.945
pin LE    metal1 3  0.2   -7.87  0.5   -7.61
pin LEB   metal1 4  0.2   -12.41 0.5   -12.18
pin DOUT  metal2 5  0.275 -14.5  0.415 -14.2
pin VDDA  metal1 6  1.6   -0.97  1.9   -0.68
pin VDD   metal1 7  0.2   -8.40  0.5   -8.14
pin VSS   metal1 8  1.0   -2.615 1.3   -2.355

cellname filepath critail_sense build/layout
save
quit -noprompt
