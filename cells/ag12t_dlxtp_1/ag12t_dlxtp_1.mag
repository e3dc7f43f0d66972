magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2114 2180 2124
rect -1298 -880 2218 2114
rect -1260 -1308 2180 -880
<< nwell >>
rect -38 380 958 854
<< pwell >>
rect 0 0 920 380
<< nmos >>
rect 117 58 147 188
rect 307 58 337 142
rect 393 58 423 142
rect 479 58 509 142
rect 565 58 595 142
rect 684 58 714 142
rect 770 58 800 142
<< pmoshvt >>
rect 117 589 147 769
rect 307 685 337 769
rect 393 685 423 769
rect 479 685 509 769
rect 565 685 595 769
rect 684 685 714 769
rect 770 685 800 769
<< ndiff >>
rect 64 174 117 188
rect 64 140 72 174
rect 106 140 117 174
rect 64 106 117 140
rect 64 72 72 106
rect 106 72 117 106
rect 64 58 117 72
rect 147 174 200 188
rect 147 140 158 174
rect 192 140 200 174
rect 147 106 200 140
rect 147 72 158 106
rect 192 72 200 106
rect 147 58 200 72
rect 254 117 307 142
rect 254 83 262 117
rect 296 83 307 117
rect 254 58 307 83
rect 337 117 393 142
rect 337 83 348 117
rect 382 83 393 117
rect 337 58 393 83
rect 423 58 479 142
rect 509 117 565 142
rect 509 83 520 117
rect 554 83 565 117
rect 509 58 565 83
rect 595 117 684 142
rect 595 83 614 117
rect 648 83 684 117
rect 595 58 684 83
rect 714 117 770 142
rect 714 83 725 117
rect 759 83 770 117
rect 714 58 770 83
rect 800 117 853 142
rect 800 83 811 117
rect 845 83 853 117
rect 800 58 853 83
<< pdiff >>
rect 64 730 117 769
rect 64 696 72 730
rect 106 696 117 730
rect 64 662 117 696
rect 64 628 72 662
rect 106 628 117 662
rect 64 589 117 628
rect 147 730 200 769
rect 147 696 158 730
rect 192 696 200 730
rect 147 662 200 696
rect 254 744 307 769
rect 254 710 262 744
rect 296 710 307 744
rect 254 685 307 710
rect 337 744 393 769
rect 337 710 348 744
rect 382 710 393 744
rect 337 685 393 710
rect 423 685 479 769
rect 509 744 565 769
rect 509 710 520 744
rect 554 710 565 744
rect 509 685 565 710
rect 595 744 684 769
rect 595 710 614 744
rect 648 710 684 744
rect 595 685 684 710
rect 714 744 770 769
rect 714 710 725 744
rect 759 710 770 744
rect 714 685 770 710
rect 800 744 853 769
rect 800 710 811 744
rect 845 710 853 744
rect 800 685 853 710
rect 147 628 158 662
rect 192 628 200 662
rect 147 589 200 628
<< ndiffc >>
rect 72 140 106 174
rect 72 72 106 106
rect 158 140 192 174
rect 158 72 192 106
rect 262 83 296 117
rect 348 83 382 117
rect 520 83 554 117
rect 614 83 648 117
rect 725 83 759 117
rect 811 83 845 117
<< pdiffc >>
rect 72 696 106 730
rect 72 628 106 662
rect 158 696 192 730
rect 262 710 296 744
rect 348 710 382 744
rect 520 710 554 744
rect 614 710 648 744
rect 725 710 759 744
rect 811 710 845 744
rect 158 628 192 662
<< poly >>
rect 117 769 147 795
rect 307 769 337 795
rect 393 769 423 795
rect 479 769 509 795
rect 565 769 595 795
rect 684 769 714 795
rect 770 769 800 795
rect 117 543 147 589
rect 105 527 159 543
rect 105 493 115 527
rect 149 493 159 527
rect 105 477 159 493
rect 117 188 147 477
rect 307 345 337 685
rect 393 475 423 685
rect 381 459 435 475
rect 381 425 391 459
rect 425 425 435 459
rect 381 409 435 425
rect 295 329 349 345
rect 295 295 305 329
rect 339 295 349 329
rect 295 279 349 295
rect 307 142 337 279
rect 393 142 423 409
rect 479 345 509 685
rect 565 623 595 685
rect 553 607 607 623
rect 553 573 563 607
rect 597 573 607 607
rect 553 557 607 573
rect 467 329 521 345
rect 467 295 477 329
rect 511 309 521 329
rect 511 295 595 309
rect 467 279 595 295
rect 467 221 521 237
rect 467 187 477 221
rect 511 187 521 221
rect 467 171 521 187
rect 479 142 509 171
rect 565 142 595 279
rect 684 271 714 685
rect 770 543 800 685
rect 758 527 812 543
rect 758 493 768 527
rect 802 493 812 527
rect 758 477 812 493
rect 672 255 726 271
rect 672 221 682 255
rect 716 221 726 255
rect 672 205 726 221
rect 684 142 714 205
rect 770 142 800 477
rect 117 32 147 58
rect 307 32 337 58
rect 393 32 423 58
rect 479 32 509 58
rect 565 32 595 58
rect 684 32 714 58
rect 770 32 800 58
<< polycont >>
rect 115 493 149 527
rect 391 425 425 459
rect 305 295 339 329
rect 563 573 597 607
rect 477 295 511 329
rect 477 187 511 221
rect 768 493 802 527
rect 682 221 716 255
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
rect 891 799 920 833
rect 29 730 106 746
rect 29 696 72 730
rect 29 662 106 696
rect 29 628 72 662
rect 29 612 106 628
rect 158 730 192 799
rect 158 662 192 696
rect 158 612 192 628
rect 237 744 296 760
rect 237 710 262 744
rect 237 694 296 710
rect 348 744 382 799
rect 348 694 382 710
rect 495 744 554 760
rect 495 710 520 744
rect 495 694 554 710
rect 614 744 665 760
rect 648 710 665 744
rect 614 694 665 710
rect 725 744 759 799
rect 725 694 759 710
rect 811 744 887 760
rect 845 710 887 744
rect 811 694 887 710
rect 29 190 81 612
rect 237 607 271 694
rect 115 527 149 543
rect 115 477 149 493
rect 237 221 271 573
rect 495 527 529 694
rect 563 607 597 623
rect 563 557 597 573
rect 631 523 665 694
rect 391 459 425 475
rect 391 409 425 425
rect 495 413 529 493
rect 614 489 665 523
rect 768 527 802 543
rect 305 329 339 391
rect 495 379 579 413
rect 477 329 511 345
rect 339 295 477 329
rect 305 289 511 295
rect 305 279 339 289
rect 477 279 511 289
rect 477 221 511 237
rect 29 174 106 190
rect 29 140 72 174
rect 29 106 106 140
rect 29 72 72 106
rect 29 56 106 72
rect 158 174 192 190
rect 158 106 192 140
rect 158 17 192 72
rect 237 187 477 221
rect 237 133 271 187
rect 477 171 511 187
rect 545 133 579 379
rect 237 117 296 133
rect 237 83 262 117
rect 237 67 296 83
rect 348 117 382 133
rect 348 17 382 83
rect 520 117 579 133
rect 554 83 579 117
rect 520 67 579 83
rect 614 117 648 489
rect 768 477 802 493
rect 853 459 887 694
rect 682 255 799 323
rect 716 221 799 255
rect 682 205 799 221
rect 853 133 887 425
rect 614 67 648 83
rect 725 117 759 133
rect 725 17 759 83
rect 811 117 887 133
rect 845 83 887 117
rect 811 67 887 83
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
rect 891 -17 920 17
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
rect 237 573 271 607
rect 115 493 149 527
rect 563 573 597 607
rect 495 493 529 527
rect 391 425 425 459
rect 768 493 802 527
rect 853 425 887 459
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
<< metal1 >>
rect 0 833 920 864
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
rect 891 799 920 833
rect 0 768 920 799
rect 225 607 283 613
rect 225 573 237 607
rect 271 604 283 607
rect 551 607 609 613
rect 551 604 563 607
rect 271 576 563 604
rect 271 573 283 576
rect 225 567 283 573
rect 551 573 563 576
rect 597 573 609 607
rect 551 567 609 573
rect 103 527 161 533
rect 103 493 115 527
rect 149 524 161 527
rect 483 527 541 533
rect 483 524 495 527
rect 149 496 495 524
rect 149 493 161 496
rect 103 487 161 493
rect 483 493 495 496
rect 529 524 541 527
rect 756 527 814 533
rect 756 524 768 527
rect 529 496 768 524
rect 529 493 541 496
rect 483 487 541 493
rect 756 493 768 496
rect 802 493 814 527
rect 756 487 814 493
rect 379 459 437 465
rect 379 425 391 459
rect 425 456 437 459
rect 847 459 893 471
rect 847 456 853 459
rect 425 428 853 456
rect 425 425 437 428
rect 379 419 437 425
rect 847 425 853 428
rect 887 425 893 459
rect 847 413 893 425
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel locali 682 205 799 323 0 D
port 1 nsew signal input
rlabel locali 305 279 339 391 0 GATE
port 2 nsew signal input
rlabel locali 29 56 81 746 0 Q
port 3 nsew signal output
rlabel metal1 0 -48 920 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 0 60 20 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 0 720 20 740 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 768 920 864 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 495 550 529 584 0 M
rlabel locali 853 300 887 334 0 MB
<< properties >>
string FIXED_BBOX 0 0 920 816
string generator cells/ag12t_dlxtp_1/ag12t_dlxtp_1.tcl
string LEFclass CORE
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 920 380
string MASKHINTS_PSDM 0 380 920 816
string MASKHINTS_HVTP 0 380 920 816
<< end >>
