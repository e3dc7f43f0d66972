magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2114 1536 2124
rect -1298 -880 1574 2114
rect -1260 -1308 1536 -880
<< nwell >>
rect -38 380 314 854
<< pwell >>
rect 0 0 276 380
<< nmos >>
rect 123 70 153 200
<< pmoshvt >>
rect 123 416 153 636
<< ndiff >>
rect 70 186 123 200
rect 70 152 78 186
rect 112 152 123 186
rect 70 118 123 152
rect 70 84 78 118
rect 112 84 123 118
rect 70 70 123 84
rect 153 186 206 200
rect 153 152 164 186
rect 198 152 206 186
rect 153 118 206 152
rect 153 84 164 118
rect 198 84 206 118
rect 153 70 206 84
<< pdiff >>
rect 70 611 123 636
rect 70 577 78 611
rect 112 577 123 611
rect 70 543 123 577
rect 70 509 78 543
rect 112 509 123 543
rect 70 475 123 509
rect 70 441 78 475
rect 112 441 123 475
rect 70 416 123 441
rect 153 611 206 636
rect 153 577 164 611
rect 198 577 206 611
rect 153 543 206 577
rect 153 509 164 543
rect 198 509 206 543
rect 153 475 206 509
rect 153 441 164 475
rect 198 441 206 475
rect 153 416 206 441
<< ndiffc >>
rect 78 152 112 186
rect 78 84 112 118
rect 164 152 198 186
rect 164 84 198 118
<< pdiffc >>
rect 78 577 112 611
rect 78 509 112 543
rect 78 441 112 475
rect 164 577 198 611
rect 164 509 198 543
rect 164 441 198 475
<< poly >>
rect 123 636 153 662
rect 123 333 153 416
rect 36 323 153 333
rect 36 289 52 323
rect 86 289 153 323
rect 36 279 153 289
rect 123 200 153 279
rect 123 44 153 70
<< polycont >>
rect 52 289 86 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 62 611 128 799
rect 62 577 78 611
rect 112 577 128 611
rect 62 543 128 577
rect 62 509 78 543
rect 112 509 128 543
rect 62 475 128 509
rect 62 441 78 475
rect 112 441 128 475
rect 62 428 128 441
rect 164 611 247 640
rect 198 577 247 611
rect 164 543 247 577
rect 198 509 247 543
rect 164 475 247 509
rect 198 441 247 475
rect 29 323 86 391
rect 29 289 52 323
rect 29 273 86 289
rect 78 186 112 204
rect 78 118 112 152
rect 78 17 112 84
rect 164 186 247 441
rect 198 152 247 186
rect 164 118 247 152
rect 198 84 247 118
rect 164 66 247 84
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 833 276 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 0 768 276 799
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali 29 273 86 391 0 A
port 1 nsew signal input
rlabel locali 164 273 247 391 0 Y
port 2 nsew signal output
rlabel metal1 0 -48 276 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel pwell 0 60 20 80 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 0 720 20 740 0 VPB
port 5 nsew power bidirectional
rlabel metal1 0 768 276 864 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 816
string generator cells/ag12t_inv_1/ag12t_inv_1.tcl
string LEFclass CORE
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 276 380
string MASKHINTS_PSDM 0 380 276 816
string MASKHINTS_HVTP 0 380 276 816
<< end >>
