magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 273 86 391
use no_such_cell no_such_cell_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 276 816
<< properties >>
string FIXED_BBOX 0 0 276 816
<< end >>
