# Blocks that corbleed sizes

namespace eval blocks {
    # Procedures of each block by cell name, each registered by the
    # block's own file in corbleed/lib/blocks
    variable registered {}
    variable keys {inputs size netlist sizes report check bench}
    variable folder [file join [file dirname [file normalize [info script]]] blocks]
}

# Register the procedures of a block
proc blocks::register {cell procedures} {
    variable registered
    variable keys
    if {[catch {dict size $procedures}] || [lsort [dict keys $procedures]] ne [lsort $keys]} {
        error "block $cell must give exactly [join $keys {, }]"
    }
    dict set registered $cell $procedures
}

# Names of the registered blocks
proc blocks::names {} {
    variable registered
    return [lsort [dict keys $registered]]
}

# Procedures of a cell's block
proc blocks::of {cell {where design}} {
    variable registered
    if {![dict exists $registered $cell]} {
        error "$where: cell '$cell' is not a block that corbleed sizes, which are [join [names] {, }]"
    }
    return [dict get $registered $cell]
}

# Call one of a block's procedures
proc blocks::call {cell name args} {
    return [{*}[dict get [of $cell] $name] {*}$args]
}

# Load every block's file
proc blocks::load {} {
    variable folder
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        uplevel #0 [list source $path]
    }
}
