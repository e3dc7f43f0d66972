magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2114 2456 2124
rect -1298 -880 2494 2114
rect -1260 -1308 2456 -880
<< nwell >>
rect -38 380 1234 854
<< pwell >>
rect 0 0 1196 380
<< nmos >>
rect 129 70 159 154
rect 215 70 245 154
rect 351 70 381 154
rect 487 70 517 154
rect 573 70 603 154
rect 659 70 689 154
rect 849 70 879 154
rect 935 70 965 154
rect 1030 70 1060 200
<< pmoshvt >>
rect 129 676 159 760
rect 215 676 245 760
rect 351 676 381 760
rect 487 676 517 760
rect 573 676 603 760
rect 659 676 689 760
rect 849 676 879 760
rect 935 676 965 760
rect 1030 580 1060 760
<< ndiff >>
rect 980 154 1030 200
rect 76 129 129 154
rect 76 95 84 129
rect 118 95 129 129
rect 76 70 129 95
rect 159 129 215 154
rect 159 95 170 129
rect 204 95 215 129
rect 159 70 215 95
rect 245 129 351 154
rect 245 95 281 129
rect 315 95 351 129
rect 245 70 351 95
rect 381 129 487 154
rect 381 95 417 129
rect 451 95 487 129
rect 381 70 487 95
rect 517 70 573 154
rect 603 129 659 154
rect 603 95 614 129
rect 648 95 659 129
rect 603 70 659 95
rect 689 129 742 154
rect 689 95 700 129
rect 734 95 742 129
rect 689 70 742 95
rect 796 129 849 154
rect 796 95 804 129
rect 838 95 849 129
rect 796 70 849 95
rect 879 70 935 154
rect 965 129 1030 154
rect 965 95 981 129
rect 1015 95 1030 129
rect 965 70 1030 95
rect 1060 186 1113 200
rect 1060 152 1071 186
rect 1105 152 1113 186
rect 1060 118 1113 152
rect 1060 84 1071 118
rect 1105 84 1113 118
rect 1060 70 1113 84
<< pdiff >>
rect 76 735 129 760
rect 76 701 84 735
rect 118 701 129 735
rect 76 676 129 701
rect 159 735 215 760
rect 159 701 170 735
rect 204 701 215 735
rect 159 676 215 701
rect 245 735 351 760
rect 245 701 281 735
rect 315 701 351 735
rect 245 676 351 701
rect 381 735 487 760
rect 381 701 417 735
rect 451 701 487 735
rect 381 676 487 701
rect 517 676 573 760
rect 603 735 659 760
rect 603 701 614 735
rect 648 701 659 735
rect 603 676 659 701
rect 689 735 742 760
rect 689 701 700 735
rect 734 701 742 735
rect 689 676 742 701
rect 796 735 849 760
rect 796 701 804 735
rect 838 701 849 735
rect 796 676 849 701
rect 879 735 935 760
rect 879 701 890 735
rect 924 701 935 735
rect 879 676 935 701
rect 965 735 1030 760
rect 965 701 981 735
rect 1015 701 1030 735
rect 965 676 1030 701
rect 980 580 1030 676
rect 1060 746 1113 760
rect 1060 712 1071 746
rect 1105 712 1113 746
rect 1060 678 1113 712
rect 1060 644 1071 678
rect 1105 644 1113 678
rect 1060 580 1113 644
<< ndiffc >>
rect 84 95 118 129
rect 170 95 204 129
rect 281 95 315 129
rect 417 95 451 129
rect 614 95 648 129
rect 700 95 734 129
rect 804 95 838 129
rect 981 95 1015 129
rect 1071 152 1105 186
rect 1071 84 1105 118
<< pdiffc >>
rect 84 701 118 735
rect 170 701 204 735
rect 281 701 315 735
rect 417 701 451 735
rect 614 701 648 735
rect 700 701 734 735
rect 804 701 838 735
rect 890 701 924 735
rect 981 701 1015 735
rect 1071 712 1105 746
rect 1071 644 1105 678
<< poly >>
rect 129 760 159 786
rect 215 760 245 786
rect 351 760 381 786
rect 487 760 517 786
rect 573 760 603 786
rect 659 760 689 786
rect 849 760 879 786
rect 935 760 965 786
rect 1030 760 1060 786
rect 129 390 159 676
rect 215 498 245 676
rect 203 482 257 498
rect 203 448 213 482
rect 247 448 257 482
rect 203 432 257 448
rect 117 374 171 390
rect 117 340 127 374
rect 161 340 171 374
rect 117 324 171 340
rect 129 154 159 324
rect 215 154 245 432
rect 351 390 381 676
rect 487 498 517 676
rect 475 482 529 498
rect 475 448 485 482
rect 519 448 529 482
rect 475 432 529 448
rect 351 374 529 390
rect 351 340 485 374
rect 519 340 529 374
rect 351 324 529 340
rect 339 229 393 245
rect 339 195 349 229
rect 383 195 393 229
rect 339 179 393 195
rect 351 154 381 179
rect 487 154 517 324
rect 573 245 603 676
rect 659 645 689 676
rect 647 629 701 645
rect 647 595 657 629
rect 691 595 701 629
rect 647 579 701 595
rect 561 229 615 245
rect 561 195 571 229
rect 605 195 615 229
rect 561 179 615 195
rect 573 154 603 179
rect 659 154 689 579
rect 849 390 879 676
rect 935 498 965 676
rect 923 482 977 498
rect 923 448 933 482
rect 967 448 977 482
rect 923 432 977 448
rect 837 374 891 390
rect 837 340 847 374
rect 881 340 891 374
rect 837 324 891 340
rect 849 154 879 324
rect 935 154 965 432
rect 1030 322 1060 580
rect 1018 306 1072 322
rect 1018 272 1028 306
rect 1062 272 1072 306
rect 1018 256 1072 272
rect 1030 200 1060 256
rect 129 44 159 70
rect 215 44 245 70
rect 351 44 381 70
rect 487 44 517 70
rect 573 44 603 70
rect 659 44 689 70
rect 849 44 879 70
rect 935 44 965 70
rect 1030 44 1060 70
<< polycont >>
rect 213 448 247 482
rect 127 340 161 374
rect 485 448 519 482
rect 485 340 519 374
rect 349 195 383 229
rect 657 595 691 629
rect 571 195 605 229
rect 933 448 967 482
rect 847 340 881 374
rect 1028 272 1062 306
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 84 735 118 751
rect 26 701 84 719
rect 26 685 118 701
rect 170 735 204 799
rect 170 685 204 701
rect 281 735 315 751
rect 26 482 60 685
rect 26 145 60 448
rect 121 374 161 595
rect 121 340 127 374
rect 121 221 161 340
rect 213 482 247 595
rect 213 221 247 448
rect 26 129 118 145
rect 26 111 84 129
rect 84 79 118 95
rect 170 129 204 145
rect 170 17 204 95
rect 281 129 315 701
rect 417 735 451 751
rect 417 629 451 701
rect 614 735 648 799
rect 614 685 648 701
rect 700 735 734 751
rect 804 735 838 799
rect 734 701 759 719
rect 700 685 759 701
rect 804 685 838 701
rect 890 735 924 751
rect 657 629 691 645
rect 417 595 657 629
rect 349 482 383 498
rect 349 229 383 448
rect 349 179 383 195
rect 281 79 315 95
rect 417 129 451 595
rect 657 579 691 595
rect 485 482 519 498
rect 485 432 519 448
rect 725 482 759 685
rect 890 594 924 701
rect 981 735 1015 799
rect 981 685 1015 701
rect 1071 746 1105 762
rect 1071 678 1105 712
rect 1105 644 1167 662
rect 1071 628 1167 644
rect 890 560 1062 594
rect 485 374 519 390
rect 485 324 519 340
rect 571 229 605 245
rect 725 229 759 448
rect 933 482 967 498
rect 933 432 967 448
rect 847 374 881 390
rect 847 324 881 340
rect 1028 306 1062 560
rect 605 195 759 229
rect 571 179 605 195
rect 725 145 759 195
rect 417 79 451 95
rect 614 129 648 145
rect 614 17 648 95
rect 700 129 759 145
rect 734 111 759 129
rect 804 272 1028 290
rect 804 256 1062 272
rect 804 129 838 256
rect 1099 202 1167 628
rect 1071 186 1167 202
rect 1105 168 1167 186
rect 700 79 734 95
rect 804 79 838 95
rect 981 129 1015 145
rect 981 17 1015 95
rect 1071 118 1105 152
rect 1071 68 1105 84
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
rect 26 448 60 482
rect 127 340 161 374
rect 349 448 383 482
rect 485 448 519 482
rect 725 448 759 482
rect 485 340 519 374
rect 933 448 967 482
rect 847 340 881 374
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
<< metal1 >>
rect 0 833 1196 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 0 768 1196 799
rect 20 488 66 494
rect 20 482 531 488
rect 20 448 26 482
rect 60 448 349 482
rect 383 448 485 482
rect 519 448 531 482
rect 20 442 531 448
rect 713 482 979 488
rect 713 448 725 482
rect 759 448 933 482
rect 967 448 979 482
rect 713 442 979 448
rect 20 436 66 442
rect 115 374 893 380
rect 115 340 127 374
rect 161 340 485 374
rect 519 340 847 374
rect 881 340 893 374
rect 115 334 893 340
rect 0 17 1196 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
rlabel locali 417 324 451 390 0 M
rlabel locali 725 528 759 562 0 E
rlabel locali 121 374 161 595 0 GATE
port 1 nsew signal input
rlabel locali 213 221 247 595 0 CLK
port 2 nsew signal input
rlabel locali 1099 168 1167 662 0 GCLK
port 3 nsew signal output
rlabel metal1 0 -48 1196 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 0 60 20 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 0 720 20 740 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 768 1196 864 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1196 816
string generator cells/ag12t_dlclkp_1/ag12t_dlclkp_1.tcl
string LEFclass CORE
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1196 380
string MASKHINTS_PSDM 0 380 1196 816
string MASKHINTS_HVTP 0 380 1196 816
<< end >>
