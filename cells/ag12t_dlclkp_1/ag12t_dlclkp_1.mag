magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2114 2364 2124
rect -1298 -880 2402 2114
rect -1260 -1308 2364 -880
<< nwell >>
rect -38 380 1142 854
<< pwell >>
rect 0 0 1104 380
<< nmos >>
rect 80 228 110 312
rect 171 228 201 312
rect 243 228 273 312
rect 387 228 417 312
rect 473 228 503 312
rect 559 228 589 312
rect 769 228 799 312
rect 859 228 889 312
rect 979 192 1009 312
<< pmoshvt >>
rect 80 434 110 518
rect 171 434 201 518
rect 243 434 273 518
rect 387 434 417 518
rect 473 434 503 518
rect 559 434 589 518
rect 769 434 799 518
rect 859 434 889 518
rect 979 434 1009 604
<< ndiff >>
rect 27 287 80 312
rect 27 253 35 287
rect 69 253 80 287
rect 27 228 80 253
rect 110 287 171 312
rect 110 253 121 287
rect 155 253 171 287
rect 110 228 171 253
rect 201 228 243 312
rect 273 287 387 312
rect 273 253 284 287
rect 318 253 387 287
rect 273 228 387 253
rect 417 287 473 312
rect 417 253 428 287
rect 462 253 473 287
rect 417 228 473 253
rect 503 287 559 312
rect 503 253 514 287
rect 548 253 559 287
rect 503 228 559 253
rect 589 287 642 312
rect 589 253 600 287
rect 634 253 642 287
rect 589 228 642 253
rect 716 287 769 312
rect 716 253 724 287
rect 758 253 769 287
rect 716 228 769 253
rect 799 228 859 312
rect 889 287 979 312
rect 889 253 910 287
rect 944 253 979 287
rect 889 228 979 253
rect 929 192 979 228
rect 1009 269 1062 312
rect 1009 235 1020 269
rect 1054 235 1062 269
rect 1009 192 1062 235
<< pdiff >>
rect 929 518 979 604
rect 27 493 80 518
rect 27 459 35 493
rect 69 459 80 493
rect 27 434 80 459
rect 110 493 171 518
rect 110 459 121 493
rect 155 459 171 493
rect 110 434 171 459
rect 201 434 243 518
rect 273 493 387 518
rect 273 459 284 493
rect 318 459 387 493
rect 273 434 387 459
rect 417 493 473 518
rect 417 459 428 493
rect 462 459 473 493
rect 417 434 473 459
rect 503 493 559 518
rect 503 459 514 493
rect 548 459 559 493
rect 503 434 559 459
rect 589 493 642 518
rect 589 459 600 493
rect 634 459 642 493
rect 589 434 642 459
rect 716 493 769 518
rect 716 459 724 493
rect 758 459 769 493
rect 716 434 769 459
rect 799 493 859 518
rect 799 459 810 493
rect 844 459 859 493
rect 799 434 859 459
rect 889 493 979 518
rect 889 459 910 493
rect 944 459 979 493
rect 889 434 979 459
rect 1009 570 1062 604
rect 1009 536 1020 570
rect 1054 536 1062 570
rect 1009 502 1062 536
rect 1009 468 1020 502
rect 1054 468 1062 502
rect 1009 434 1062 468
<< ndiffc >>
rect 35 253 69 287
rect 121 253 155 287
rect 284 253 318 287
rect 428 253 462 287
rect 514 253 548 287
rect 600 253 634 287
rect 724 253 758 287
rect 910 253 944 287
rect 1020 235 1054 269
<< pdiffc >>
rect 35 459 69 493
rect 121 459 155 493
rect 284 459 318 493
rect 428 459 462 493
rect 514 459 548 493
rect 600 459 634 493
rect 724 459 758 493
rect 810 459 844 493
rect 910 459 944 493
rect 1020 536 1054 570
rect 1020 468 1054 502
<< poly >>
rect 231 667 285 683
rect 231 633 241 667
rect 275 633 285 667
rect 231 617 285 633
rect 80 518 110 544
rect 171 518 201 544
rect 243 518 273 617
rect 375 599 429 615
rect 375 565 385 599
rect 419 565 429 599
rect 375 549 429 565
rect 547 599 601 615
rect 979 604 1009 630
rect 547 565 557 599
rect 591 565 601 599
rect 547 549 601 565
rect 387 518 417 549
rect 473 518 503 544
rect 559 518 589 549
rect 769 518 799 544
rect 859 518 889 544
rect 80 403 110 434
rect 75 387 129 403
rect 75 353 85 387
rect 119 353 129 387
rect 75 337 129 353
rect 80 312 110 337
rect 171 312 201 434
rect 243 408 273 434
rect 387 415 417 434
rect 315 385 417 415
rect 473 403 503 434
rect 461 387 515 403
rect 315 357 345 385
rect 243 327 345 357
rect 461 353 471 387
rect 505 353 515 387
rect 243 312 273 327
rect 387 312 417 338
rect 461 337 515 353
rect 559 370 589 434
rect 769 370 799 434
rect 559 340 799 370
rect 473 312 503 337
rect 559 312 589 340
rect 769 312 799 340
rect 859 312 889 434
rect 979 403 1009 434
rect 967 387 1021 403
rect 967 353 977 387
rect 1011 353 1021 387
rect 967 337 1021 353
rect 979 312 1009 337
rect 80 202 110 228
rect 171 101 201 228
rect 243 202 273 228
rect 387 206 417 228
rect 375 190 429 206
rect 473 202 503 228
rect 559 202 589 228
rect 769 202 799 228
rect 375 156 385 190
rect 419 156 429 190
rect 375 140 429 156
rect 859 101 889 228
rect 979 166 1009 192
rect 159 85 213 101
rect 159 51 169 85
rect 203 51 213 85
rect 159 35 213 51
rect 847 85 901 101
rect 847 51 857 85
rect 891 51 901 85
rect 847 35 901 51
<< polycont >>
rect 241 633 275 667
rect 385 565 419 599
rect 557 565 591 599
rect 85 353 119 387
rect 471 353 505 387
rect 977 353 1011 387
rect 385 156 419 190
rect 169 51 203 85
rect 857 51 891 85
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
rect 1075 799 1104 833
rect 35 493 69 509
rect 17 459 35 493
rect 17 443 69 459
rect 121 493 155 799
rect 225 633 241 667
rect 275 633 675 667
rect 369 565 385 599
rect 419 565 557 599
rect 591 565 607 599
rect 369 561 607 565
rect 641 509 675 633
rect 121 443 155 459
rect 284 493 318 509
rect 428 493 462 509
rect 17 303 51 443
rect 85 387 119 403
rect 284 387 318 459
rect 119 353 318 387
rect 85 337 119 353
rect 17 287 69 303
rect 17 253 35 287
rect 35 85 69 253
rect 121 287 155 303
rect 121 237 155 253
rect 284 287 318 353
rect 352 459 428 493
rect 352 287 386 459
rect 428 443 462 459
rect 514 493 548 509
rect 514 443 548 459
rect 600 493 675 509
rect 634 459 675 493
rect 600 443 675 459
rect 724 493 758 799
rect 724 443 758 459
rect 810 493 844 509
rect 455 387 523 391
rect 455 353 471 387
rect 505 353 523 387
rect 428 287 462 303
rect 352 253 428 287
rect 284 237 318 253
rect 428 237 462 253
rect 514 287 548 303
rect 514 237 548 253
rect 600 287 634 443
rect 810 387 844 459
rect 910 493 944 799
rect 1004 570 1079 595
rect 1004 536 1020 570
rect 1054 536 1079 570
rect 1004 502 1079 536
rect 1004 468 1020 502
rect 1054 468 1079 502
rect 910 443 944 459
rect 977 387 1011 403
rect 600 190 634 253
rect 724 353 977 387
rect 724 287 758 353
rect 977 337 1011 353
rect 724 237 758 253
rect 910 287 944 303
rect 1045 269 1079 468
rect 910 237 944 253
rect 369 156 385 190
rect 419 156 634 190
rect 1004 235 1020 269
rect 1054 235 1079 269
rect 1004 153 1079 235
rect 35 51 169 85
rect 203 51 857 85
rect 891 51 907 85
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
rect 1075 -17 1104 17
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
rect 121 253 155 287
rect 514 459 548 493
rect 514 253 548 287
rect 910 253 944 287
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
<< metal1 >>
rect 0 833 1104 864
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
rect 1075 799 1104 833
rect 0 768 1104 799
rect 563 505 591 768
rect 508 493 591 505
rect 508 459 514 493
rect 548 459 591 493
rect 508 447 591 459
rect 115 287 161 299
rect 115 253 121 287
rect 155 253 161 287
rect 115 48 161 253
rect 508 287 554 299
rect 508 253 514 287
rect 548 253 554 287
rect 508 48 554 253
rect 904 287 950 299
rect 904 253 910 287
rect 944 253 950 287
rect 904 48 950 253
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
rlabel locali 284 395 318 459 0 M
rlabel locali 17 303 51 459 0 E
rlabel locali 419 561 557 599 0 CLK
port 1 nsew signal input
rlabel locali 505 353 523 391 0 GATE
port 2 nsew signal input
rlabel locali 1045 269 1079 468 0 GCLK
port 3 nsew signal output
rlabel metal1 0 -48 1104 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 0 60 20 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 0 720 20 740 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 768 1104 864 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 816
string generator cells/ag12t_dlclkp_1/ag12t_dlclkp_1.tcl
string LEFclass CORE
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1104 380
string MASKHINTS_PSDM 0 380 1104 816
string MASKHINTS_HVTP 0 380 1104 816
<< end >>
