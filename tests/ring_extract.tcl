set out [open $env(LOGREX_OUT) w]
foreach name $env(LOGREX_CELLS) {
    load build/mag/$name
    select top cell
    extract path build/test/rings
    extract all
    ext2spice lvs
    ext2spice -p build/test/rings -o build/test/rings/$name.spice
    puts $out $name
}
close $out
quit -noprompt
