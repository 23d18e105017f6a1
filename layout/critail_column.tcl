# ============================================================================
# critail_column.tcl    16 bit cells and the sense stage of one column
# ============================================================================
# Row 0 sits on the sense stage at y = 0 and row 15 at the top. Odd rows are
# mirrored, so rows 2k+1 and 2k+2 share their WBL, WBLB and M7 VDDA drains
# and rows 2k and 2k+1 share their n-well and tap.

drc off
addpath build/layout
cellname rename (UNNAMED) critail_column

set rows   16
set height 5.185

proc pin {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ---------------------------------------------------------------- cells
box 0um 0um 0um 0um
getcell critail_sense child 0 0 parent 0 0
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        set top [expr {($row + 1) * $height}]
        getcell critail_bitcell v child 0 0 parent 0 ${top}um
    } else {
        set bottom [expr {$row * $height}]
        getcell critail_bitcell child 0 0 parent 0 ${bottom}um
    }
}

# ---------------------------------------------------------------- ports
# order of the .subckt line: WBL WBLB PCHB LE LEB DOUT WWL* RWL* VG* VDDA VDD VSS
set top [expr {$rows * $height}]
pin WBL   metal2 1  0.33  [expr {$top - 1.0}] 0.47  [expr {$top - 0.7}]
pin WBLB  metal2 2  2.11  [expr {$top - 1.0}] 2.25  [expr {$top - 0.7}]
pin PCHB  metal1 3  0.2   -2.175 0.5   -1.945
pin LE    metal1 4  0.2   -7.87  0.5   -7.61
pin LEB   metal1 5  0.2   -12.41 0.5   -12.18
pin DOUT  metal2 6  0.275 -14.5  0.415 -14.2

# row rails in the cell's own coordinates
foreach {name low high offset} {WWL 0.735 0.965 7 RWL 1.585 1.815 23 VG 2.44 3.30 39} {
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2} {
            set y1 [expr {($row + 1) * $height - $high}]
            set y2 [expr {($row + 1) * $height - $low}]
        } else {
            set y1 [expr {$row * $height + $low}]
            set y2 [expr {$row * $height + $high}]
        }
        pin $name$row metal1 [expr {$offset + $row}] 1.0 $y1 1.3 $y2
    }
}

pin VDDA  metal1 55 1.6   5.04   1.9   5.33
pin VDD   metal1 56 0.2   -8.40  0.5   -8.14
pin VSS   metal1 57 1.0   -2.615 1.3   -2.355

# the read bitline is no port, but benches probe it
pin RBL   metal2 0  1.22  -4.0   1.36  -3.7

cellname filepath critail_column build/layout
save
gds write build/layout/critail_column.gds
quit -noprompt
