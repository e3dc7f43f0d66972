magic
tech sky130A
magscale 1 2
timestamp 0
use ag12t_tap_1 taps
timestamp 0
array 0 1 3000 0 0 0
transform 1 0 0 0 1 0
box 0 0 92 816
<< end >>
