magic
tech ihp-sg13g2
timestamp 1798020105
<< checkpaint >>
rect -1664 1411 1664 1579
rect -1664 1359 1804 1411
rect -1664 1270 1924 1359
rect -1664 1219 1984 1270
rect -1664 1144 2044 1219
rect -3597 -841 2044 1144
rect -3597 -1144 1924 -841
rect -1664 -1261 1664 -1144
<< nwell >>
rect -664 -261 664 579
<< pmos >>
rect -513 218 -463 418
rect -335 218 -285 418
rect -247 218 -197 418
rect -69 218 -19 418
rect 19 218 69 418
rect 197 218 247 418
rect 285 218 335 418
rect 463 218 513 418
rect -333 -100 -283 100
rect -245 -100 -195 100
rect -157 -100 -107 100
rect -69 -100 -19 100
rect 19 -100 69 100
rect 107 -100 157 100
rect 195 -100 245 100
rect 283 -100 333 100
<< pdiff >>
rect -547 411 -513 418
rect -547 225 -540 411
rect -524 225 -513 411
rect -547 218 -513 225
rect -463 411 -429 418
rect -463 225 -452 411
rect -436 225 -429 411
rect -463 218 -429 225
rect -369 411 -335 418
rect -369 225 -362 411
rect -346 225 -335 411
rect -369 218 -335 225
rect -285 411 -247 418
rect -285 225 -274 411
rect -258 225 -247 411
rect -285 218 -247 225
rect -197 411 -163 418
rect -197 225 -186 411
rect -170 225 -163 411
rect -197 218 -163 225
rect -103 411 -69 418
rect -103 225 -96 411
rect -80 225 -69 411
rect -103 218 -69 225
rect -19 411 19 418
rect -19 225 -8 411
rect 8 225 19 411
rect -19 218 19 225
rect 69 411 103 418
rect 69 225 80 411
rect 96 225 103 411
rect 69 218 103 225
rect 163 411 197 418
rect 163 225 170 411
rect 186 225 197 411
rect 163 218 197 225
rect 247 411 285 418
rect 247 225 258 411
rect 274 225 285 411
rect 247 218 285 225
rect 335 411 369 418
rect 335 225 346 411
rect 362 225 369 411
rect 335 218 369 225
rect 429 411 463 418
rect 429 225 436 411
rect 452 225 463 411
rect 429 218 463 225
rect 513 411 547 418
rect 513 225 524 411
rect 540 225 547 411
rect 513 218 547 225
rect -367 93 -333 100
rect -367 -93 -360 93
rect -344 -93 -333 93
rect -367 -100 -333 -93
rect -283 93 -245 100
rect -283 -93 -272 93
rect -256 -93 -245 93
rect -283 -100 -245 -93
rect -195 93 -157 100
rect -195 -93 -184 93
rect -168 -93 -157 93
rect -195 -100 -157 -93
rect -107 93 -69 100
rect -107 -93 -96 93
rect -80 -93 -69 93
rect -107 -100 -69 -93
rect -19 93 19 100
rect -19 -93 -8 93
rect 8 -93 19 93
rect -19 -100 19 -93
rect 69 93 107 100
rect 69 -93 80 93
rect 96 -93 107 93
rect 69 -100 107 -93
rect 157 93 195 100
rect 157 -93 168 93
rect 184 -93 195 93
rect 157 -100 195 -93
rect 245 93 283 100
rect 245 -93 256 93
rect 272 -93 283 93
rect 245 -100 283 -93
rect 333 93 367 100
rect 333 -93 344 93
rect 360 -93 367 93
rect 333 -100 367 -93
<< pdiffc >>
rect -540 225 -524 411
rect -452 225 -436 411
rect -362 225 -346 411
rect -274 225 -258 411
rect -186 225 -170 411
rect -96 225 -80 411
rect -8 225 8 411
rect 80 225 96 411
rect 170 225 186 411
rect 258 225 274 411
rect 346 225 362 411
rect 436 225 452 411
rect 524 225 540 411
rect -360 -93 -344 93
rect -272 -93 -256 93
rect -184 -93 -168 93
rect -96 -93 -80 93
rect -8 -93 8 93
rect 80 -93 96 93
rect 168 -93 184 93
rect 256 -93 272 93
rect 344 -93 360 93
<< nsubdiff >>
rect -633 538 633 548
rect -633 -220 -623 538
rect -607 512 607 522
rect -607 -194 -597 512
rect 597 -194 607 512
rect -607 -204 607 -194
rect 623 -220 633 538
rect -633 -230 633 -220
<< nsubdiffcont >>
rect -623 522 623 538
rect -623 -204 -607 522
rect 607 -204 623 522
rect -623 -220 623 -204
<< poly >>
rect -513 448 -463 455
rect -513 432 -506 448
rect -470 432 -463 448
rect -513 418 -463 432
rect -335 418 -285 455
rect -247 418 -197 455
rect -69 418 -19 455
rect 19 418 69 455
rect 197 418 247 455
rect 285 418 335 455
rect 463 448 513 455
rect 463 432 470 448
rect 506 432 513 448
rect 463 418 513 432
rect -513 181 -463 218
rect -335 204 -285 218
rect -335 188 -328 204
rect -292 188 -285 204
rect -335 181 -285 188
rect -247 204 -197 218
rect -247 188 -240 204
rect -204 188 -197 204
rect -247 181 -197 188
rect -69 204 -19 218
rect -69 188 -62 204
rect -26 188 -19 204
rect -69 181 -19 188
rect 19 204 69 218
rect 19 188 26 204
rect 62 188 69 204
rect 19 181 69 188
rect 197 204 247 218
rect 197 188 204 204
rect 240 188 247 204
rect 197 181 247 188
rect 285 204 335 218
rect 285 188 292 204
rect 328 188 335 204
rect 285 181 335 188
rect 463 181 513 218
rect -333 130 -283 137
rect -333 114 -326 130
rect -290 114 -283 130
rect -333 100 -283 114
rect -245 100 -195 137
rect -157 100 -107 137
rect -69 100 -19 137
rect 19 100 69 137
rect 107 100 157 137
rect 195 100 245 137
rect 283 130 333 137
rect 283 114 290 130
rect 326 114 333 130
rect 283 100 333 114
rect -333 -137 -283 -100
rect -245 -114 -195 -100
rect -245 -130 -238 -114
rect -202 -130 -195 -114
rect -245 -137 -195 -130
rect -157 -114 -107 -100
rect -157 -130 -150 -114
rect -114 -130 -107 -114
rect -157 -137 -107 -130
rect -69 -114 -19 -100
rect -69 -130 -62 -114
rect -26 -130 -19 -114
rect -69 -137 -19 -130
rect 19 -114 69 -100
rect 19 -130 26 -114
rect 62 -130 69 -114
rect 19 -137 69 -130
rect 107 -114 157 -100
rect 107 -130 114 -114
rect 150 -130 157 -114
rect 107 -137 157 -130
rect 195 -114 245 -100
rect 195 -130 202 -114
rect 238 -130 245 -114
rect 195 -137 245 -130
rect 283 -137 333 -100
<< polycont >>
rect -506 432 -470 448
rect 470 432 506 448
rect -328 188 -292 204
rect -240 188 -204 204
rect -62 188 -26 204
rect 26 188 62 204
rect 204 188 240 204
rect 292 188 328 204
rect -326 114 -290 130
rect 290 114 326 130
rect -238 -130 -202 -114
rect -150 -130 -114 -114
rect -62 -130 -26 -114
rect 26 -130 62 -114
rect 114 -130 150 -114
rect 202 -130 238 -114
<< metal1 >>
rect -633 538 633 548
rect -633 -220 -623 538
rect -607 512 607 522
rect -607 333 -597 512
rect -545 448 -465 462
rect -545 432 -506 448
rect -470 432 -465 448
rect 431 448 511 462
rect 431 432 470 448
rect 506 432 511 448
rect -545 411 -519 432
rect 431 411 457 432
rect -545 333 -540 411
rect -607 303 -540 333
rect -607 -194 -597 303
rect -545 225 -540 303
rect -524 333 -519 411
rect -457 333 -452 411
rect -524 303 -452 333
rect -524 225 -519 303
rect -457 225 -452 303
rect -436 333 -431 411
rect -436 303 -429 333
rect -436 225 -431 303
rect -367 302 -362 411
rect -346 302 -341 411
rect -367 282 -364 302
rect -344 282 -341 302
rect -367 225 -362 282
rect -346 225 -341 282
rect -279 250 -274 411
rect -258 250 -253 411
rect -279 230 -276 250
rect -256 230 -253 250
rect -279 225 -274 230
rect -258 225 -253 230
rect -191 302 -186 411
rect -170 302 -165 411
rect -191 282 -188 302
rect -168 282 -165 302
rect -191 225 -186 282
rect -170 225 -165 282
rect -101 406 -96 411
rect -80 406 -75 411
rect -101 386 -98 406
rect -78 386 -75 406
rect -101 225 -96 386
rect -80 225 -75 386
rect -13 354 -8 411
rect 8 354 13 411
rect -13 334 -10 354
rect 10 334 13 354
rect -13 225 -8 334
rect 8 225 13 334
rect 75 406 80 411
rect 96 406 101 411
rect 75 386 78 406
rect 98 386 101 406
rect 75 225 80 386
rect 96 225 101 386
rect 165 302 170 411
rect 186 302 191 411
rect 165 282 168 302
rect 188 282 191 302
rect 165 225 170 282
rect 186 225 191 282
rect 253 250 258 411
rect 274 250 279 411
rect 253 230 256 250
rect 276 230 279 250
rect 253 225 258 230
rect 274 225 279 230
rect 341 302 346 411
rect 362 302 367 411
rect 431 333 436 411
rect 429 303 436 333
rect 341 282 344 302
rect 364 282 367 302
rect 341 225 346 282
rect 362 225 367 282
rect 431 225 436 303
rect 452 333 457 411
rect 519 333 524 411
rect 452 303 524 333
rect 452 225 457 303
rect 519 225 524 303
rect 540 333 545 411
rect 597 333 607 512
rect 540 303 607 333
rect 540 225 545 303
rect -333 188 -328 204
rect -292 188 -240 204
rect -204 188 -199 204
rect -333 179 -320 188
rect -300 179 -232 188
rect -212 179 -199 188
rect -333 174 -199 179
rect -67 188 -62 204
rect -26 188 26 204
rect 62 188 67 204
rect -67 179 -54 188
rect -34 179 34 188
rect 54 179 67 188
rect -67 174 67 179
rect 199 188 204 204
rect 240 188 292 204
rect 328 188 333 204
rect 199 179 212 188
rect 232 179 300 188
rect 320 179 333 188
rect 199 174 333 179
rect -365 130 -285 144
rect -365 114 -326 130
rect -290 114 -285 130
rect 285 130 365 144
rect 285 114 290 130
rect 326 114 365 130
rect -365 93 -339 114
rect 339 93 365 114
rect -365 88 -360 93
rect -344 88 -339 93
rect -365 68 -362 88
rect -342 68 -339 88
rect -365 -93 -360 68
rect -344 -93 -339 68
rect -277 88 -272 93
rect -256 88 -251 93
rect -277 68 -274 88
rect -254 68 -251 88
rect -277 -93 -272 68
rect -256 -93 -251 68
rect -189 -16 -184 93
rect -168 -16 -163 93
rect -189 -36 -186 -16
rect -166 -36 -163 -16
rect -189 -93 -184 -36
rect -168 -93 -163 -36
rect -101 88 -96 93
rect -80 88 -75 93
rect -101 68 -98 88
rect -78 68 -75 88
rect -101 -93 -96 68
rect -80 -93 -75 68
rect -13 36 -8 93
rect 8 36 13 93
rect -13 16 -10 36
rect 10 16 13 36
rect -13 -93 -8 16
rect 8 -93 13 16
rect 75 88 80 93
rect 96 88 101 93
rect 75 68 78 88
rect 98 68 101 88
rect 75 -93 80 68
rect 96 -93 101 68
rect 163 -16 168 93
rect 184 -16 189 93
rect 163 -36 166 -16
rect 186 -36 189 -16
rect 163 -93 168 -36
rect 184 -93 189 -36
rect 251 88 256 93
rect 272 88 277 93
rect 251 68 254 88
rect 274 68 277 88
rect 251 -93 256 68
rect 272 -93 277 68
rect 339 88 344 93
rect 360 88 365 93
rect 339 68 342 88
rect 362 68 365 88
rect 339 -93 344 68
rect 360 -93 365 68
rect -243 -130 -238 -114
rect -202 -130 -150 -114
rect -114 -130 -62 -114
rect -26 -130 26 -114
rect 62 -130 114 -114
rect 150 -130 202 -114
rect 238 -130 243 -114
rect -243 -139 -230 -130
rect -210 -139 -142 -130
rect -122 -139 -54 -130
rect -34 -139 34 -130
rect 54 -139 122 -130
rect 142 -139 210 -130
rect 230 -139 243 -130
rect -243 -144 243 -139
rect 597 -194 607 303
rect -607 -204 607 -194
rect 623 -220 633 538
rect -633 -230 633 -220
<< via1 >>
rect -364 282 -362 302
rect -362 282 -346 302
rect -346 282 -344 302
rect -276 230 -274 250
rect -274 230 -258 250
rect -258 230 -256 250
rect -188 282 -186 302
rect -186 282 -170 302
rect -170 282 -168 302
rect -98 386 -96 406
rect -96 386 -80 406
rect -80 386 -78 406
rect -10 334 -8 354
rect -8 334 8 354
rect 8 334 10 354
rect 78 386 80 406
rect 80 386 96 406
rect 96 386 98 406
rect 168 282 170 302
rect 170 282 186 302
rect 186 282 188 302
rect 256 230 258 250
rect 258 230 274 250
rect 274 230 276 250
rect 344 282 346 302
rect 346 282 362 302
rect 362 282 364 302
rect -320 188 -300 199
rect -232 188 -212 199
rect -320 179 -300 188
rect -232 179 -212 188
rect -54 188 -34 199
rect 34 188 54 199
rect -54 179 -34 188
rect 34 179 54 188
rect 212 188 232 199
rect 300 188 320 199
rect 212 179 232 188
rect 300 179 320 188
rect -362 68 -360 88
rect -360 68 -344 88
rect -344 68 -342 88
rect -274 68 -272 88
rect -272 68 -256 88
rect -256 68 -254 88
rect -186 -36 -184 -16
rect -184 -36 -168 -16
rect -168 -36 -166 -16
rect -98 68 -96 88
rect -96 68 -80 88
rect -80 68 -78 88
rect -10 16 -8 36
rect -8 16 8 36
rect 8 16 10 36
rect 78 68 80 88
rect 80 68 96 88
rect 96 68 98 88
rect 166 -36 168 -16
rect 168 -36 184 -16
rect 184 -36 186 -16
rect 254 68 256 88
rect 256 68 272 88
rect 272 68 274 88
rect 342 68 344 88
rect 344 68 360 88
rect 360 68 362 88
rect -230 -130 -210 -119
rect -142 -130 -122 -119
rect -54 -130 -34 -119
rect 34 -130 54 -119
rect 122 -130 142 -119
rect 210 -130 230 -119
rect -230 -139 -210 -130
rect -142 -139 -122 -130
rect -54 -139 -34 -130
rect 34 -139 54 -130
rect 122 -139 142 -130
rect 210 -139 230 -130
<< metal2 >>
rect -101 406 804 411
rect -101 386 -98 406
rect -78 386 78 406
rect 98 386 779 406
rect 799 386 804 406
rect -101 381 804 386
rect -101 354 924 359
rect -101 334 -10 354
rect 10 334 899 354
rect 919 334 924 354
rect -101 329 924 334
rect -367 302 864 307
rect -367 282 -364 302
rect -344 282 -188 302
rect -168 282 168 302
rect 188 282 344 302
rect 364 282 839 302
rect 859 282 864 302
rect -367 277 864 282
rect -367 250 984 255
rect -367 230 -276 250
rect -256 230 256 250
rect 276 230 959 250
rect 979 230 984 250
rect -367 225 984 230
rect -333 199 1044 204
rect -333 179 -320 199
rect -300 179 -232 199
rect -212 179 -54 199
rect -34 179 34 199
rect 54 179 212 199
rect 232 179 300 199
rect 320 179 1019 199
rect 1039 179 1044 199
rect -333 174 1044 179
rect -365 88 744 93
rect -365 68 -362 88
rect -342 68 -274 88
rect -254 68 -98 88
rect -78 68 78 88
rect 98 68 254 88
rect 274 68 342 88
rect 362 68 719 88
rect 739 68 744 88
rect -365 63 744 68
rect -365 36 804 41
rect -365 16 -10 36
rect 10 16 779 36
rect 799 16 804 36
rect -365 11 804 16
rect -365 -16 864 -11
rect -365 -36 -186 -16
rect -166 -36 166 -16
rect 186 -36 839 -16
rect 859 -36 864 -16
rect -365 -41 864 -36
rect -243 -119 924 -114
rect -243 -139 -230 -119
rect -210 -139 -142 -119
rect -122 -139 -54 -119
rect -34 -139 34 -119
rect 54 -139 122 -119
rect 142 -139 210 -119
rect 230 -139 899 -119
rect 919 -139 924 -119
rect -243 -144 924 -139
<< via2 >>
rect 779 386 799 406
rect 899 334 919 354
rect 839 282 859 302
rect 959 230 979 250
rect 1019 179 1039 199
rect 719 68 739 88
rect 779 16 799 36
rect 839 -36 859 -16
rect 899 -139 919 -119
<< metal3 >>
rect 774 406 804 411
rect 774 386 779 406
rect 799 386 804 406
rect 714 88 744 108
rect 714 68 719 88
rect 739 68 744 88
rect 714 48 744 68
rect 774 36 804 386
rect 894 354 924 359
rect 894 334 899 354
rect 919 334 924 354
rect 774 16 779 36
rect 799 16 804 36
rect 774 11 804 16
rect 834 302 864 307
rect 834 282 839 302
rect 859 282 864 302
rect 834 -16 864 282
rect 834 -36 839 -16
rect 859 -36 864 -16
rect 834 -41 864 -36
rect 894 -119 924 334
rect 954 250 984 270
rect 954 230 959 250
rect 979 230 984 250
rect 954 210 984 230
rect 1014 199 1044 219
rect 1014 179 1019 199
rect 1039 179 1044 199
rect 1014 159 1044 179
rect 894 -139 899 -119
rect 919 -139 924 -119
rect 894 -144 924 -139
<< properties >>
string primitive mirror_cascode
<< end >>
