# frames worked by hand against model/vad_ref.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model vad_ref.tcl]
source [file join $root tests check.tcl]

proc frame_is {name nl e b1 b2 th nl_expected flag_expected} {
    lassign [vad_ref::frame $nl $e $b1 $b2 $th] next flag
    check $name [expr {abs($next - $nl_expected) < 1e-9 && $flag == $flag_expected}] "got NL $next FLAG $flag"
    return $next
}

# B1 = 9 (0.995), B2 = 0 (0.95), TH = 8 (r = 0.5), V_fl = 10 mV, NL(0) = 20 mV

# E = NL is not above NL, so beta2: NL = 0.95*0.020 + 0.05*0.020 = 0.020
# r E = 0.010 < 0.020 + 0.010, FLAG 0
set nl [frame_is "equal E takes beta2" 0.020 0.020 9 0 8 0.020 0]

# burst: beta1, NL = 0.995*0.020 + 0.005*0.200 = 0.0209
# r E = 0.100 >= 0.0309, FLAG 1
set nl [frame_is "burst takes beta1" $nl 0.200 9 0 8 0.0209 1]

# NL = 0.995*0.0209 + 0.005*0.200 = 0.0207955 + 0.001 = 0.0217955
# r E = 0.100 >= 0.0317955, FLAG 1
set nl [frame_is "second burst frame" $nl 0.200 9 0 8 0.0217955 1]

# quiet: beta2, NL = 0.95*0.0217955 + 0.05*0.010 = 0.020705725 + 0.0005 = 0.021205725
# r E = 0.005 < 0.031205725, FLAG 0
set nl [frame_is "quiet frame takes beta2" $nl 0.010 9 0 8 0.021205725 0]

# B1 = 12 acts as 9 (0.995), B2 = 3 (0.965), TH = 16 (r = 1/3)
# NL = 0.995*0.100 + 0.005*0.400 = 0.1015; r E = 0.133333 >= 0.1115, FLAG 1
set nl [frame_is "code 12 clamps to 0.995" 0.100 0.400 12 3 16 0.1015 1]

# beta2 0.965: NL = 0.965*0.1015 + 0.035*0.050 = 0.0979475 + 0.00175 = 0.0996975
# r E = 0.0166667 < 0.1096975, FLAG 0
frame_is "code 3 is 0.965" $nl 0.050 12 3 16 0.0996975 0

# floor decides, B1 = 0 (0.95), TH = 0 (r = 1)
# E = 0.115: NL = 0.95*0.100 + 0.05*0.115 = 0.10075; 0.115 >= 0.11075, FLAG 1
frame_is "above the floor" 0.100 0.115 0 9 0 0.10075 1
# E = 0.110: NL = 0.095 + 0.0055 = 0.1005; 0.110 < 0.1105, FLAG 0
frame_is "below the floor" 0.100 0.110 0 9 0 0.1005 0

# TH = 31 gives r = 8/39; code 15 acts as 9
check "ratio at TH 31" [expr {abs([vad_ref::ratio 31] - 8.0/39) < 1e-12}]
check "beta at code 15" [expr {abs([vad_ref::beta 15] - 0.995) < 1e-12}]

# the run of four frames above, in one call
set frames [vad_ref::run 0.020 {0.020 0.200 0.200 0.010} 9 0 8]
check "run gives flags 0 1 1 0" [expr {[lmap pair $frames {lindex $pair 1}] eq {0 1 1 0}}] $frames

# bad input must fail
check "code 16 refused" [catch {vad_ref::beta 16}]
check "garbled energy refused" [catch {vad_ref::frame 0.02 abc 9 0 8}]
check "negative th refused" [catch {vad_ref::ratio -1}]

finish
