# a stand-in ngspice on PATH and a run of a bench script in its folder, shared by
# the tests of the command benches

proc fake_ngspice {folder body} {
    set path [file join $folder ngspice]
    set stream [open $path w]
    puts $stream "#!/usr/bin/env tclsh"
    puts $stream $body
    close $stream
    file attributes $path -permissions 0755
}
proc run_script {folder} {
    global script env
    set names {PATH SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT}
    foreach name $names {
        set saved($name) [expr {[info exists env($name)] ? $env($name) : ""}]
    }
    set env(PATH) "$folder:$env(PATH)"
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set env(PDK_ROOT) $folder
    set status [catch {exec tclsh $script 2>@1} output]
    foreach name $names {
        if {$saved($name) eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $saved($name)
        }
    }
    list $status $output
}
