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
rect 80 228 110 312
rect 270 228 300 312
rect 365 228 395 312
rect 451 228 481 312
rect 567 228 597 312
rect 757 228 787 312
rect 883 182 913 312
rect 1078 228 1108 312
<< pmoshvt >>
rect 80 434 110 518
rect 175 434 205 518
rect 270 434 300 518
rect 365 434 395 518
rect 567 434 597 518
rect 757 434 787 564
rect 883 434 913 604
rect 1078 434 1108 564
<< ndiff >>
rect 27 287 80 312
rect 27 253 35 287
rect 69 253 80 287
rect 27 228 80 253
rect 110 287 163 312
rect 110 253 121 287
rect 155 253 163 287
rect 110 228 163 253
rect 217 287 270 312
rect 217 253 225 287
rect 259 253 270 287
rect 217 228 270 253
rect 300 287 365 312
rect 300 253 311 287
rect 345 253 365 287
rect 300 228 365 253
rect 395 228 451 312
rect 481 287 567 312
rect 481 253 492 287
rect 526 253 567 287
rect 481 228 567 253
rect 597 287 650 312
rect 597 253 608 287
rect 642 253 650 287
rect 597 228 650 253
rect 704 287 757 312
rect 704 253 712 287
rect 746 253 757 287
rect 704 228 757 253
rect 787 287 883 312
rect 787 253 830 287
rect 864 253 883 287
rect 787 228 883 253
rect 833 182 883 228
rect 913 298 966 312
rect 913 264 924 298
rect 958 264 966 298
rect 913 230 966 264
rect 913 196 924 230
rect 958 196 966 230
rect 1025 287 1078 312
rect 1025 253 1033 287
rect 1067 253 1078 287
rect 1025 228 1078 253
rect 1108 287 1161 312
rect 1108 253 1119 287
rect 1153 253 1161 287
rect 1108 228 1161 253
rect 913 182 966 196
<< pdiff >>
rect 833 564 883 604
rect 704 550 757 564
rect 27 493 80 518
rect 27 459 35 493
rect 69 459 80 493
rect 27 434 80 459
rect 110 493 175 518
rect 110 459 121 493
rect 155 459 175 493
rect 110 434 175 459
rect 205 434 270 518
rect 300 493 365 518
rect 300 459 311 493
rect 345 459 365 493
rect 300 434 365 459
rect 395 493 448 518
rect 395 459 406 493
rect 440 459 448 493
rect 395 434 448 459
rect 514 493 567 518
rect 514 459 522 493
rect 556 459 567 493
rect 514 434 567 459
rect 597 493 650 518
rect 597 459 608 493
rect 642 459 650 493
rect 597 434 650 459
rect 704 516 712 550
rect 746 516 757 550
rect 704 482 757 516
rect 704 448 712 482
rect 746 448 757 482
rect 704 434 757 448
rect 787 550 883 564
rect 787 516 830 550
rect 864 516 883 550
rect 787 482 883 516
rect 787 448 830 482
rect 864 448 883 482
rect 787 434 883 448
rect 913 570 966 604
rect 913 536 924 570
rect 958 536 966 570
rect 913 502 966 536
rect 913 468 924 502
rect 958 468 966 502
rect 913 434 966 468
rect 1025 550 1078 564
rect 1025 516 1033 550
rect 1067 516 1078 550
rect 1025 482 1078 516
rect 1025 448 1033 482
rect 1067 448 1078 482
rect 1025 434 1078 448
rect 1108 550 1161 564
rect 1108 516 1119 550
rect 1153 516 1161 550
rect 1108 482 1161 516
rect 1108 448 1119 482
rect 1153 448 1161 482
rect 1108 434 1161 448
<< ndiffc >>
rect 35 253 69 287
rect 121 253 155 287
rect 225 253 259 287
rect 311 253 345 287
rect 492 253 526 287
rect 608 253 642 287
rect 712 253 746 287
rect 830 253 864 287
rect 924 264 958 298
rect 924 196 958 230
rect 1033 253 1067 287
rect 1119 253 1153 287
<< pdiffc >>
rect 35 459 69 493
rect 121 459 155 493
rect 311 459 345 493
rect 406 459 440 493
rect 522 459 556 493
rect 608 459 642 493
rect 712 516 746 550
rect 712 448 746 482
rect 830 516 864 550
rect 830 448 864 482
rect 924 536 958 570
rect 924 468 958 502
rect 1033 516 1067 550
rect 1033 448 1067 482
rect 1119 516 1153 550
rect 1119 448 1153 482
<< poly >>
rect 1031 715 1108 731
rect 1031 681 1041 715
rect 1075 681 1108 715
rect 180 661 234 677
rect 1031 665 1108 681
rect 180 644 190 661
rect 37 625 110 641
rect 37 591 47 625
rect 81 591 110 625
rect 37 575 110 591
rect 80 518 110 575
rect 175 627 190 644
rect 224 627 234 661
rect 175 611 234 627
rect 175 518 205 611
rect 883 604 913 630
rect 757 564 787 590
rect 270 518 300 544
rect 365 518 395 544
rect 567 518 597 544
rect 1078 564 1108 665
rect 80 357 110 434
rect 175 408 205 434
rect 270 357 300 434
rect 80 327 300 357
rect 80 312 110 327
rect 270 312 300 327
rect 365 312 395 434
rect 567 403 597 434
rect 530 387 597 403
rect 530 353 540 387
rect 574 353 597 387
rect 451 312 481 338
rect 530 337 597 353
rect 567 312 597 337
rect 757 312 787 434
rect 883 403 913 434
rect 829 387 913 403
rect 829 353 839 387
rect 873 353 913 387
rect 829 337 913 353
rect 883 312 913 337
rect 1078 312 1108 434
rect 80 202 110 228
rect 270 202 300 228
rect 365 180 395 228
rect 353 164 407 180
rect 353 130 363 164
rect 397 130 407 164
rect 451 160 481 228
rect 567 202 597 228
rect 451 144 604 160
rect 451 130 560 144
rect 353 114 407 130
rect 550 110 560 130
rect 594 110 604 144
rect 757 130 787 228
rect 1078 202 1108 228
rect 883 156 913 182
rect 550 94 604 110
rect 745 114 799 130
rect 745 80 755 114
rect 789 80 799 114
rect 745 64 799 80
<< polycont >>
rect 1041 681 1075 715
rect 47 591 81 625
rect 190 627 224 661
rect 540 353 574 387
rect 839 353 873 387
rect 363 130 397 164
rect 560 110 594 144
rect 755 80 789 114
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
rect 29 625 81 731
rect 29 591 47 625
rect 29 561 81 591
rect 35 493 69 509
rect 35 384 69 459
rect 121 493 155 799
rect 190 661 224 677
rect 190 611 224 627
rect 121 443 155 459
rect 225 543 406 577
rect 35 350 155 384
rect 35 287 69 303
rect 35 17 69 253
rect 121 287 155 350
rect 121 164 155 253
rect 225 287 259 543
rect 225 237 259 253
rect 311 493 345 509
rect 311 384 345 459
rect 406 493 440 543
rect 406 443 440 459
rect 522 493 556 799
rect 522 443 556 459
rect 608 493 642 627
rect 540 387 574 403
rect 311 353 540 384
rect 311 350 574 353
rect 311 287 345 350
rect 540 337 574 350
rect 311 237 345 253
rect 492 287 526 303
rect 363 164 397 180
rect 121 130 363 164
rect 397 130 413 164
rect 363 114 397 130
rect 492 17 526 253
rect 608 287 642 459
rect 608 160 642 253
rect 712 550 746 566
rect 712 482 746 516
rect 712 387 746 448
rect 830 550 864 799
rect 1041 715 1075 731
rect 1041 629 1075 681
rect 830 482 864 516
rect 830 432 864 448
rect 924 570 983 586
rect 958 536 983 570
rect 924 502 983 536
rect 958 468 983 502
rect 712 353 839 387
rect 873 353 889 387
rect 712 287 746 353
rect 712 237 746 253
rect 830 287 864 303
rect 560 144 642 160
rect 594 114 642 144
rect 755 114 789 130
rect 594 110 755 114
rect 560 94 755 110
rect 608 80 755 94
rect 755 64 789 80
rect 830 17 864 253
rect 924 298 983 468
rect 958 264 983 298
rect 924 230 983 264
rect 1033 482 1067 516
rect 1033 287 1067 448
rect 1119 550 1153 799
rect 1119 482 1153 516
rect 1119 432 1153 448
rect 1033 237 1067 253
rect 1119 287 1153 303
rect 958 196 983 230
rect 924 180 983 196
rect 1119 17 1153 253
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
rect 190 627 224 661
rect 406 543 440 577
rect 608 627 642 661
rect 1033 550 1067 577
rect 1033 543 1067 550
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
rect 178 661 236 667
rect 178 627 190 661
rect 224 658 236 661
rect 596 661 654 667
rect 596 658 608 661
rect 224 630 608 658
rect 224 627 236 630
rect 178 621 236 627
rect 596 627 608 630
rect 642 627 654 661
rect 596 621 654 627
rect 394 577 452 583
rect 394 543 406 577
rect 440 574 452 577
rect 1021 577 1079 583
rect 1021 574 1033 577
rect 440 546 1033 574
rect 440 543 452 546
rect 394 537 452 543
rect 1021 543 1033 546
rect 1067 543 1079 577
rect 1021 537 1079 543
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
rlabel locali 1041 629 1075 731 0 D
port 1 nsew signal input
rlabel locali 29 561 81 731 0 GATE
port 2 nsew signal input
rlabel locali 924 180 983 586 0 Q
port 3 nsew signal output
rlabel metal1 0 -48 1196 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 0 60 20 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 0 720 20 740 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 768 1196 864 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 311 350 345 384 0 M
rlabel locali 608 350 642 384 0 MB
rlabel locali 712 353 746 387 0 QN
<< properties >>
string FIXED_BBOX 0 0 1196 816
string generator cells/ag12t_dlxtp_1/ag12t_dlxtp_1.tcl
string LEFclass CORE
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1196 380
string MASKHINTS_PSDM 0 380 1196 816
string MASKHINTS_HVTP 0 380 1196 816
<< end >>
