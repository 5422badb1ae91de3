# Nearest substrate tie of one point of the block, measured in Magic

set x $env(PROBE_X)
set y $env(PROBE_Y)
set reach 40.0
set ties psubdiff,psubdiffcont
set nplus ndiff,ndiffc,nmos

# Select one kind of paint in a box in um and return its extent, if any
proc extent {layers x1 y1 x2 y2} {
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layers
    if {[lindex [what -list] 0] eq ""} {
        return {}
    }
    return [select bbox]
}

# Read the block flat
cd $env(LAYOUT_DIR)
load mixer
flatten probe_flat
load probe_flat
units microns

# Check the point lies on N+ paint
set spot [extent $nplus [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]]
if {$spot eq ""} {
    puts "no N+ paint at ($x, $y)"
    quit -noprompt
}
puts "N+ paint at ($x, $y)"

# Look for the nearest tie in each direction
set thin 0.005
set nearest {}
foreach {side x1 y1 x2 y2 index sign} [list \
        above [expr {$x - $thin}] $y [expr {$x + $thin}] [expr {$y + $reach}] 1 1 \
        below [expr {$x - $thin}] [expr {$y - $reach}] [expr {$x + $thin}] $y 3 -1 \
        right $x [expr {$y - $thin}] [expr {$x + $reach}] [expr {$y + $thin}] 0 1 \
        left [expr {$x - $reach}] [expr {$y - $thin}] $x [expr {$y + $thin}] 2 -1] {
    set found [extent $ties $x1 $y1 $x2 $y2]
    if {$found eq ""} {
        puts "$side: no tie within $reach um"
        continue
    }
    set edge [lindex $found $index]
    set distance [expr {$sign * ($edge - ($index % 2 ? $y : $x))}]
    puts [format "%s: tie edge at %.3f um, %.3f um away" $side $edge $distance]
    lappend nearest $distance
}
if {$nearest eq ""} {
    puts "no tie within $reach um of ($x, $y)"
} else {
    puts [format "tie distance %.3f um" [tcl::mathfunc::min {*}$nearest]]
}
quit -noprompt
