magic
tech sky130A
magscale 1 2
timestamp 0
use ag12t_tap_1 tap_left
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 816
use ndiff_far far
timestamp 0
transform 1 0 3130 0 1 0
box 0 0 184 816
use ndiff_far near
timestamp 0
transform 1 0 2946 0 1 0
box 0 0 184 816
<< end >>
