# PGA output common mode off by 10.6 mV after reset at slow_cold

With the reset switches closed the PGA sits in unity feedback, and its output
common mode is set only by the CMFB pair. The first cut gave that pair a
20 nA tail and steered 20 nA a side into x1 and x2, beside a fixed load of
160 nA. At slow_cold the fixed load and the tail half differ by about 3 nA a
side (the fixed mirror runs at a different drain voltage from its diode), and
the pair can return that only by moving its input apart: in weak inversion
the error is about 2 n UT times the missing current over the steered current.
The pair then carried 8.2 nA against 11.8 nA, and the startup and
startup_high benches ended with the output common mode 10.6 mV from vcm
(5.1 mV at typical and 6.9 mV at fast_hot, read from the operating point of
the PGA in reset).

The CMFB tail is now 40 nA and steers 40 nA a side, and the fixed load is
140 nA, so the same imbalance costs half the voltage. The operating point in
reset reads 4.8 mV at slow_cold, 2.5 mV at typical and 4.1 mV at fast_hot, with
the inputs at 0 V and at the supply alike. The common-mode loop now crosses
near 4.8 kHz instead of 2.4 kHz and keeps 80 to 97 degrees over the corners in
pga_ac. The PGA draws 20 nA more.
