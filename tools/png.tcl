namespace eval logrex::png {
    variable signature [binary format H* 89504e470d0a1a0a]
    variable whitespace [list " " \t \n \r \v \f]
    variable line_ends [list \n \r]
}

# PNM READING

# Width, height, channels and pixel bytes of a binary PNM (P6 or P5) of
# maxval 255
proc logrex::png::read_pnm {path} {
    variable whitespace
    variable line_ends
    if {![file isfile $path]} {
        error "no file $path"
    }
    set in [open $path rb]
    set data [read $in]
    close $in
    set magic [string range $data 0 1]
    if {$magic ni {P5 P6}} {
        error "$path is not a binary PNM (P5 or P6)"
    }

    # fields with whitespace and comments between
    set position 2
    set fields {}
    set length [string length $data]
    while {[llength $fields] < 3} {
        set start $position
        while {$position < $length} {
            set character [string index $data $position]
            if {$character eq "#"} {
                while {$position < $length && [string index $data $position] ni $line_ends} {
                    incr position
                }
            } elseif {$character in $whitespace} {
                incr position
            } else {
                break
            }
        }
        if {$position == $start} {
            error "$path has no whitespace before field [expr {[llength $fields] + 1}] of its header"
        }
        set field_start $position
        while {$position < $length && [string is digit [string index $data $position]]} {
            incr position
        }
        if {$position == $field_start} {
            error "$path has a header field that is not a number"
        }
        lappend fields [scan [string range $data $field_start [expr {$position - 1}]] %d]
    }
    lassign $fields width height maxval

    # one whitespace character after maxval, then the pixels
    if {[string index $data $position] ni $whitespace} {
        error "$path has no whitespace after its maxval"
    }
    incr position
    if {$width < 1 || $height < 1} {
        error "$path is $width x $height pixels"
    }
    if {$maxval != 255} {
        error "$path has maxval $maxval, only 255 is read"
    }
    set channels [expr {$magic eq "P6" ? 3 : 1}]
    set wanted [expr {$width * $height * $channels}]
    set found [expr {$length - $position}]
    if {$found < $wanted} {
        error "$path is truncated: $found of $wanted pixel bytes"
    }
    if {$found > $wanted} {
        error "$path has [expr {$found - $wanted}] bytes after its $wanted pixel bytes"
    }
    return [dict create width $width height $height channels $channels \
        pixels [string range $data $position end]]
}

# PNG WRITING

proc logrex::png::chunk {type data} {
    set body [encoding convertto ascii $type]$data
    binary format Ia*I [string length $data] $body [zlib crc32 $body]
}

proc logrex::png::encode {image} {
    variable signature
    dict with image {}
    set color [expr {$channels == 3 ? 2 : 0}]
    set header [binary format IIccccc $width $height 8 $color 0 0 0]

    # filter byte 0 before each row
    set row_bytes [expr {$width * $channels}]
    set rows {}
    for {set row 0} {$row < $height} {incr row} {
        set first [expr {$row * $row_bytes}]
        append rows \0 [string range $pixels $first [expr {$first + $row_bytes - 1}]]
    }
    return $signature[chunk IHDR $header][chunk IDAT [zlib compress $rows 9]][chunk IEND ""]
}

# Write to a temporary name and rename, so a failure leaves no partial PNG
proc logrex::png::convert {input output} {
    set png [encode [read_pnm $input]]
    set temporary $output.[pid].partial
    if {[catch {
        set out [open $temporary wb]
        puts -nonewline $out $png
        close $out
        file rename -force $temporary $output
    } message]} {
        catch {close $out}
        file delete $temporary
        error $message
    }
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/png.tcl IN.pnm OUT.png"
        exit 1
    }
    if {[catch {logrex::png::convert {*}$argv} message]} {
        puts stderr "logrex: png: $message"
        exit 1
    }
}
