magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 273 86 391
<< prBoundary >>
rect 138 0 276 816
rect 0 0 138 816
<< end >>
