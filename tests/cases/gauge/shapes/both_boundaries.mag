magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 273 86 391
<< prBoundary >>
rect 0 0 552 816
<< properties >>
string FIXED_BBOX 0 0 276 816
<< end >>
