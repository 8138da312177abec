source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join $root build test png]
file delete -force $scratch
file mkdir $scratch

proc write_bytes {name bytes} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path wb]
    puts -nonewline $out $bytes
    close $out
    return $path
}

proc read_bytes {path} {
    set in [open $path rb]
    set bytes [read $in]
    close $in
    return $bytes
}

proc bytes {values} {
    binary format cu* $values
}

proc values {bytes} {
    binary scan $bytes cu* values
    return $values
}

# PNG DECODING

# Chunks as a list of type and data, each length and CRC checked
proc png_chunks {bytes} {
    if {[string range $bytes 0 7] ne [binary format H* 89504e470d0a1a0a]} {
        error "no PNG signature"
    }
    set chunks {}
    set position 8
    while {$position < [string length $bytes]} {
        if {[binary scan $bytes @${position}Iua4 length type] != 2} {
            error "chunk header cut at byte $position"
        }
        set first [expr {$position + 8}]
        set data [string range $bytes $first [expr {$first + $length - 1}]]
        if {[string length $data] != $length || [binary scan $bytes @[expr {$first + $length}]Iu crc] != 1} {
            error "chunk $type cut short"
        }
        if {$crc != [zlib crc32 $type$data]} {
            error "chunk $type has CRC $crc, not [zlib crc32 $type$data]"
        }
        lappend chunks $type $data
        set position [expr {$first + $length + 4}]
    }
    return $chunks
}

# Header fields and pixels, each row's filter byte checked to be 0
proc png_image {path} {
    set chunks [png_chunks [read_bytes $path]]
    set types [lmap {type data} $chunks {set type}]
    if {$types ne {IHDR IDAT IEND}} {
        error "chunks $types"
    }
    set header [lindex $chunks 1]
    if {[string length $header] != 13 || [string length [lindex $chunks 5]] != 0} {
        error "IHDR of [string length $header] bytes or IEND with data"
    }
    binary scan $header IuIucucucucucu width height depth color compression filter interlace
    set channels [expr {$color == 2 ? 3 : 1}]
    set row_bytes [expr {$width * $channels}]
    set rows [zlib decompress [lindex $chunks 3]]
    if {[string length $rows] != $height * ($row_bytes + 1)} {
        error "IDAT holds [string length $rows] bytes for $height rows of $row_bytes"
    }
    set pixels ""
    for {set row 0} {$row < $height} {incr row} {
        set first [expr {$row * ($row_bytes + 1)}]
        if {[string index $rows $first] ne "\0"} {
            error "row $row has filter [values [string index $rows $first]]"
        }
        append pixels [string range $rows [expr {$first + 1}] [expr {$first + $row_bytes}]]
    }
    dict create width $width height $height depth $depth color $color compression $compression \
        filter $filter interlace $interlace pixels $pixels
}

# CONVERTER RUNS

# Exit status, stderr, whether the output exists and temporary files left
proc convert {arguments} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec tclsh [file join $root tools png.tcl] {*}$arguments 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    set message [string map [list $scratch/ ""] [string trim [read_file $errors]]]
    set output [lindex $arguments end]
    list $status $message [file exists $output] [llength [glob -nocomplain -directory $scratch *.partial]]
}

proc convert_bytes {name bytes} {
    global scratch
    set input [write_bytes $name.pnm $bytes]
    set output [file join $scratch $name.png]
    file delete $output
    convert [list $input $output]
}

set rgb_values {0 0 0 255 255 255 255 0 0 0 255 0 0 0 255 12 34 56}
set rgb_pixels [bytes $rgb_values]

test png_rgb "a 3 x 2 P6 image gives an RGB PNG of the same pixels" -body {
    convert_bytes rgb "P6\n3 2\n255\n$rgb_pixels"
    set image [png_image [file join $scratch rgb.png]]
    list [dict remove $image pixels] [expr {[values [dict get $image pixels]] eq $rgb_values}]
} -result {{width 3 height 2 depth 8 color 2 compression 0 filter 0 interlace 0} 1}
test png_chunks "the PNG holds IHDR, IDAT and IEND with their CRCs" -body {
    convert_bytes chunks "P6\n3 2\n255\n$rgb_pixels"
    lmap {type data} [png_chunks [read_bytes [file join $scratch chunks.png]]] {
        list $type [expr {$type eq "IDAT" ? [string length $data] > 0 : [string length $data]}]
    }
} -result {{IHDR 13} {IDAT 1} {IEND 0}}
test png_crc_checked "one changed byte in the IDAT data fails its CRC in the decoder" -body {
    convert_bytes crc "P6\n3 2\n255\n$rgb_pixels"
    set bytes [read_bytes [file join $scratch crc.png]]
    # first byte of IDAT's data, after the signature, IHDR and IDAT's header
    set position [expr {8 + 25 + 8}]
    set changed [string replace $bytes $position $position [bytes [expr {([values [string index $bytes $position]] + 1) % 256}]]]
    list [catch {png_chunks $changed} message] [regexp {^chunk IDAT has CRC \d+, not \d+$} $message]
} -result {1 1}
test png_header_comments "comments, tabs and CR in the header; pixels that start with # and a newline" -body {
    set values {35 10 32 9 13 35}
    convert_bytes comments "P6 # made by hand\n# another\n\t2 \r\n#\n1\n255\n[bytes $values]"
    set image [png_image [file join $scratch comments.png]]
    list [dict get $image width] [dict get $image height] [values [dict get $image pixels]]
} -result {2 1 {35 10 32 9 13 35}}
test png_grey "a 2 x 2 P5 image gives a greyscale PNG of the same pixels" -body {
    convert_bytes grey "P5 2 2 255 [bytes {0 128 200 255}]"
    set image [png_image [file join $scratch grey.png]]
    list [dict get $image color] [dict get $image width] [dict get $image height] [values [dict get $image pixels]]
} -result {0 2 2 {0 128 200 255}}

# GARBLED INPUTS

test png_missing_file "a missing input fails and writes nothing" -body {
    file delete [file join $scratch missing.pnm]
    convert [list [file join $scratch missing.pnm] [file join $scratch missing.png]]
} -result {1 {logrex: png: no file missing.pnm} 0 0}
test png_ascii_magic "an ASCII P3 image is not read" -body {
    convert_bytes ascii "P3\n1 1\n255\n0 0 0\n"
} -result {1 {logrex: png: ascii.pnm is not a binary PNM (P5 or P6)} 0 0}
test png_not_pnm "a GIF header is not read" -body {
    convert_bytes gif "GIF89a\x01\x00\x01\x00"
} -result {1 {logrex: png: gif.pnm is not a binary PNM (P5 or P6)} 0 0}
test png_empty "an empty file is not read" -body {
    convert_bytes empty ""
} -result {1 {logrex: png: empty.pnm is not a binary PNM (P5 or P6)} 0 0}
test png_maxval_65535 "maxval 65535 is refused" -body {
    convert_bytes deep "P6\n1 1\n65535\n[bytes {0 0 0 0 0 0}]"
} -result {1 {logrex: png: deep.pnm has maxval 65535, only 255 is read} 0 0}
test png_maxval_254 "maxval 254, one under 255, is refused" -body {
    convert_bytes shallow "P6\n1 1\n254\n[bytes {0 0 0}]"
} -result {1 {logrex: png: shallow.pnm has maxval 254, only 255 is read} 0 0}
test png_truncated "pixel data one byte short fails" -body {
    convert_bytes truncated "P6\n3 2\n255\n[string range $rgb_pixels 0 end-1]"
} -result {1 {logrex: png: truncated.pnm is truncated: 17 of 18 pixel bytes} 0 0}
test png_one_byte_over "pixel data one byte long fails" -body {
    convert_bytes over "P6\n3 2\n255\n$rgb_pixels\n"
} -result {1 {logrex: png: over.pnm has 1 bytes after its 18 pixel bytes} 0 0}
test png_header_cut "a header cut after its height fails" -body {
    convert_bytes cut "P6\n3 2"
} -result {1 {logrex: png: cut.pnm has no whitespace before field 3 of its header} 0 0}
test png_no_whitespace_after_maxval "a header ending at its maxval fails" -body {
    convert_bytes bare "P6\n3 2\n255"
} -result {1 {logrex: png: bare.pnm has no whitespace after its maxval} 0 0}
test png_letter_field "a width in letters fails" -body {
    convert_bytes letters "P6\nthree 2\n255\n$rgb_pixels"
} -result {1 {logrex: png: letters.pnm has a header field that is not a number} 0 0}
test png_zero_width "a width of 0 fails" -body {
    convert_bytes zero "P6\n0 2\n255\n"
} -result {1 {logrex: png: zero.pnm is 0 x 2 pixels} 0 0}
test png_usage "one argument fails with the usage" -body {
    convert [list [file join $scratch rgb.pnm]]
} -result {1 {usage: tclsh tools/png.tcl IN.pnm OUT.png} 1 0}
test png_missing_folder "an output in a missing folder fails and leaves no temporary file" -body {
    lrange [convert [list [file join $scratch rgb.pnm] [file join $scratch nowhere out.png]]] 0 0
} -result 1
test png_failure_keeps_old "a failed conversion leaves an existing PNG as it was" -body {
    set old [write_bytes kept.png "old picture"]
    set input [write_bytes kept.pnm "P6\n3 2\n255\n[string range $rgb_pixels 0 end-1]"]
    list [lindex [convert [list $input $old]] 0] [read_bytes $old] [llength [glob -nocomplain -directory $scratch *.partial]]
} -result {1 {old picture} 0}

# MAGIC PLOT

# Magic run from a folder of its own, the status and the script's lines
proc plot_in {folder} {
    global root
    set here [pwd]
    cd $folder
    try {
        set status [catch {run_magic [file join $root tools plot_layout.tcl]} output]
    } finally {
        cd $here
    }
    list $status [lsearch -all -inline -glob [split $output \n] "plot-layout: *"]
}

# Magic's P6 image, read apart from the converter
proc magic_pnm {path} {
    set bytes [read_bytes $path]
    if {![regexp {^P6\n(\d+) (\d+)\n255\n} $bytes header width height]} {
        error "$path has no P6 header of Magic's"
    }
    set pixels [string range $bytes [string length $header] end]
    if {[string length $pixels] != 3 * $width * $height} {
        error "$path has [string length $pixels] pixel bytes for $width x $height"
    }
    dict create width $width height $height pixels $pixels
}

# Pixel at x, y of a P6 image as r g b
proc pixel {image x y} {
    set first [expr {3 * ($y * [dict get $image width] + $x)}]
    values [string range [dict get $image pixels] $first [expr {$first + 2}]]
}

# Color Magic paints for a layer, from the files the plot wrote
proc plot_color {folder layer} {
    set map [split [string trim [read_file [file join $folder build plot plot.cmap]]] \n]
    foreach line [split [read_file [file join $folder build plot plot.dstyle]] \n] {
        if {[lindex $line end] eq "logrex_$layer"} {
            return [lindex $map [lindex $line 2]]
        }
    }
    error "no style for $layer"
}

# Magic's translucent paint of one color over another
proc blend {under over} {
    lmap below $under above $over {expr {max(0, $above - 127 + $below / 2)}}
}

set plot_folder [file join $scratch plot]
file mkdir [file join $plot_folder build mag]
file copy -force [file join $root tests cases plot_frontend.mag] [file join $plot_folder build mag frontend.mag]

test plot_missing_cell "Magic fails with a line when build/mag/frontend.mag is missing" -body {
    set folder [file join $scratch plot_empty]
    file mkdir $folder
    plot_in $folder
} -result {1 {{plot-layout: no build/mag/frontend.mag, run make layout first}}}
test plot_colors "each layer of a fake cell has its own color, metal1 over poly blended" -body {
    set run [plot_in $plot_folder]
    set image [magic_pnm [file join $plot_folder build plot frontend.pnm]]
    set width [dict get $image width]
    set height [dict get $image height]
    set y [expr {$height / 2}]
    set samples [lmap quarter {0 1 2 3} {pixel $image [expr {$width * (2 * $quarter + 1) / 8}] $y}]
    set wanted [list [plot_color $plot_folder nwell] [plot_color $plot_folder poly] [plot_color $plot_folder metal1] \
        [blend [plot_color $plot_folder poly] [plot_color $plot_folder metal1]]]
    list $run [expr {abs($width - 800) <= 1}] [expr {abs($height - $width / 2) <= 1}] [expr {$samples eq $wanted}] $samples
} -match glob -result {{0 {{plot-layout: build/plot/frontend.pnm}}} 1 1 1 *}
test plot_to_png "Magic's PNM converts to a PNG of the same pixels" -body {
    set pnm [file join $plot_folder build plot frontend.pnm]
    set png [file join $plot_folder frontend.png]
    set status [convert [list $pnm $png]]
    set image [png_image $png]
    list $status [expr {[dict get $image pixels] eq [dict get [magic_pnm $pnm] pixels]}]
} -result {{0 {} 1 0} 1}

cleanupTests
