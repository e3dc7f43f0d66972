magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 381 130 854
rect -38 380 40 381
rect 60 380 130 381
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE
<< end >>
