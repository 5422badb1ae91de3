# KLayout batch runs for the layout tests

# Run a KLayout script with its variables and return its exit code and lines
#
# Tcl adds a line of its own to the output of a failing command, so it is
# taken off.
proc klayout_run {script args} {
    set variables {}
    foreach {name value} $args {
        lappend variables -rd $name=$value
    }
    set status [catch {exec klayout -b -r $script {*}$variables 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code {*}[split [string trim $output] \n]]
}
