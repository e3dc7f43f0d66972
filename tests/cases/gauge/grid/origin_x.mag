magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 30 70 87 391
<< metal1 >>
rect 1 -48 277 48
rect 1 768 277 864
<< labels >>
rlabel locali 30 70 87 391 0 A
port 1 nsew signal input
rlabel metal1 1 -48 277 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 1 768 277 864 0 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 1 0 277 816
<< end >>
