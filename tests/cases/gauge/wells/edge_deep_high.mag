magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 222 450
rect -38 450 170 550
rect -38 550 222 650
rect -38 650 150 750
rect -38 750 222 854
<< properties >>
string FIXED_BBOX 0 0 184 816
string LEFclass CORE
<< end >>
