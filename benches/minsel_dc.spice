minsel_dc: DC transfer of the minimum-current selector
* The bias code sets every current by the converter's law I_U (code + 1/4). A row's `at` overrides code.
.param code=8
.param unit=1.2u
* The input stage runs the selector at sense_fraction of its tail current, so the deck's tail, the selector's
* full-scale input, is that fraction of I_U (code + 1/4).
.param sense_fraction=0.2
.param tail={sense_fraction*unit*(code+0.25)}
* Bias currents into IBN and IBC per ampere of tail current
.param ibn_ratio=0.2 ibc_ratio=0.2
* Give Newton more iterations at the run's starting operating point before ngspice falls back to gmin
* and source stepping, because a fallback that ends in its transient operating point can land on a dead
* selector.
.option itl1=500
* Solve with KLU, which runs the deck four times faster than Sparse on the extracted cell with its compensation and
* start-up comparator. KLU stalled on the planted fault with the deck of six transients on earlier layouts; the guide
* "Benches", section "Run time" of minsel_dc, records where it was tried again.
.options klu

VDD vdd 0 {vdd}
* Carry the tail current in VTAIL, so that every sweep file records the current it was judged at
VTAIL tail 0 {tail}

* bias: converter outputs, standard PMOS mirrors from reference diodes
IREFN refn 0 {ibn_ratio*tail}
XMREFN refn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBN ibn refn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
IREFC refc 0 {ibc_ratio*tail}
XMREFC refc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XMOBC ibc refc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2

* input currents
* VP1 and VP2 set each input in percent of tail, and ER1 and ER2 add VRAMP1 and VRAMP2 to them. The netlist
* leaves both gains at 0, so that an operating point or a .dc sweep of VP1 and VP2 sees the inputs at VP1 and
* VP2. The control section sets VP1 and VP2 to 0 and both gains to 1, and the inputs then follow VRAMP1 and
* VRAMP2 through the six sweeps of one transient, which start 116 s apart. In each sweep the swept input rises
* 1 % a second from 9 % to 120 % with a corner at every whole second, so that ngspice solves each grid point
* itself, and the held input stays on its value. Each sweep starts one step below the grid, because the
* operating point at the first sweep's start is converged only to reltol, and the grid's first point then
* comes from the transient like every other.
* Between two sweeps both inputs move in a straight line over 5 s to the next sweep's start, far slower
* than the cell's microsecond time constants. Alternate the swept input, because the larger input then stays
* the larger one through each move and the selector never switches over in it. Moves that crossed the inputs
* cut the time step below 10 us and nearly doubled the Newton iterations of the transient on the schematic.
VP1 p1a 0 25
ER1 p1 p1a ramp1 0 0
VP2 p2a 0 25
ER2 p2 p2a ramp2 0 0
VRAMP1 ramp1 0 PWL(
* sweep in1 held 25
+ 0 9 1 10 2 11 3 12 4 13 5 14 6 15 7 16 8 17 9 18 10 19 11 20 12 21 13 22 14 23 15 24 16 25 17 26 18 27 19 28
+ 20 29 21 30 22 31 23 32 24 33 25 34 26 35 27 36 28 37 29 38 30 39 31 40 32 41 33 42 34 43 35 44 36 45 37 46
+ 38 47 39 48 40 49 41 50 42 51 43 52 44 53 45 54 46 55 47 56 48 57 49 58 50 59 51 60 52 61 53 62 54 63 55 64
+ 56 65 57 66 58 67 59 68 60 69 61 70 62 71 63 72 64 73 65 74 66 75 67 76 68 77 69 78 70 79 71 80 72 81 73 82
+ 74 83 75 84 76 85 77 86 78 87 79 88 80 89 81 90 82 91 83 92 84 93 85 94 86 95 87 96 88 97 89 98 90 99 91 100
+ 92 101 93 102 94 103 95 104 96 105 97 106 98 107 99 108 100 109 101 110 102 111 103 112 104 113 105 114
+ 106 115 107 116 108 117 109 118 110 119 111 120
* sweep in2 held 25
+ 116 25 227 25
* sweep in1 held 50
+ 232 9 233 10 234 11 235 12 236 13 237 14 238 15 239 16 240 17 241 18 242 19 243 20 244 21 245 22 246 23 247 24
+ 248 25 249 26 250 27 251 28 252 29 253 30 254 31 255 32 256 33 257 34 258 35 259 36 260 37 261 38 262 39
+ 263 40 264 41 265 42 266 43 267 44 268 45 269 46 270 47 271 48 272 49 273 50 274 51 275 52 276 53 277 54
+ 278 55 279 56 280 57 281 58 282 59 283 60 284 61 285 62 286 63 287 64 288 65 289 66 290 67 291 68 292 69
+ 293 70 294 71 295 72 296 73 297 74 298 75 299 76 300 77 301 78 302 79 303 80 304 81 305 82 306 83 307 84
+ 308 85 309 86 310 87 311 88 312 89 313 90 314 91 315 92 316 93 317 94 318 95 319 96 320 97 321 98 322 99
+ 323 100 324 101 325 102 326 103 327 104 328 105 329 106 330 107 331 108 332 109 333 110 334 111 335 112
+ 336 113 337 114 338 115 339 116 340 117 341 118 342 119 343 120
* sweep in2 held 50
+ 348 50 459 50
* sweep in1 held 100
+ 464 9 465 10 466 11 467 12 468 13 469 14 470 15 471 16 472 17 473 18 474 19 475 20 476 21 477 22 478 23 479 24
+ 480 25 481 26 482 27 483 28 484 29 485 30 486 31 487 32 488 33 489 34 490 35 491 36 492 37 493 38 494 39
+ 495 40 496 41 497 42 498 43 499 44 500 45 501 46 502 47 503 48 504 49 505 50 506 51 507 52 508 53 509 54
+ 510 55 511 56 512 57 513 58 514 59 515 60 516 61 517 62 518 63 519 64 520 65 521 66 522 67 523 68 524 69
+ 525 70 526 71 527 72 528 73 529 74 530 75 531 76 532 77 533 78 534 79 535 80 536 81 537 82 538 83 539 84
+ 540 85 541 86 542 87 543 88 544 89 545 90 546 91 547 92 548 93 549 94 550 95 551 96 552 97 553 98 554 99
+ 555 100 556 101 557 102 558 103 559 104 560 105 561 106 562 107 563 108 564 109 565 110 566 111 567 112
+ 568 113 569 114 570 115 571 116 572 117 573 118 574 119 575 120
* sweep in2 held 100
+ 580 100 691 100)
VRAMP2 ramp2 0 PWL(
* sweep in1 held 25
+ 0 25 111 25
* sweep in2 held 25
+ 116 9 117 10 118 11 119 12 120 13 121 14 122 15 123 16 124 17 125 18 126 19 127 20 128 21 129 22 130 23 131 24
+ 132 25 133 26 134 27 135 28 136 29 137 30 138 31 139 32 140 33 141 34 142 35 143 36 144 37 145 38 146 39
+ 147 40 148 41 149 42 150 43 151 44 152 45 153 46 154 47 155 48 156 49 157 50 158 51 159 52 160 53 161 54
+ 162 55 163 56 164 57 165 58 166 59 167 60 168 61 169 62 170 63 171 64 172 65 173 66 174 67 175 68 176 69
+ 177 70 178 71 179 72 180 73 181 74 182 75 183 76 184 77 185 78 186 79 187 80 188 81 189 82 190 83 191 84
+ 192 85 193 86 194 87 195 88 196 89 197 90 198 91 199 92 200 93 201 94 202 95 203 96 204 97 205 98 206 99
+ 207 100 208 101 209 102 210 103 211 104 212 105 213 106 214 107 215 108 216 109 217 110 218 111 219 112
+ 220 113 221 114 222 115 223 116 224 117 225 118 226 119 227 120
* sweep in1 held 50
+ 232 50 343 50
* sweep in2 held 50
+ 348 9 349 10 350 11 351 12 352 13 353 14 354 15 355 16 356 17 357 18 358 19 359 20 360 21 361 22 362 23 363 24
+ 364 25 365 26 366 27 367 28 368 29 369 30 370 31 371 32 372 33 373 34 374 35 375 36 376 37 377 38 378 39
+ 379 40 380 41 381 42 382 43 383 44 384 45 385 46 386 47 387 48 388 49 389 50 390 51 391 52 392 53 393 54
+ 394 55 395 56 396 57 397 58 398 59 399 60 400 61 401 62 402 63 403 64 404 65 405 66 406 67 407 68 408 69
+ 409 70 410 71 411 72 412 73 413 74 414 75 415 76 416 77 417 78 418 79 419 80 420 81 421 82 422 83 423 84
+ 424 85 425 86 426 87 427 88 428 89 429 90 430 91 431 92 432 93 433 94 434 95 435 96 436 97 437 98 438 99
+ 439 100 440 101 441 102 442 103 443 104 444 105 445 106 446 107 447 108 448 109 449 110 450 111 451 112
+ 452 113 453 114 454 115 455 116 456 117 457 118 458 119 459 120
* sweep in1 held 100
+ 464 100 575 100
* sweep in2 held 100
+ 580 9 581 10 582 11 583 12 584 13 585 14 586 15 587 16 588 17 589 18 590 19 591 20 592 21 593 22 594 23 595 24
+ 596 25 597 26 598 27 599 28 600 29 601 30 602 31 603 32 604 33 605 34 606 35 607 36 608 37 609 38 610 39
+ 611 40 612 41 613 42 614 43 615 44 616 45 617 46 618 47 619 48 620 49 621 50 622 51 623 52 624 53 625 54
+ 626 55 627 56 628 57 629 58 630 59 631 60 632 61 633 62 634 63 635 64 636 65 637 66 638 67 639 68 640 69
+ 641 70 642 71 643 72 644 73 645 74 646 75 647 76 648 77 649 78 650 79 651 80 652 81 653 82 654 83 655 84
+ 656 85 657 86 658 87 659 88 660 89 661 90 662 91 663 92 664 93 665 94 666 95 667 96 668 97 669 98 670 99
+ 671 100 672 101 673 102 674 103 675 104 676 105 677 106 678 107 679 108 680 109 681 110 682 111 683 112
+ 684 113 685 114 686 115 687 116 688 117 689 118 690 119 691 120)
* IN1 is fed through a standard-threshold PMOS sense device, as the input stage feeds it. Its gate sits on a
* diode copy carrying the same current, so its source stays near VDD as a current source's would.
G1D s1 0 p1 0 {tail/100}
XS1D s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=9
G1 vdd f1 p1 0 {tail/100}
* Read the input at its source, before the sense device's junctions take their share
VF1 f1 m1 0
XS1 a1 s1 m1 vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=9
VM1 a1 in1 0
* IN2 is drawn through a low-threshold NMOS sense device in the same way.
G2D vdd s2 p2 0 {tail/100}
XS2D s2 s2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.662 l=4 m=10
G2 f2 0 p2 0 {tail/100}
VF2 m2 f2 0
XS2 a2 s2 m2 0 sky130_fd_pr__nfet_01v8_lvt w=0.662 l=4 m=10
VM2 in2 a2 0
* The sense devices' source junctions bound each ideal feed about 0.5 V beyond its rail. Their
* current leaves the input at IN1 or IN2 short of its source, and the output's error against the source
* counts that share against the selector.

* output: a standard-threshold PMOS diode, as the input stage's copy of the output presents
XOUT od od vdd vdd sky130_fd_pr__pfet_01v8 w=4.419 l=4 m=10
VOUT od out 0

XDUT in1 in2 out vdd 0 ibn ibc minsel

.control
* write one sweep column and a header
set wr_singlescale
set wr_vecnames
* Print 16 digits, because the run's time reaches 691 s, where 11 digits would print a point a few
* nanoseconds before a corner at the corner's own time.
set numdgt=15
* Sweep the inputs as slow transient ramps rather than .dc sweeps. Each point then starts from the point
* before it with the node capacitances in the matrix, which converges where .dc needed gmin stepping at most
* points. The ramps and the .dc form of this bench agree within ngspice's reltol, which a test holds at tt.
* Run all six sweeps in one transient, so that ngspice solves one operating point only, at the start of the
* first sweep. Each operating point took about 1000 Newton iterations on the extracted cell, as many as 500
* points of a ramp.
alter VP1 dc = 0
alter VP2 dc = 0
alter @ER1[gain] = 1
alter @ER2[gain] = 1
echo minsel_dc: sweeps started
tran 1 691 0 1
echo minsel_dc: sweeps ended
* Keep the run's vectors, because each sweep below replaces the scale by its own part of it.
let run_time = time
let run_percent1 = @VP1[dc] + @ER1[gain] * v(ramp1)
let run_percent2 = @VP2[dc] + @ER2[gain] * v(ramp2)
let run_source1 = i(VF1)
let run_source2 = i(VF2)
let run_i1 = i(VM1)
let run_i2 = i(VM2)
let run_iout = i(VOUT)
* Write every point that ngspice solved in each sweep, from 9 % at its start to 120 % at its end. Take the
* points within 1 ms beyond both ends too, so that a corner that ngspice reached a rounding step late still
* counts. Do not run linearize, because it fits across two points a few nanoseconds apart at some whole
* seconds and moved a held source by 2.5e-6 of its value in one run. minsel_dc.py picks the point that
* ngspice solved at each whole second.
let start = 0
foreach held 25 50 100
  * I1 swept against I2 held
  let first = floor(mean(run_time lt start - 0.001) * length(run_time) + 0.5)
  let last = floor(mean(run_time lt start + 111.001) * length(run_time) + 0.5) - 1
  let time = run_time[first, last]
  let percent = run_percent1[first, last]
  let source1 = run_source1[first, last]
  let source2 = run_source2[first, last]
  let i1 = run_i1[first, last]
  let i2 = run_i2[first, last]
  let iout = run_iout[first, last]
  let tail = @VTAIL[dc] + 0 * time
  wrdata sweep_in1_held_{$held}.txt percent source1 source2 i1 i2 iout tail
  let start = start + 116
  * I2 swept against I1 held
  let first = floor(mean(run_time lt start - 0.001) * length(run_time) + 0.5)
  let last = floor(mean(run_time lt start + 111.001) * length(run_time) + 0.5) - 1
  let time = run_time[first, last]
  let percent = run_percent2[first, last]
  let source1 = run_source1[first, last]
  let source2 = run_source2[first, last]
  let i1 = run_i1[first, last]
  let i2 = run_i2[first, last]
  let iout = run_iout[first, last]
  let tail = @VTAIL[dc] + 0 * time
  wrdata sweep_in2_held_{$held}.txt percent source1 source2 i1 i2 iout tail
  let start = start + 116
end
.endc
.end
