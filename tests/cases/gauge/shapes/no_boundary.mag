magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 273 86 391
<< labels >>
rlabel locali 29 273 86 391 0 A
port 1 nsew signal input
<< end >>
