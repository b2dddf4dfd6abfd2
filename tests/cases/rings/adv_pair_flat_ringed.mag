magic
tech ihp-sg13g2
timestamp 1798030876
<< nmos >>
rect 123 133 173 333
rect 211 133 261 333
rect 299 133 349 333
rect 387 133 437 333
rect 475 133 525 333
rect 563 133 613 333
<< ndiff >>
rect 89 326 123 333
rect 89 140 96 326
rect 112 140 123 326
rect 89 133 123 140
rect 173 326 211 333
rect 173 140 184 326
rect 200 140 211 326
rect 173 133 211 140
rect 261 326 299 333
rect 261 140 272 326
rect 288 140 299 326
rect 261 133 299 140
rect 349 326 387 333
rect 349 140 360 326
rect 376 140 387 326
rect 349 133 387 140
rect 437 326 475 333
rect 437 140 448 326
rect 464 140 475 326
rect 437 133 475 140
rect 525 326 563 333
rect 525 140 536 326
rect 552 140 563 326
rect 525 133 563 140
rect 613 326 647 333
rect 613 140 624 326
rect 640 140 647 326
rect 613 133 647 140
<< ndiffc >>
rect 96 140 112 326
rect 184 140 200 326
rect 272 140 288 326
rect 360 140 376 326
rect 448 140 464 326
rect 536 140 552 326
rect 624 140 640 326
<< psubdiff >>
rect 3 453 733 463
rect 3 13 13 453
rect 29 427 707 437
rect 29 39 39 427
rect 697 39 707 427
rect 29 29 707 39
rect 723 13 733 453
rect 3 3 733 13
<< psubdiffcont >>
rect 13 437 723 453
rect 13 29 29 437
rect 707 29 723 437
rect 13 13 723 29
<< poly >>
rect 123 363 173 370
rect 123 347 130 363
rect 166 347 173 363
rect 123 333 173 347
rect 211 363 261 370
rect 211 347 218 363
rect 254 347 261 363
rect 211 333 261 347
rect 299 363 349 370
rect 299 347 306 363
rect 342 347 349 363
rect 299 333 349 347
rect 387 333 437 370
rect 475 333 525 370
rect 563 363 613 370
rect 563 347 570 363
rect 606 347 613 363
rect 563 333 613 347
rect 123 96 173 133
rect 211 96 261 133
rect 299 96 349 133
rect 387 119 437 133
rect 387 103 394 119
rect 430 103 437 119
rect 387 96 437 103
rect 475 119 525 133
rect 475 103 482 119
rect 518 103 525 119
rect 475 96 525 103
rect 563 96 613 133
<< polycont >>
rect 130 347 166 363
rect 218 347 254 363
rect 306 347 342 363
rect 570 347 606 363
rect 394 103 430 119
rect 482 103 518 119
<< metal1 >>
rect 3 453 733 463
rect 3 13 13 453
rect 29 427 707 437
rect 29 39 39 427
rect 91 363 171 377
rect 91 347 130 363
rect 166 347 171 363
rect 213 372 347 377
rect 213 363 226 372
rect 246 363 314 372
rect 334 363 347 372
rect 213 347 218 363
rect 254 347 306 363
rect 342 347 347 363
rect 565 363 645 377
rect 565 347 570 363
rect 606 347 645 363
rect 91 326 117 347
rect 619 326 645 347
rect 91 321 96 326
rect 112 321 117 326
rect 91 301 94 321
rect 114 301 117 321
rect 91 140 96 301
rect 112 140 117 301
rect 179 321 184 326
rect 200 321 205 326
rect 179 301 182 321
rect 202 301 205 321
rect 179 140 184 301
rect 200 140 205 301
rect 267 269 272 326
rect 288 269 293 326
rect 267 249 270 269
rect 290 249 293 269
rect 267 140 272 249
rect 288 140 293 249
rect 355 321 360 326
rect 376 321 381 326
rect 355 301 358 321
rect 378 301 381 321
rect 355 140 360 301
rect 376 140 381 301
rect 443 217 448 326
rect 464 217 469 326
rect 443 197 446 217
rect 466 197 469 217
rect 443 140 448 197
rect 464 140 469 197
rect 531 321 536 326
rect 552 321 557 326
rect 531 301 534 321
rect 554 301 557 321
rect 531 140 536 301
rect 552 140 557 301
rect 619 321 624 326
rect 640 321 645 326
rect 619 301 622 321
rect 642 301 645 321
rect 619 140 624 301
rect 640 140 645 301
rect 389 103 394 119
rect 430 103 482 119
rect 518 103 523 119
rect 389 94 402 103
rect 422 94 490 103
rect 510 94 523 103
rect 389 89 523 94
rect 697 39 707 427
rect 29 29 707 39
rect 723 13 733 453
rect 3 3 733 13
<< via1 >>
rect 226 363 246 372
rect 314 363 334 372
rect 226 352 246 363
rect 314 352 334 363
rect 94 301 96 321
rect 96 301 112 321
rect 112 301 114 321
rect 182 301 184 321
rect 184 301 200 321
rect 200 301 202 321
rect 270 249 272 269
rect 272 249 288 269
rect 288 249 290 269
rect 358 301 360 321
rect 360 301 376 321
rect 376 301 378 321
rect 446 197 448 217
rect 448 197 464 217
rect 464 197 466 217
rect 534 301 536 321
rect 536 301 552 321
rect 552 301 554 321
rect 622 301 624 321
rect 624 301 640 321
rect 640 301 642 321
rect 402 103 422 114
rect 490 103 510 114
rect 402 94 422 103
rect 490 94 510 103
<< metal2 >>
rect 213 372 996 377
rect 213 352 226 372
rect 246 352 314 372
rect 334 352 971 372
rect 991 352 996 372
rect 213 347 996 352
rect 91 321 816 326
rect 91 301 94 321
rect 114 301 182 321
rect 202 301 358 321
rect 378 301 534 321
rect 554 301 622 321
rect 642 301 791 321
rect 811 301 816 321
rect 91 296 816 301
rect 91 269 876 274
rect 91 249 270 269
rect 290 249 851 269
rect 871 249 876 269
rect 91 244 876 249
rect 91 217 936 222
rect 91 197 446 217
rect 466 197 911 217
rect 931 197 936 217
rect 91 192 936 197
rect 389 114 1056 119
rect 389 94 402 114
rect 422 94 490 114
rect 510 94 1031 114
rect 1051 94 1056 114
rect 389 89 1056 94
<< via2 >>
rect 971 352 991 372
rect 791 301 811 321
rect 851 249 871 269
rect 911 197 931 217
rect 1031 94 1051 114
<< metal3 >>
rect 966 372 996 392
rect 966 352 971 372
rect 991 352 996 372
rect 786 321 816 341
rect 966 332 996 352
rect 786 301 791 321
rect 811 301 816 321
rect 786 281 816 301
rect 846 269 876 289
rect 846 249 851 269
rect 871 249 876 269
rect 846 229 876 249
rect 906 217 936 237
rect 906 197 911 217
rect 931 197 936 217
rect 906 177 936 197
rect 1026 114 1056 134
rect 1026 94 1031 114
rect 1051 94 1056 114
rect 1026 74 1056 94
<< labels >>
rlabel metal3 791 316 811 336 0 S
rlabel metal3 851 264 871 284 0 DA
rlabel metal3 911 212 931 232 0 DB
rlabel metal3 971 367 991 387 0 GA
rlabel metal3 1031 109 1051 129 0 GB
rlabel metal1 11 223 31 243 0 VSS
<< end >>
