magik
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 273 86 391
<< properties >>
string FIXED_BBOX 0 0 276 816
<< end >>
