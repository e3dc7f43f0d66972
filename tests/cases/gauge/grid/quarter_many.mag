magic
tech sky130A
magscale 1 4
timestamp 0
<< locali >>
rect 58 140 173 783
<< metal1 >>
rect 0 -96 552 96
rect 0 1536 552 1728
rect 301 400 341 500
<< labels >>
rlabel locali 58 140 172 782 0 A
port 1 nsew signal input
rlabel metal1 0 -96 552 96 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 1536 552 1728 0 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 1632
<< end >>
