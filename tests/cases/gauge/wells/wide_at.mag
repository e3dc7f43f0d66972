magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 6038 854
<< properties >>
string FIXED_BBOX 0 0 6000 816
string LEFclass CORE
<< end >>
