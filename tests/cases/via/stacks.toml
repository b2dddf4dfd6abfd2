# layouts that tests/magic/via.tcl writes, for the kit's deck alone (--only drc)
kind = "analog"
kit = "ihp-sg13g2"
name = "via_stacks"

[library]
cells = ["stacks", "user_old", "user_new"]
layout = "build/tests/via/{cell}.gds"
