magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 30 274 86 392
<< labels >>
rlabel locali 30 274 86 392 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 276 816
string MASKHINTS_NSDM 0 0 276 380
<< end >>
