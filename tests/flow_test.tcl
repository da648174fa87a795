# report readers of flow/seq_flow.tcl on written reports

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow seq_flow.tcl]
source [file join $root tests check.tcl]
set work [file join $root build tests flow]
file delete -force $work
file mkdir $work

# router's report
set short "  violation type: Short\n    srcs: net:_012_ net:_047_ \n    bbox = ( 41.52, 30.87 ) - ( 41.68, 31.05 ) on Layer Metal2\n"
set spacing "  violation type: Metal3.Spacing\n    srcs: net:clk inst:_301_ \n    bbox = ( 12.1, 8.4 ) - ( 12.3, 8.6 ) on Layer Metal3\n"
check "empty report is no violation" [expr {[route_violations ""] == 0}]
check "two violations counted" [expr {[route_violations $short$spacing] == 2}]
check "one violation counted" [expr {[route_violations $spacing] == 1}]
check "violation without its box fails" [catch {route_violations [string map {"bbox" "box"} $short]}]
check "unknown line fails" [catch {route_violations "$short  total violations: 1\n"}]

# path reports: slack lines as OpenSTA prints them
proc path {slack} {
    set state [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return "Startpoint: _210_ (rising edge-triggered flip-flop clocked by clk)\n\
        Endpoint: _233_ (rising edge-triggered flip-flop clocked by clk)\n\
        Path Type: min\n\
        ---------------------------------------------------------\n\
                           0.1034   data arrival time\n\
        ---------------------------------------------------------\n\
        [format %12.4f $slack]   slack ($state)\n\n"
}
check "one path" [expr {[worst_slack [path 0.2150]] == 0.2150}]
check "negative slack keeps its sign" [expr {[worst_slack [path -0.0420]] == -0.0420}]
check "worst of 0.3 then 0.1" [expr {[worst_slack "[path 0.3000][path 0.1000]"] == 0.1}]
check "worst of 0.1 then 0.3" [expr {[worst_slack "[path 0.1000][path 0.3000]"] == 0.1}]
check "worst of 249999.8 then -0.05" [expr {[worst_slack "[path 249999.8000][path -0.0500]"] == -0.05}]
check "worst of -0.05 then 249999.8" [expr {[worst_slack "[path -0.0500][path 249999.8000]"] == -0.05}]
check "report without paths fails" [catch {worst_slack "No paths found.\n"}]
check "missing report fails" [catch {read_report [file join $work none.rpt]}]
check "garbled slack fails" [catch {worst_slack [string map {0.2150 0.2l50} [path 0.2150]]}]
check "negative slack marked met fails" [catch {worst_slack [string map {VIOLATED MET} [path -0.0420]]}]

# power report, watts
set power {Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.392773e-09 7.091244e-11 2.337714e-08 2.884083e-08  48.7%
Combinational        7.878267e-11 1.311148e-10 2.398822e-08 2.419812e-08  40.9%
Clock                8.534217e-10 8.911725e-10 4.406815e-09 6.151410e-09  10.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                6.324978e-09 1.093200e-09 5.177219e-08 5.919037e-08 100.0%
                            10.7%         1.8%        87.5%
}
check "total of 59.19 nW" [expr {abs([total_power_uw $power] - 0.05919037) < 1e-12}] [total_power_uw $power]
check "missing total fails" [catch {total_power_uw [regsub -line {^Total.*$} $power ""]}]
check "garbled total fails" [catch {total_power_uw [string map {5.919037e-08 5.919037e-0B} $power]}]
check "total that is not the sum of its parts fails" [catch {total_power_uw [string map {5.919037e-08 1.183807e-07} $power]}]
check "report without its unit fails" [catch {total_power_uw [string map {(Watts) (mW)} $power]}]

finish
