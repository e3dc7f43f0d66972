magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2114 2272 2124
rect -1298 -880 2310 2114
rect -1260 -1308 2272 -880
<< nwell >>
rect -38 380 1050 854
<< pwell >>
rect 0 0 1012 380
<< nmos >>
rect 80 228 110 312
rect 270 228 300 312
rect 356 228 386 312
rect 442 228 472 312
rect 558 228 588 312
rect 804 192 834 312
rect 902 152 932 312
<< pmoshvt >>
rect 80 434 110 518
rect 166 434 196 518
rect 270 434 300 518
rect 356 434 386 518
rect 558 434 588 518
rect 804 434 834 518
rect 902 434 932 594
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
rect 300 287 356 312
rect 300 253 311 287
rect 345 253 356 287
rect 300 228 356 253
rect 386 228 442 312
rect 472 287 558 312
rect 472 253 483 287
rect 517 253 558 287
rect 472 228 558 253
rect 588 287 641 312
rect 588 253 599 287
rect 633 253 641 287
rect 588 228 641 253
rect 751 269 804 312
rect 751 235 759 269
rect 793 235 804 269
rect 751 192 804 235
rect 834 283 902 312
rect 834 249 857 283
rect 891 249 902 283
rect 834 215 902 249
rect 834 192 857 215
rect 849 181 857 192
rect 891 181 902 215
rect 849 152 902 181
rect 932 283 985 312
rect 932 249 943 283
rect 977 249 985 283
rect 932 215 985 249
rect 932 181 943 215
rect 977 181 985 215
rect 932 152 985 181
<< pdiff >>
rect 493 777 543 789
rect 493 743 501 777
rect 535 743 543 777
rect 493 518 543 743
rect 849 565 902 594
rect 849 531 857 565
rect 891 531 902 565
rect 849 518 902 531
rect 27 493 80 518
rect 27 459 35 493
rect 69 459 80 493
rect 27 434 80 459
rect 110 493 166 518
rect 110 459 121 493
rect 155 459 166 493
rect 110 434 166 459
rect 196 434 270 518
rect 300 493 356 518
rect 300 459 311 493
rect 345 459 356 493
rect 300 434 356 459
rect 386 493 439 518
rect 386 459 397 493
rect 431 459 439 493
rect 386 434 439 459
rect 493 434 558 518
rect 588 493 641 518
rect 588 459 599 493
rect 633 459 641 493
rect 588 434 641 459
rect 751 493 804 518
rect 751 459 759 493
rect 793 459 804 493
rect 751 434 804 459
rect 834 497 902 518
rect 834 463 857 497
rect 891 463 902 497
rect 834 434 902 463
rect 932 565 985 594
rect 932 531 943 565
rect 977 531 985 565
rect 932 497 985 531
rect 932 463 943 497
rect 977 463 985 497
rect 932 434 985 463
<< ndiffc >>
rect 35 253 69 287
rect 121 253 155 287
rect 225 253 259 287
rect 311 253 345 287
rect 483 253 517 287
rect 599 253 633 287
rect 759 235 793 269
rect 857 249 891 283
rect 857 181 891 215
rect 943 249 977 283
rect 943 181 977 215
<< pdiffc >>
rect 501 743 535 777
rect 857 531 891 565
rect 35 459 69 493
rect 121 459 155 493
rect 311 459 345 493
rect 397 459 431 493
rect 599 459 633 493
rect 759 459 793 493
rect 857 463 891 497
rect 943 531 977 565
rect 943 463 977 497
<< poly >>
rect 180 661 234 677
rect 180 627 190 661
rect 224 627 234 661
rect 28 599 91 615
rect 28 565 47 599
rect 81 579 91 599
rect 180 611 234 627
rect 81 565 110 579
rect 180 574 224 611
rect 28 549 110 565
rect 80 518 110 549
rect 166 544 224 574
rect 166 518 196 544
rect 270 518 300 544
rect 356 518 386 544
rect 746 755 800 771
rect 746 721 756 755
rect 790 753 800 755
rect 790 723 932 753
rect 790 721 800 723
rect 746 705 800 721
rect 902 594 932 723
rect 558 518 588 544
rect 804 518 834 544
rect 80 357 110 434
rect 166 408 196 434
rect 270 357 300 434
rect 80 327 300 357
rect 80 312 110 327
rect 270 312 300 327
rect 356 312 386 434
rect 558 403 588 434
rect 521 387 588 403
rect 521 353 531 387
rect 565 383 588 387
rect 804 383 834 434
rect 565 353 834 383
rect 442 312 472 338
rect 521 337 588 353
rect 558 312 588 337
rect 804 312 834 353
rect 902 312 932 434
rect 80 202 110 228
rect 270 202 300 228
rect 356 206 386 228
rect 344 190 398 206
rect 344 156 354 190
rect 388 156 398 190
rect 344 140 398 156
rect 442 160 472 228
rect 558 202 588 228
rect 804 166 834 192
rect 442 144 595 160
rect 442 130 551 144
rect 541 110 551 130
rect 585 110 595 144
rect 902 126 932 152
rect 541 94 595 110
<< polycont >>
rect 190 627 224 661
rect 47 565 81 599
rect 756 721 790 755
rect 531 353 565 387
rect 354 156 388 190
rect 551 110 585 144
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
rect 983 799 1012 833
rect 29 599 81 663
rect 29 565 47 599
rect 29 549 81 565
rect 35 493 69 509
rect 35 384 69 459
rect 121 493 155 799
rect 501 777 535 799
rect 501 727 535 743
rect 740 721 756 755
rect 790 721 806 755
rect 190 661 224 677
rect 224 627 633 658
rect 765 629 799 721
rect 190 624 633 627
rect 190 611 224 624
rect 121 443 155 459
rect 225 543 397 577
rect 35 350 155 384
rect 35 287 69 303
rect 35 17 69 253
rect 121 287 155 350
rect 121 190 155 253
rect 225 287 259 543
rect 225 237 259 253
rect 311 493 345 509
rect 311 384 345 459
rect 397 493 431 543
rect 397 443 431 459
rect 599 493 633 624
rect 857 565 891 799
rect 531 387 565 403
rect 311 353 531 384
rect 311 350 565 353
rect 311 287 345 350
rect 531 337 565 350
rect 311 237 345 253
rect 483 287 517 303
rect 121 156 354 190
rect 388 156 404 190
rect 483 17 517 253
rect 599 287 633 459
rect 599 160 633 253
rect 759 493 799 509
rect 793 459 799 493
rect 759 269 799 459
rect 857 497 891 531
rect 857 447 891 463
rect 943 577 977 581
rect 943 497 977 531
rect 793 235 799 269
rect 759 219 799 235
rect 857 283 891 299
rect 551 144 633 160
rect 585 110 633 144
rect 551 94 633 110
rect 857 215 891 249
rect 857 17 891 181
rect 943 283 977 463
rect 943 215 977 249
rect 943 165 977 181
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
rect 983 -17 1012 17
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
rect 397 543 431 577
rect 943 565 977 577
rect 943 543 977 565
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
<< metal1 >>
rect 0 833 1012 864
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
rect 983 799 1012 833
rect 0 768 1012 799
rect 385 577 443 583
rect 385 543 397 577
rect 431 574 443 577
rect 931 577 989 583
rect 931 574 943 577
rect 431 546 943 574
rect 431 543 443 546
rect 385 537 443 543
rect 931 543 943 546
rect 977 543 989 577
rect 931 537 989 543
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
rlabel locali 765 629 799 755 0 D
port 1 nsew signal input
rlabel locali 29 549 81 663 0 GATE
port 2 nsew signal input
rlabel locali 759 219 799 509 0 Q
port 3 nsew signal output
rlabel metal1 0 -48 1012 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 0 60 20 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 0 720 20 740 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 768 1012 864 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 311 350 345 384 0 M
rlabel locali 599 350 633 384 0 MB
<< properties >>
string FIXED_BBOX 0 0 1012 816
string generator cells/ag12t_dlxtp_1/ag12t_dlxtp_1.tcl
string LEFclass CORE
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1012 380
string MASKHINTS_PSDM 0 380 1012 816
string MASKHINTS_HVTP 0 380 1012 816
<< end >>
