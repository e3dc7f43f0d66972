magic
tech sky130A
magscale 1 4
timestamp 0
<< checkpaint >>
rect -2520 4228 3072 4248
rect -2596 -1760 3148 4228
rect -2520 -2616 3072 -1760
<< nwell >>
rect -76 760 628 1708
<< pwell >>
rect 0 0 552 760
<< nmos >>
rect 246 140 306 400
<< pmoshvt >>
rect 246 832 306 1272
<< ndiff >>
rect 140 372 246 400
rect 140 304 156 372
rect 224 304 246 372
rect 140 236 246 304
rect 140 168 156 236
rect 224 168 246 236
rect 140 140 246 168
rect 306 372 412 400
rect 306 304 328 372
rect 396 304 412 372
rect 306 236 412 304
rect 306 168 328 236
rect 396 168 412 236
rect 306 140 412 168
<< pdiff >>
rect 140 1222 246 1272
rect 140 1154 156 1222
rect 224 1154 246 1222
rect 140 1086 246 1154
rect 140 1018 156 1086
rect 224 1018 246 1086
rect 140 950 246 1018
rect 140 882 156 950
rect 224 882 246 950
rect 140 832 246 882
rect 306 1222 412 1272
rect 306 1154 328 1222
rect 396 1154 412 1222
rect 306 1086 412 1154
rect 306 1018 328 1086
rect 396 1018 412 1086
rect 306 950 412 1018
rect 306 882 328 950
rect 396 882 412 950
rect 306 832 412 882
<< ndiffc >>
rect 156 304 224 372
rect 156 168 224 236
rect 328 304 396 372
rect 328 168 396 236
<< pdiffc >>
rect 156 1154 224 1222
rect 156 1018 224 1086
rect 156 882 224 950
rect 328 1154 396 1222
rect 328 1018 396 1086
rect 328 882 396 950
<< poly >>
rect 246 1272 306 1324
rect 246 666 306 832
rect 72 646 306 666
rect 72 578 104 646
rect 172 578 306 646
rect 72 558 306 578
rect 246 400 306 558
rect 246 88 306 140
<< polycont >>
rect 104 578 172 646
<< locali >>
rect 0 1598 58 1666
rect 126 1598 242 1666
rect 310 1598 426 1666
rect 494 1598 552 1666
rect 124 1222 256 1598
rect 124 1154 156 1222
rect 224 1154 256 1222
rect 124 1086 256 1154
rect 124 1018 156 1086
rect 224 1018 256 1086
rect 124 950 256 1018
rect 124 882 156 950
rect 224 882 256 950
rect 124 856 256 882
rect 328 1222 494 1280
rect 396 1154 494 1222
rect 328 1086 494 1154
rect 396 1018 494 1086
rect 328 950 494 1018
rect 396 882 494 950
rect 58 646 172 782
rect 58 578 104 646
rect 58 546 172 578
rect 156 372 224 408
rect 156 236 224 304
rect 156 34 224 168
rect 328 372 494 882
rect 396 304 494 372
rect 328 236 494 304
rect 396 168 494 236
rect 328 132 494 168
rect 0 -34 58 34
rect 126 -34 242 34
rect 310 -34 426 34
rect 494 -34 552 34
<< viali >>
rect 58 1598 126 1666
rect 242 1598 310 1666
rect 426 1598 494 1666
rect 58 -34 126 34
rect 242 -34 310 34
rect 426 -34 494 34
<< metal1 >>
rect 0 1666 552 1728
rect 0 1598 58 1666
rect 126 1598 242 1666
rect 310 1598 426 1666
rect 494 1598 552 1666
rect 0 1536 552 1598
rect 0 34 552 96
rect 0 -34 58 34
rect 126 -34 242 34
rect 310 -34 426 34
rect 494 -34 552 34
rect 0 -96 552 -34
<< labels >>
rlabel locali 58 546 172 782 0 A
port 1 nsew signal input
rlabel locali 328 546 494 782 0 Y
port 2 nsew signal output
rlabel metal1 0 -96 552 96 0 VGND
port 3 nsew ground bidirectional abutment
rlabel pwell 0 120 40 160 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 0 1440 40 1480 0 VPB
port 5 nsew power bidirectional
rlabel metal1 0 1536 552 1728 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 1632
string LEFclass CORE
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 552 760
string MASKHINTS_PSDM 0 760 552 1632
string MASKHINTS_HVTP 0 760 552 1632
<< end >>
