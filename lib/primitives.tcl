namespace eval primitives {
    variable grid 0.005
    variable here [file dirname [file normalize [info script]]]

    # kit devices served by the library
    variable devices {
        sg13_lv_nmos {draw sg13g2::sg13_lv_nmos_draw defaults sg13g2::sg13_lv_nmos_defaults
                      wmin 0.15 lmin 0.13 gate nfet diff {ndiff ndc} tap p}
        sg13_lv_pmos {draw sg13g2::sg13_lv_pmos_draw defaults sg13g2::sg13_lv_pmos_defaults
                      wmin 0.15 lmin 0.13 gate pfet diff {pdiff pdc} tap n}
    }

    namespace export pair_interdigitated pair_centroid guard_ring mirror_cascode mirror_simple res_array cap_array switched_cap spiral_octagon mos_array steering_array cmos_switch mim_bypass
}

source [file join $primitives::here common.tcl]
source [file join $primitives::here rings.tcl]
source [file join $primitives::here pairs.tcl]
source [file join $primitives::here mirrors.tcl]
source [file join $primitives::here resistors.tcl]
source [file join $primitives::here caps.tcl]
source [file join $primitives::here switched.tcl]
source [file join $primitives::here spiral.tcl]
source [file join $primitives::here mos_array.tcl]
source [file join $primitives::here steering.tcl]
source [file join $primitives::here switch.tcl]

package provide primitives 0.1
