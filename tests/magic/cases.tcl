# Each case must stop with an error naming its parameter and leave the cell empty.
proc run_bad_cases {cases} {
    load parameters -silent
    foreach {name parameter command} $cases {
        set before [cellname list allcells]
        if {![catch $command message]} {
            puts "case $name: fail: no error"
            continue
        }
        select top cell
        lassign [select bbox] x1 y1 x2 y2
        select clear

        # an empty cell reports a box of one grid step
        set empty [expr {$x2 - $x1 <= 0.005 && $y2 - $y1 <= 0.005}]
        # the parameter as a whole word, so that a one-letter name is not found inside a Tcl error
        set word [regsub -all {[][\\.*+?(){}^$|]} $parameter {\\&}]
        if {[string match "invalid command name*" $message] || ![regexp "(^|\[^A-Za-z0-9_\])${word}(\[^A-Za-z0-9_\]|\$)" $message]} {
            puts "case $name: fail: message does not name $parameter: $message"
        } elseif {[cellname list allcells] ne $before || !$empty} {
            puts "case $name: fail: something was drawn"
        } else {
            puts "case $name: ok: $message"
        }
    }
}

# Magic's full DRC count of the cell being edited
proc drc_errors {} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    select clear
    return $errors
}
