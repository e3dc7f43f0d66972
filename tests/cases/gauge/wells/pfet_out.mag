magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 130 854
<< pmos >>
rect 30 300 60 420
<< pmoshvt >>
rect 30 100 60 200
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE
<< end >>
