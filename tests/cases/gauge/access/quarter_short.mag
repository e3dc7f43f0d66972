magic
tech sky130A
magscale 1 4
timestamp 0
<< locali >>
rect 58 680 126 816
<< metal1 >>
rect 0 -96 368 96
rect 193 680 300 816
rect 0 1536 368 1728
<< labels >>
rlabel locali 58 680 126 816 0 A
port 1 nsew signal input
rlabel metal1 0 -96 368 96 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 1536 368 1728 0 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 368 1632
<< end >>
