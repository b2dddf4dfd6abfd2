package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set step [file join $root flow picture.py]
set layout [file join $root build gds pair_centroid_test.gds]
set scratch [file join $root build tests picture]
file delete -force $scratch
file mkdir $scratch

proc python {args} {
    set status [catch {exec $::python {*}$args 2>@1} output]
    if {$status} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    } else {
        set code 0
    }
    return [list $code $output]
}

proc picture {name} {
    file join $::scratch $name.png
}

# signature, and width and height from the IHDR chunk
proc header {path} {
    set channel [open $path rb]
    set data [read $channel 24]
    close $channel
    if {[binary scan $data a8Ia4II signature length chunk width height] != 5} {
        return "short file"
    }
    list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] $chunk $width $height
}

# pictures of the built test cell
test picture-1.1 {the default picture is 800 px wide} -body {
    lassign [python $step $layout [picture default]] code output
    lassign [header [picture default]] png chunk width height
    list $code $png $chunk $width [expr {$height > 0}]
} -result {0 1 IHDR 800 1}

test picture-1.2 {a picture takes the width asked for and keeps the cell's proportions} -body {
    python $step $layout [picture narrow] 320
    lassign [header [picture default]] - - - tall
    lassign [header [picture narrow]] png chunk width height
    list $png $chunk $width [expr {abs($height - $tall * 320 / 800.0) <= 1}]
} -result {1 IHDR 320 1}

test picture-1.3 {without the kit's layer properties the picture takes default colours} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
} -body {
    lassign [python $step $layout [picture plain] 200] code output
    list $code [string match "*default colours" $output] [lrange [header [picture plain]] 0 2]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {0 1 {1 IHDR 200}}

# bad inputs
test picture-2.1 {a missing layout fails with one line and writes nothing} -body {
    list {*}[python $step [file join $scratch no_such.gds] [picture missing]] [file exists [picture missing]]
} -result [list 1 "picture: [file join $scratch no_such.gds] is missing" 0]

test picture-2.2 {a layout that is not GDS fails with one line} -setup {
    set garbled [file join $scratch garbled.gds]
    set channel [open $garbled w]
    puts $channel "not a layout"
    close $channel
} -body {
    lassign [python $step $garbled [picture garbled]] code output
    list $code [llength [split $output \n]] [string match "picture: cannot read $garbled: *" $output]
} -result {1 1 1}

test picture-2.3 {no output named is a usage error} -body {
    python $step $layout
} -result {2 {usage: flow/picture.py LAYOUT.gds OUT.png ?WIDTH_PX?}}

test picture-2.4 {four arguments are a usage error} -body {
    lindex [python $step $layout [picture extra] 400 400] 0
} -result 2

test picture-2.5 {a width that is not a whole number fails} -body {
    python $step $layout [picture wide] wide
} -result {2 {picture: width 'wide' is not a whole number of pixels}}

::tcltest::cleanupTests
