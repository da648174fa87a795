# writes tests/cases/range_input.spice: the range_change bench input in volts,
# differential at the PGA input, seeded multi-tone noise with one 1 kHz burst

source [file join [file dirname [info script]] noise_input.tcl]

write_noise_input range_input.spice gen_range.tcl 20261222 149e-3 4.85e-3 \
    [expr {0.080 * pow(10, -9.0/20)}] 116.5e-3 131.0e-3 "one burst"
