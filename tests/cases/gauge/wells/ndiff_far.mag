magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 222 854
<< ndiff >>
rect 60 145 119 165
<< properties >>
string FIXED_BBOX 0 0 184 816
string LEFclass CORE
<< end >>
