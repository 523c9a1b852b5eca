namespace eval picture {}

# SVG text with each element's class replaced by the style it names
# ImageMagick's own SVG reader, the one this machine has, does not apply a
# style sheet, so every element must carry its colours itself.
proc picture::flatten {svg} {
    if {![regexp {<style type="text/css">(.*?)</style>} $svg sheet body]} {
        error "no style sheet"
    }
    set styles [dict create]
    foreach {all class rules} [regexp -all -inline {\.([A-Za-z0-9_]+)\s*\{([^\}]*)\}} $body] {
        dict set styles $class [regsub -all {\s+} [string trim $rules] { }]
    }
    if {[dict size $styles] == 0} {
        error "no classes in the style sheet"
    }
    set svg [string map [list $sheet ""] $svg]

    set out ""
    set position 0
    while {[regexp -indices -start $position {<[a-z]+ [^>]*class="([^"]*)"[^>]*>} $svg element name]} {
        lassign $element start end
        set tag [string range $svg $start $end]
        set class [string range $svg {*}$name]
        if {![dict exists $styles $class]} {
            error "class $class is not in the style sheet"
        }
        set style [dict get $styles $class]
        if {[regexp { style="([^"]*)"} $tag -> own]} {
            append style " " $own
            regsub { style="[^"]*"} $tag {} tag
        }
        regsub { class="[^"]*"} $tag " style=\"$style\"" tag
        append out [string range $svg $position [expr {$start - 1}]] $tag
        set position [expr {$end + 1}]
    }
    append out [string range $svg $position end]
    return $out
}

# PRINT FROM XSCHEM
# xschem's bounding box leaves out free text, so a margin keeps the section
# titles above the devices in the picture. One pixel per schematic unit.
if {[info commands xschem] ne ""} {
    if {![info exists picture_svg]} {
        puts stderr "set picture_svg to the output file with --tcl"
        exit 1
    }
    set margin 160
    lassign [xschem get bbox] left top right bottom
    set left [expr {$left - $margin}]
    set top [expr {$top - $margin}]
    set right [expr {$right + $margin}]
    set bottom [expr {$bottom + $margin}]
    set raw [file rootname $picture_svg].raw.svg
    file delete $raw
    xschem print svg $raw [expr {round($right - $left)}] [expr {round($bottom - $top)}] \
        $left $top $right $bottom
    set f [open $raw]
    set svg [read $f]
    close $f
    set f [open $picture_svg w]
    puts -nonewline $f [picture::flatten $svg]
    close $f
    xschem exit closewindow force
}
