magic
tech sky130A
magscale 1 4
timestamp 0
<< locali >>
rect 100 200 301 400
use half_even half_even_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 276 816
<< properties >>
string FIXED_BBOX 0 0 552 1632
<< end >>
