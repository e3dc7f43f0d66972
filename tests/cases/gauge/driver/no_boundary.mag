magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 34 100
rect 100 0 134 100
<< labels >>
flabel locali 0 40 34 60 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
<< end >>
