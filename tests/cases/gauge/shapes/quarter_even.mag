magic
tech sky130A
magscale 1 4
timestamp 0
<< locali >>
rect 100 200 300 400
<< labels >>
rlabel locali 100 200 300 400 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 552 1632
<< end >>
