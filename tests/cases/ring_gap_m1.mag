magic
tech sky130A
magscale 1 2
timestamp 1798192044
<< checkpaint >>
rect -1342 -1342 2142 2142
<< nmos >>
rect 342 451 372 535
rect 428 451 458 535
<< ndiff >>
rect 286 523 342 535
rect 286 463 297 523
rect 331 463 342 523
rect 286 451 342 463
rect 372 523 428 535
rect 372 463 383 523
rect 417 463 428 523
rect 372 451 428 463
rect 458 523 514 535
rect 458 463 469 523
rect 503 463 514 523
rect 458 451 514 463
<< ndiffc >>
rect 297 463 331 523
rect 383 463 417 523
rect 469 463 503 523
<< psubdiff >>
rect -82 858 882 882
rect -82 -58 -58 858
rect -24 800 824 824
rect -24 0 0 800
rect 800 0 824 800
rect -24 -24 824 0
rect 858 -58 882 858
rect -82 -82 882 -58
<< psubdiffcont >>
rect -58 824 858 858
rect -58 -24 -24 824
rect 824 -24 858 824
rect -58 -58 858 -24
<< poly >>
rect 342 535 372 561
rect 428 535 458 561
rect 342 331 372 451
rect 428 331 458 451
rect 342 315 458 331
rect 342 281 352 315
rect 448 281 458 315
rect 342 265 458 281
<< polycont >>
rect 352 281 448 315
<< locali >>
rect -74 858 874 874
rect -74 -58 -58 858
rect -24 808 824 824
rect -24 -8 -8 808
rect 297 523 331 539
rect 297 447 331 463
rect 383 523 417 539
rect 383 447 417 463
rect 469 523 503 539
rect 469 447 503 463
rect 352 315 448 331
rect 352 265 448 281
rect 808 -8 824 808
rect -24 -24 824 -8
rect 858 -58 874 858
rect -74 -74 874 -58
<< viali >>
rect -58 824 858 858
rect -58 428 -24 824
rect -58 -24 -24 400
rect 297 463 331 523
rect 383 463 417 523
rect 469 463 503 523
rect 352 281 448 315
rect 824 -24 858 824
rect -58 -58 858 -24
<< metal1 >>
rect -70 858 870 870
rect -70 428 -58 858
rect -24 812 824 824
rect -24 428 -12 812
rect 374 627 426 633
rect 374 569 426 575
rect 291 523 337 535
rect 291 463 297 523
rect 331 463 337 523
rect 291 419 337 463
rect 377 523 423 569
rect 377 463 383 523
rect 417 463 423 523
rect 377 451 423 463
rect 463 523 509 535
rect 463 463 469 523
rect 503 463 509 523
rect 463 419 509 463
rect 291 413 509 419
rect -70 -58 -58 400
rect -24 -12 -12 400
rect 291 361 297 413
rect 503 361 509 413
rect 291 355 509 361
rect 346 315 454 327
rect 346 281 352 315
rect 448 281 454 315
rect 346 269 454 281
rect 374 225 426 269
rect 374 167 426 173
rect 812 -12 824 812
rect -24 -24 824 -12
rect 858 -58 870 858
rect -70 -70 870 -58
<< via1 >>
rect 374 575 426 627
rect 297 361 503 413
rect 374 173 426 225
<< metal2 >>
rect 368 575 374 627
rect 426 575 432 627
rect 291 361 297 413
rect 503 361 509 413
rect 368 173 374 225
rect 426 173 432 225
<< labels >>
rlabel metal2 368 575 420 627 0 D
port 2 nsew
rlabel metal2 368 173 420 225 0 G
port 3 nsew
rlabel metal2 291 361 343 413 0 S
port 4 nsew
rlabel metal1 0 -70 58 -12 0 B
port 1 nsew
<< properties >>
string generator tests/cases/ring_cases.tcl
<< end >>
