primitives::steering_array xsteer -device sg13_lv_nmos -w 4 -l 0.13 -fingers 2 -groups {2 4} -dummies 1 -ring_spacing 0.5 \
    -nets {S L D GLA GDA GLB GDB VSS}
