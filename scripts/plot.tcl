package require Tcl 8.6

namespace eval plot {
    variable width 800
    variable height 500
    variable elements {}
    variable panels
    array set panels {}

    variable font {font-family="DejaVu Sans"}
    variable colours {
        ink #000000 grid #d9d9d9 caption #505050
        first #1f4fbf second #c8461e
    }
}

# AXIS RANGES
# Step of 1, 2 or 5 times a power of ten that splits span into about count parts
proc plot::nice_step {span count} {
    if {![string is double -strict $span] || !($span > 0) || $count < 1} {
        error "no axis for a span of '$span'"
    }
    set raw [expr {double($span) / $count}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw * (1.0 - 1e-9)} {
            return [expr {$factor * $decade}]
        }
    }
}

# Lowest and highest tick around low and high, and the step between ticks
proc plot::nice_range {low high {count 5}} {
    if {![string is double -strict $low] || ![string is double -strict $high]} {
        error "axis limits '$low' and '$high' are not numbers"
    }
    if {$high < $low} {
        error "axis runs backwards from $low to $high"
    }
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set step [nice_step [expr {$high - $low}] $count]
    set first [expr {floor($low / $step + 1e-9) * $step}]
    set last [expr {ceil($high / $step - 1e-9) * $step}]
    return [list $first $last $step]
}

# Powers of ten that enclose low and high
proc plot::decade_range {low high} {
    if {![string is double -strict $low] || !($low > 0) || !($high >= $low)} {
        error "no log axis from '$low' to '$high'"
    }
    return [list [expr {10.0 ** floor(log10($low) + 1e-9)}] [expr {10.0 ** ceil(log10($high) - 1e-9)}]]
}

proc plot::ticks {first last step} {
    set result {}
    set count [expr {round(($last - $first) / $step)}]
    for {set n 0} {$n <= $count} {incr n} {
        set value [expr {$first + $n * $step}]
        if {abs($value) < $step * 1e-9} {
            set value 0.0
        }
        lappend result $value
    }
    return $result
}

# Tick label with as many decimals as the step needs
proc plot::tick_label {value step} {
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set text [format "%.${decimals}f" $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Decade label with an SI prefix (1k, 10M, 1G)
proc plot::decade_label {value} {
    set exponent [expr {round(log10($value))}]
    if {abs(log10($value) - $exponent) > 1e-6} {
        error "$value is not a power of ten"
    }
    set prefixes {-12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T}
    set group [expr {3 * int(floor($exponent / 3.0))}]
    if {![dict exists $prefixes $group]} {
        error "no prefix for $value"
    }
    return "[expr {10 ** ($exponent - $group)}][dict get $prefixes $group]"
}

# CANVAS
proc plot::begin {{canvas_width 800} {canvas_height 500}} {
    variable width
    variable height
    variable elements
    variable panels
    set width $canvas_width
    set height $canvas_height
    set elements {}
    array unset panels
    element rect x 0 y 0 width $width height $height fill #ffffff
}

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc plot::number {value} {
    set text [format %.2f $value]
    regsub {\.?0+$} $text {} text
    if {$text eq "-0" || $text eq ""} {
        set text 0
    }
    return $text
}

# ImageMagick's own SVG reader starts with a stroke opacity of zero, so every
# stroked element sets its opacity.
proc plot::element {tag args} {
    variable elements
    set text "<$tag"
    foreach {name value} $args {
        append text " $name=\"[escape $value]\""
    }
    if {[dict exists $args stroke]} {
        append text { stroke-opacity="1"}
    }
    lappend elements "$text/>"
}

proc plot::line {x1 y1 x2 y2 colour {width 1} {dash ""}} {
    set args [list x1 [number $x1] y1 [number $y1] x2 [number $x2] y2 [number $y2] \
        fill $colour stroke $colour stroke-width $width]
    if {$dash ne ""} {
        lappend args stroke-dasharray $dash
    }
    element line {*}$args
}

proc plot::text {x y content args} {
    variable elements
    variable font
    variable colours
    set options [dict merge [list size 13 anchor start colour [dict get $colours ink] rotate 0 weight normal] $args]
    dict with options {}
    set place [expr {$rotate == 0 ? "x=\"[number $x]\" y=\"[number $y]\"" :
        "transform=\"translate([number $x],[number $y]) rotate($rotate)\""}]
    lappend elements "<text $place $font font-size=\"$size\" font-weight=\"$weight\" text-anchor=\"$anchor\" fill=\"$colour\">[escape $content]</text>"
}

proc plot::finish {path} {
    variable elements
    variable width
    variable height
    set handle [open $path w]
    puts $handle "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">"
    puts $handle [join $elements \n]
    puts $handle "</svg>"
    close $handle
}

# PANELS
# A panel is an area of the canvas with its own axes. xscale is linear or log.
proc plot::panel {name left top width height x_axis y_axis args} {
    variable panels
    variable colours
    set options [dict merge {xscale linear xtitle "" ytitle "" xlabels 1} $args]
    lassign $x_axis x_low x_high x_step
    lassign $y_axis y_low y_high y_step
    if {[dict get $options xscale] eq "log"} {
        lassign [decade_range $x_low $x_high] x_low x_high
    }
    set panels($name) [dict create left $left top $top width $width height $height \
        x_low $x_low x_high $x_high y_low $y_low y_high $y_high xscale [dict get $options xscale]]
    set right [expr {$left + $width}]
    set bottom [expr {$top + $height}]
    set ink [dict get $colours ink]
    set grid [dict get $colours grid]

    # x grid and labels
    if {[dict get $options xscale] eq "log"} {
        for {set decade $x_low} {$decade <= $x_high * 1.000001} {set decade [expr {$decade * 10.0}]} {
            set x [x_pixel $name $decade]
            line $x $top $x $bottom $grid
            line $x $bottom $x [expr {$bottom + 5}] $ink
            if {[dict get $options xlabels]} {
                text $x [expr {$bottom + 19}] [decade_label $decade] anchor middle
            }
            if {$decade < $x_high / 1.000001} {
                for {set factor 2} {$factor <= 9} {incr factor} {
                    set x [x_pixel $name [expr {$decade * $factor}]]
                    line $x $bottom $x [expr {$bottom + 3}] $ink
                }
            }
        }
    } else {
        foreach value [ticks $x_low $x_high $x_step] {
            set x [x_pixel $name $value]
            line $x $top $x $bottom $grid
            line $x $bottom $x [expr {$bottom + 5}] $ink
            if {[dict get $options xlabels]} {
                text $x [expr {$bottom + 19}] [tick_label $value $x_step] anchor middle
            }
        }
    }

    # y grid and labels
    foreach value [ticks $y_low $y_high $y_step] {
        set y [y_pixel $name $value]
        line $left $y $right $y $grid
        line [expr {$left - 5}] $y $left $y $ink
        text [expr {$left - 8}] [expr {$y + 4.5}] [tick_label $value $y_step] anchor end
    }

    # frame and titles
    line $left $top $right $top $ink
    line $left $bottom $right $bottom $ink
    line $left $top $left $bottom $ink
    line $right $top $right $bottom $ink
    if {[dict get $options xtitle] ne ""} {
        text [expr {$left + $width / 2.0}] [expr {$bottom + 40}] [dict get $options xtitle] anchor middle size 14
    }
    if {[dict get $options ytitle] ne ""} {
        text [expr {$left - 52}] [expr {$top + $height / 2.0}] [dict get $options ytitle] \
            anchor middle size 14 rotate -90
    }
}

proc plot::x_pixel {name value} {
    variable panels
    dict with panels($name) {}
    if {$xscale eq "log"} {
        set fraction [expr {(log10($value) - log10($x_low)) / (log10($x_high) - log10($x_low))}]
    } else {
        set fraction [expr {($value - $x_low) / double($x_high - $x_low)}]
    }
    return [expr {$left + $fraction * $width}]
}

# Values outside the panel are drawn on its edge.
proc plot::y_pixel {name value} {
    variable panels
    dict with panels($name) {}
    set fraction [expr {($value - $y_low) / double($y_high - $y_low)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [expr {$top + (1.0 - $fraction) * $height}]
}

# TRACES
proc plot::trace {name xs ys colour {width 1.5} {dash ""}} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a trace needs two or more points with one value each"
    }
    set points {}
    foreach x $xs y $ys {
        lappend points "[number [x_pixel $name $x]] [number [y_pixel $name $y]]"
    }
    set args [list d "M[join $points L]" fill none stroke $colour stroke-width $width stroke-linejoin round]
    if {$dash ne ""} {
        lappend args stroke-dasharray $dash
    }
    element path {*}$args
}

# Vertical lines from the bottom of the panel to each value, with a dot on top
proc plot::stems {name xs ys colour} {
    variable panels
    set bottom [expr {[dict get $panels($name) top] + [dict get $panels($name) height]}]
    foreach x $xs y $ys {
        set px [x_pixel $name $x]
        set py [y_pixel $name $y]
        line $px $bottom $px $py $colour 1.5
        element circle cx [number $px] cy [number $py] r 2.5 fill $colour
    }
}

proc plot::vertical {name x colour {dash "5,4"}} {
    variable panels
    dict with panels($name) {}
    set px [x_pixel $name $x]
    line $px $top $px [expr {$top + $height}] $colour 1 $dash
}

proc plot::horizontal {name y colour {dash "5,4"}} {
    variable panels
    dict with panels($name) {}
    set py [y_pixel $name $y]
    line $left $py [expr {$left + $width}] $py $colour 1 $dash
}

# Label at a data point, shifted by dx and dy pixels
proc plot::label {name x y content args} {
    set options [dict merge {dx 0 dy 0} $args]
    set dx [dict get $options dx]
    set dy [dict get $options dy]
    dict unset options dx
    dict unset options dy
    text [expr {[x_pixel $name $x] + $dx}] [expr {[y_pixel $name $y] + $dy}] $content {*}$options
}

# Legend box in a corner of the panel: entries are colour and text pairs.
proc plot::legend {name entries {corner top_right}} {
    variable panels
    variable colours
    dict with panels($name) {}
    set longest 0
    foreach {colour content} $entries {
        set longest [expr {max($longest, [string length $content])}]
    }
    set box_width [expr {44 + 7.2 * $longest}]
    set box_height [expr {8 + 18 * [llength $entries] / 2}]
    set x [expr {$corner in {top_right bottom_right} ? $left + $width - $box_width - 8 : $left + 8}]
    set y [expr {$corner in {top_right top_left} ? $top + 8 : $top + $height - $box_height - 8}]
    element rect x [number $x] y [number $y] width [number $box_width] height [number $box_height] \
        fill #ffffff stroke [dict get $colours ink] stroke-width 0.75
    set row [expr {$y + 4}]
    foreach {colour content} $entries {
        set middle [expr {$row + 9}]
        line [expr {$x + 8}] $middle [expr {$x + 32}] $middle $colour 2
        text [expr {$x + 38}] [expr {$middle + 4.5}] $content size 12
        set row [expr {$row + 18}]
    }
}

# TITLES
proc plot::title {content} {
    variable width
    text [expr {$width / 2.0}] 26 $content anchor middle size 16 weight bold
}

# The run that made the figure, in small print at the foot
proc plot::caption {content} {
    variable width
    variable height
    variable colours
    text [expr {$width / 2.0}] [expr {$height - 10}] $content anchor middle size 11 \
        colour [dict get $colours caption]
}
