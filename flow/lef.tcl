# LEF abstracts from the drawn .mag files: magic -dnull -noconsole flow/lef.tcl
set mag_dir $::env(EFTUNE_MAG)
set lef_dir $::env(EFTUNE_LEF)
file mkdir $lef_dir

foreach cell $::env(EFTUNE_CELLS) {
    load $mag_dir/$cell.mag
    select top cell
    lef write $lef_dir/$cell.lef
}
quit -noprompt
