# writes tests/cases/frames_input.spice: the frames bench input in far-field volts
# (differential, at the PGA input), seeded multi-tone noise with 1 kHz bursts

source [file join [file dirname [info script]] noise_input.tcl]

write_noise_input frames_input.spice gen_frames.tcl 20261221 85e-3 3.16e-3 \
    [expr {0.020 * pow(10, -3.0/20)}] 35.5e-3 68.0e-3 bursts
