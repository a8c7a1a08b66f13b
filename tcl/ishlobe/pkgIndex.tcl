# Index every package of this folder by its own provide line, so that a new file needs no entry here.
foreach path [glob -nocomplain -directory $dir *.tcl] {
    if {[file tail $path] eq "pkgIndex.tcl"} {
        continue
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {match name version} [regexp -all -inline -line {^\s*package provide\s+(\S+)\s+(\S+)} $text] {
        package ifneeded $name $version [list source $path]
    }
}
unset -nocomplain path channel text match name version
