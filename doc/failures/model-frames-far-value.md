# model_frames refused the range that signoff passed

signoff sets a bench parameter in the environment as it prints it, so
`--at far=1` reaches a command bench as `SIGNOFF_FAR=1.0`. The first
model_frames took only the strings 0 and 1 and stopped with "far is 1.0, not
0 or 1" before any simulation. The bench now reads far as a number, accepts 0
and 1 only, and rounds it before passing `+far` to the runner. Its test runs
the whole bench with far set to 1.0 and 0.0, and refuses 0.5.
