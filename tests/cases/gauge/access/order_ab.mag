magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 121 221 155 408
rect 29 289 63 408
<< metal1 >>
rect 0 -48 184 48
rect 0 768 184 864
<< labels >>
rlabel locali 29 289 63 408 0 A
port 1 nsew signal input
rlabel locali 121 221 155 408 0 B
port 2 nsew signal input
rlabel metal1 0 -48 184 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 0 768 184 864 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 816
<< end >>
