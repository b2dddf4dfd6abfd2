primitives::mirror_simple xmirror -device sg13_lv_pmos -w 8 -l 4 -fingers 2 -ratios {1 4} -dummies 1 -ring_spacing 0.5 \
    -nets {REF OUT VDD VDD}
