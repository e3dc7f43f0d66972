magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 130 854
<< nmos >>
rect 30 400 60 500
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE
<< end >>
