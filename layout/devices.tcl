# Writes every distinct device of the drawn blocks as its own GDS under build/layout/devices,
# from the tables in layout/*.devices (unit name, generator, parameters; # starts a comment).
# Unit names are the GDS cell names, so they must differ between blocks. With BLOCKS set in the
# environment (for example BLOCKS=hush_bias) only those blocks' tables are written.
# Run headless: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl

set out build/layout/devices
file mkdir $out

set tables [lsort [glob layout/*.devices]]
if {[info exists ::env(BLOCKS)] && $::env(BLOCKS) ne ""} {
    set tables {}
    foreach block $::env(BLOCKS) {lappend tables layout/$block.devices}
}

set devices {}
foreach table $tables {
    set file [open $table]
    foreach line [split [read $file] "\n"] {
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} continue
        lappend devices {*}$line
    }
    close $file
}

# The generators need a box tool before the first call.
foreach {name generator parameters} $devices {
    load $name
    box 0 0 0 0
    set options {guard 0}
    if {[string match *fet* $generator]} {lappend options full_metal 1}
    magic::gencell sky130::sky130_fd_pr__$generator dev {*}$parameters {*}$options
    gds write $out/$name.gds
}
quit -noprompt
