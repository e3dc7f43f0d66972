magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 71 86 392
<< metal1 >>
rect 0 -47 276 49
rect 0 769 276 865
<< labels >>
rlabel locali 29 71 86 392 0 A
port 1 nsew signal input
rlabel metal1 0 -47 276 49 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 769 276 865 0 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 1 276 817
<< end >>
