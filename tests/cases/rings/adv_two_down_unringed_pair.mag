magic
tech ihp-sg13g2
timestamp 1798030876
<< checkpaint >>
rect -1365 -1230 1688 1230
<< nmos >>
rect -245 -100 -195 100
rect -157 -100 -107 100
rect -69 -100 -19 100
rect 19 -100 69 100
rect 107 -100 157 100
rect 195 -100 245 100
<< ndiff >>
rect -279 93 -245 100
rect -279 -93 -272 93
rect -256 -93 -245 93
rect -279 -100 -245 -93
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
rect 245 93 279 100
rect 245 -93 256 93
rect 272 -93 279 93
rect 245 -100 279 -93
<< ndiffc >>
rect -272 -93 -256 93
rect -184 -93 -168 93
rect -96 -93 -80 93
rect -8 -93 8 93
rect 80 -93 96 93
rect 168 -93 184 93
rect 256 -93 272 93
<< poly >>
rect -245 130 -195 137
rect -245 114 -238 130
rect -202 114 -195 130
rect -245 100 -195 114
rect -157 130 -107 137
rect -157 114 -150 130
rect -114 114 -107 130
rect -157 100 -107 114
rect -69 130 -19 137
rect -69 114 -62 130
rect -26 114 -19 130
rect -69 100 -19 114
rect 19 100 69 137
rect 107 100 157 137
rect 195 130 245 137
rect 195 114 202 130
rect 238 114 245 130
rect 195 100 245 114
rect -245 -137 -195 -100
rect -157 -137 -107 -100
rect -69 -137 -19 -100
rect 19 -114 69 -100
rect 19 -130 26 -114
rect 62 -130 69 -114
rect 19 -137 69 -130
rect 107 -114 157 -100
rect 107 -130 114 -114
rect 150 -130 157 -114
rect 107 -137 157 -130
rect 195 -137 245 -100
<< polycont >>
rect -238 114 -202 130
rect -150 114 -114 130
rect -62 114 -26 130
rect 202 114 238 130
rect 26 -130 62 -114
rect 114 -130 150 -114
<< metal1 >>
rect -365 194 365 230
rect -365 -194 -329 194
rect -277 130 -197 144
rect -277 114 -238 130
rect -202 114 -197 130
rect -155 139 -21 144
rect -155 130 -142 139
rect -122 130 -54 139
rect -34 130 -21 139
rect -155 114 -150 130
rect -114 114 -62 130
rect -26 114 -21 130
rect 197 130 277 144
rect 197 114 202 130
rect 238 114 277 130
rect -277 93 -251 114
rect 251 93 277 114
rect -277 88 -272 93
rect -256 88 -251 93
rect -277 68 -274 88
rect -254 68 -251 88
rect -277 -93 -272 68
rect -256 -93 -251 68
rect -189 88 -184 93
rect -168 88 -163 93
rect -189 68 -186 88
rect -166 68 -163 88
rect -189 -93 -184 68
rect -168 -93 -163 68
rect -101 36 -96 93
rect -80 36 -75 93
rect -101 16 -98 36
rect -78 16 -75 36
rect -101 -93 -96 16
rect -80 -93 -75 16
rect -13 88 -8 93
rect 8 88 13 93
rect -13 68 -10 88
rect 10 68 13 88
rect -13 -93 -8 68
rect 8 -93 13 68
rect 75 -16 80 93
rect 96 -16 101 93
rect 75 -36 78 -16
rect 98 -36 101 -16
rect 75 -93 80 -36
rect 96 -93 101 -36
rect 163 88 168 93
rect 184 88 189 93
rect 163 68 166 88
rect 186 68 189 88
rect 163 -93 168 68
rect 184 -93 189 68
rect 251 88 256 93
rect 272 88 277 93
rect 251 68 254 88
rect 274 68 277 88
rect 251 -93 256 68
rect 272 -93 277 68
rect 21 -130 26 -114
rect 62 -130 114 -114
rect 150 -130 155 -114
rect 21 -139 34 -130
rect 54 -139 122 -130
rect 142 -139 155 -130
rect 21 -144 155 -139
rect 329 -194 365 194
rect -365 -230 365 -194
<< via1 >>
rect -142 130 -122 139
rect -54 130 -34 139
rect -142 119 -122 130
rect -54 119 -34 130
rect -274 68 -272 88
rect -272 68 -256 88
rect -256 68 -254 88
rect -186 68 -184 88
rect -184 68 -168 88
rect -168 68 -166 88
rect -98 16 -96 36
rect -96 16 -80 36
rect -80 16 -78 36
rect -10 68 -8 88
rect -8 68 8 88
rect 8 68 10 88
rect 78 -36 80 -16
rect 80 -36 96 -16
rect 96 -36 98 -16
rect 166 68 168 88
rect 168 68 184 88
rect 184 68 186 88
rect 254 68 256 88
rect 256 68 272 88
rect 272 68 274 88
rect 34 -130 54 -119
rect 122 -130 142 -119
rect 34 -139 54 -130
rect 122 -139 142 -130
<< metal2 >>
rect -155 139 628 144
rect -155 119 -142 139
rect -122 119 -54 139
rect -34 119 603 139
rect 623 119 628 139
rect -155 114 628 119
rect -277 88 448 93
rect -277 68 -274 88
rect -254 68 -186 88
rect -166 68 -10 88
rect 10 68 166 88
rect 186 68 254 88
rect 274 68 423 88
rect 443 68 448 88
rect -277 63 448 68
rect -277 36 508 41
rect -277 16 -98 36
rect -78 16 483 36
rect 503 16 508 36
rect -277 11 508 16
rect -277 -16 568 -11
rect -277 -36 78 -16
rect 98 -36 543 -16
rect 563 -36 568 -16
rect -277 -41 568 -36
rect 21 -119 688 -114
rect 21 -139 34 -119
rect 54 -139 122 -119
rect 142 -139 663 -119
rect 683 -139 688 -119
rect 21 -144 688 -139
<< via2 >>
rect 603 119 623 139
rect 423 68 443 88
rect 483 16 503 36
rect 543 -36 563 -16
rect 663 -139 683 -119
<< metal3 >>
rect 598 139 628 159
rect 598 119 603 139
rect 623 119 628 139
rect 418 88 448 108
rect 598 99 628 119
rect 418 68 423 88
rect 443 68 448 88
rect 418 48 448 68
rect 478 36 508 56
rect 478 16 483 36
rect 503 16 508 36
rect 478 -4 508 16
rect 538 -16 568 4
rect 538 -36 543 -16
rect 563 -36 568 -16
rect 538 -56 568 -36
rect 658 -119 688 -99
rect 658 -139 663 -119
rect 683 -139 688 -119
rect 658 -159 688 -139
<< properties >>
string primitive pair_interdigitated
<< end >>
