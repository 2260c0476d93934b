lassign $argv source target
set width 1400

# layers painted from the bottom up, each at half opacity
set layers {
    nwell     {200 200 120}
    ndiff     {60 170 60}
    pdiff     {170 120 40}
    poly      {200 40 40}
    metal1    {70 110 220}
    metal2    {190 70 190}
    metal3    {40 170 170}
    metal4    {120 120 120}
    metal5    {230 150 40}
    mimcap    {120 60 20}
    metal6    {90 90 200}
    metal7    {40 40 40}
}

set rects [dict create]
set layer ""
set channel [open $source]
while {[gets $channel line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[dict exists $layers $layer] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
        dict lappend rects $layer [list $x0 $y0 $x1 $y1]
    }
}
close $channel
if {[dict size $rects] == 0} { error "no shapes in $source" }

set left Inf; set bottom Inf; set right -Inf; set top -Inf
dict for {layer boxes} $rects {
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
}
set scale [expr {double($width) / ($right - $left)}]
set height [expr {int(ceil(($top - $bottom) * $scale))}]

# one list of pixel rows, white to start
set row [lrepeat $width {255 255 255}]
set image [lrepeat $height $row]
foreach {layer colour} $layers {
    if {![dict exists $rects $layer]} continue
    lassign $colour red green blue
    foreach box [dict get $rects $layer] {
        lassign $box x0 y0 x1 y1
        set column0 [expr {int(($x0 - $left) * $scale)}]
        set column1 [expr {max($column0, int(($x1 - $left) * $scale) - 1)}]
        set line0 [expr {int(($top - $y1) * $scale)}]
        set line1 [expr {max($line0, int(($top - $y0) * $scale) - 1)}]
        for {set line $line0} {$line <= $line1 && $line < $height} {incr line} {
            set pixels [lindex $image $line]
            for {set column $column0} {$column <= $column1 && $column < $width} {incr column} {
                lassign [lindex $pixels $column] r g b
                lset pixels $column [list [expr {($r + $red) / 2}] [expr {($g + $green) / 2}] [expr {($b + $blue) / 2}]]
            }
            lset image $line $pixels
        }
    }
}

# png: signature, header, one deflated stream of filtered rows, end
proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}
set raw ""
foreach pixels $image {
    append raw \x00
    foreach pixel $pixels { append raw [binary format ccc {*}$pixel] }
}
set png [binary format H* 89504e470d0a1a0a]
append png [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
append png [chunk IDAT [zlib compress $raw 9]]
append png [chunk IEND ""]
set channel [open $target wb]
puts -nonewline $channel $png
close $channel
