# one corner of the routed sequencer in OpenSTA, reports under STA_PREFIX
if {[catch {
    read_liberty $env(STA_LIBERTY)
    read_verilog $env(STA_NETLIST)
    link_design seq
    read_sdc $env(STA_SDC)
    set_propagated_clock [all_clocks]
    read_spef $env(STA_SPEF)
    set sta_recovery_removal_checks_enabled 1

    sta::redirect_file_begin $env(STA_PREFIX)_setup.rpt
    report_checks -path_delay max -group_path_count 10 -digits 4
    sta::redirect_file_end
    sta::redirect_file_begin $env(STA_PREFIX)_hold.rpt
    report_checks -path_delay min -group_path_count 10 -digits 4
    sta::redirect_file_end

    # switching activity of one recorded frame
    if {[info exists env(STA_VCD)]} {
        read_vcd -scope $env(STA_SCOPE) $env(STA_VCD)
        sta::redirect_file_begin $env(STA_PREFIX)_power.rpt
        report_power -digits 6
        sta::redirect_file_end
    }
} message]} {
    puts stderr "seq_sta: $message"
    exit 1
}
