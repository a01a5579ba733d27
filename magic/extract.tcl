# flat spice of each cell with junction area and perimeter and C-only parasitics, for ngspice
# every file goes to RIDGE_OUT; magic would otherwise write its .ext files beside the kit's layouts
addpath $::env(RIDGE_MAG)
set out $::env(RIDGE_OUT)

foreach name $::env(RIDGE_CELLS) {
    load $name -dereference
    select top cell
    extract path $out
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $out -o [file join $out $name.spice] $name
}
quit -noprompt
