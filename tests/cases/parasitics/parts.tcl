# Run in an empty folder as: magic -dnull -noconsole -rcfile RC parts.tcl, with PESPIRAL_LIB naming
# lib/pespiral and PESPIRAL_PARTS a list of geometry files. Draws each geometry's conductors as the
# spiral model takes them (parasitics::conductors), labels each piece and writes NAME.spice
source [file join $env(PESPIRAL_LIB) geometry.tcl]
source [file join $env(PESPIRAL_LIB) parasitics.tcl]
drc off
foreach path $env(PESPIRAL_PARTS) {
    set cell [file rootname [file tail $path]]
    load $cell -force
    set labelled {}
    foreach c [lindex [pespiral::parasitics::conductors [pespiral::geometry::read $path]] 0] {
        lassign $c layer - piece x1 y1 x2 y2
        set layer [dict get {met5 metal5 met4 metal4} $layer]
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
        if {$piece ni $labelled} {
            box [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
            label $piece c $layer
            lappend labelled $piece
        }
    }
    save $cell
    extract style ngspice
    extract do local
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $cell.spice
}
quit -noprompt
