magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 357 63 391
<< metal1 >>
rect 0 -48 184 48
rect 0 768 184 864
<< labels >>
rlabel locali 29 357 63 391 0 A
port 1 nsew signal input
rlabel metal1 0 -48 184 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 768 184 864 0 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 816
<< end >>
