magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 130 500
rect 0 500 91 600
rect -38 600 130 854
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE
<< end >>
