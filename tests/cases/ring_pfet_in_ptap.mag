magic
tech sky130A
magscale 1 2
timestamp 1798192044
<< checkpaint >>
rect -1342 -1342 2142 2142
<< nwell >>
rect 200 448 500 604
<< pmos >>
rect 292 484 322 568
rect 378 484 408 568
<< pdiff >>
rect 236 556 292 568
rect 236 496 247 556
rect 281 496 292 556
rect 236 484 292 496
rect 322 556 378 568
rect 322 496 333 556
rect 367 496 378 556
rect 322 484 378 496
rect 408 556 464 568
rect 408 496 419 556
rect 453 496 464 556
rect 408 484 464 496
<< pdiffc >>
rect 247 496 281 556
rect 333 496 367 556
rect 419 496 453 556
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
rect 292 568 322 594
rect 378 568 408 594
rect 292 364 322 484
rect 378 364 408 484
rect 292 348 408 364
rect 292 314 302 348
rect 398 314 408 348
rect 292 298 408 314
<< polycont >>
rect 302 314 398 348
<< locali >>
rect -74 858 874 874
rect -74 -58 -58 858
rect -24 808 824 824
rect -24 -8 -8 808
rect 247 556 281 572
rect 247 480 281 496
rect 333 556 367 572
rect 333 480 367 496
rect 419 556 453 572
rect 419 480 453 496
rect 302 348 398 364
rect 302 298 398 314
rect 808 -8 824 808
rect -24 -24 824 -8
rect 858 -58 874 858
rect -74 -74 874 -58
<< viali >>
rect -58 824 858 858
rect -58 -24 -24 824
rect 247 496 281 556
rect 333 496 367 556
rect 419 496 453 556
rect 302 314 398 348
rect 824 -24 858 824
rect -58 -58 858 -24
<< metal1 >>
rect -70 858 870 870
rect -70 -58 -58 858
rect -24 812 824 824
rect -24 -12 -12 812
rect 324 660 376 666
rect 324 602 376 608
rect 241 556 287 568
rect 241 496 247 556
rect 281 496 287 556
rect 241 452 287 496
rect 327 556 373 602
rect 327 496 333 556
rect 367 496 373 556
rect 327 484 373 496
rect 413 556 459 568
rect 413 496 419 556
rect 453 496 459 556
rect 413 452 459 496
rect 241 446 459 452
rect 241 394 247 446
rect 453 394 459 446
rect 241 388 459 394
rect 296 348 404 360
rect 296 314 302 348
rect 398 314 404 348
rect 296 302 404 314
rect 324 258 376 302
rect 324 200 376 206
rect 812 -12 824 812
rect -24 -24 824 -12
rect 858 -58 870 858
rect -70 -70 870 -58
<< via1 >>
rect 324 608 376 660
rect 247 394 453 446
rect 324 206 376 258
<< metal2 >>
rect 318 608 324 660
rect 376 608 382 660
rect 241 394 247 446
rect 453 394 459 446
rect 318 206 324 258
rect 376 206 382 258
<< labels >>
rlabel metal1 0 -70 58 -12 0 B
port 1 nsew
rlabel metal2 318 608 370 660 0 D
rlabel metal2 318 206 370 258 0 G
rlabel metal2 241 394 293 446 0 S
<< properties >>
string generator tests/cases/ring_cases.tcl
<< end >>
