# metal1 across the middle of the cell, which joins the body tap to the ring tap
select top cell
lassign [box values] x0 y0 x1 y1
set middle [expr {($y0 + $y1) / 2}]
box $x0 [expr {$middle - 20}] $x1 [expr {$middle + 20}]
paint m1
