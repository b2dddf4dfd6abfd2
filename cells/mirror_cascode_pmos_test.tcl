primitives::mirror_cascode xmirror -device sg13_lv_pmos -w 4 -l 1 -fingers 2 -ratios {1 2} -dummies 1 -ring_spacing 0.5 \
    -bias self -nets {REF OUT VDD VDD}
