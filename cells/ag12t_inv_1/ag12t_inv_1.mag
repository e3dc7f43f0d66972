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
rect 123 70 153 190
<< pmoshvt >>
rect 123 416 153 586
<< ndiff >>
rect 70 147 123 190
rect 70 113 78 147
rect 112 113 123 147
rect 70 70 123 113
rect 153 147 206 190
rect 153 113 164 147
rect 198 113 206 147
rect 153 70 206 113
<< pdiff >>
rect 70 552 123 586
rect 70 518 78 552
rect 112 518 123 552
rect 70 484 123 518
rect 70 450 78 484
rect 112 450 123 484
rect 70 416 123 450
rect 153 552 206 586
rect 153 518 164 552
rect 198 518 206 552
rect 153 484 206 518
rect 153 450 164 484
rect 198 450 206 484
rect 153 416 206 450
<< ndiffc >>
rect 78 113 112 147
rect 164 113 198 147
<< pdiffc >>
rect 78 518 112 552
rect 78 450 112 484
rect 164 518 198 552
rect 164 450 198 484
<< poly >>
rect 123 586 153 612
rect 123 333 153 416
rect 36 323 153 333
rect 36 289 52 323
rect 86 289 153 323
rect 36 279 153 289
rect 123 190 153 279
rect 123 44 153 70
<< polycont >>
rect 52 289 86 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 62 552 128 799
rect 62 518 78 552
rect 112 518 128 552
rect 62 484 128 518
rect 62 450 78 484
rect 112 450 128 484
rect 62 428 128 450
rect 164 552 247 590
rect 198 518 247 552
rect 164 484 247 518
rect 198 450 247 484
rect 29 323 86 391
rect 29 289 52 323
rect 29 273 86 289
rect 78 147 112 194
rect 78 17 112 113
rect 164 147 247 450
rect 198 113 247 147
rect 164 66 247 113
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
