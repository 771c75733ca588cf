# files: the whole-file reads and writes that the project's tools and tests share

# Read a whole file; a missing file is an error that names it.
# Return the folder that an environment variable names; the Makefile sets the defaults.
proc env_folder {name who} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "$who: $name is not set; run through make, whose Makefile sets it"
        exit 2
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# Write a file whole, making its folder.
proc write_text {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# The text of an ngspice run in FOLDER: its log, then its errors, each that exists.
proc run_text {folder} {
    set text ""
    foreach name {run.log run.err} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            append text [read_text $path] \n
        }
    }
    return $text
}
