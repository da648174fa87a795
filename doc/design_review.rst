Design review
=============

The plan was reviewed twice before any circuit existed, by reading only. The
first round (R1 to R10) corrected the architecture before the blocks were
built. The second round (S1 to S5) was taken up with the first transistor-level
cut. Each row names the test or run that covers it. Status gives what the
``signoff run signoff/rolvad.toml`` of this revision shows, on the schematic
netlists; a row still open is on ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Near-field, -18 dBFS: a zero-input residue of 3 pA moves E by 4.2 mV
       against 6.3 mV of signal, so the last 6 dB step gives a ratio of 2.8
       or 10.
     - major
     - Zero-input E budgeted at -1.0 to +2.0 mV in both ranges; I0 switched
       1.6/0.4 nA by FAR so both ranges share one E scale; summing-node
       leakage at most 0.2 pA.
     - ``energy_steps`` row ``e_zero`` (both ranges, every corner)
     - met at typ (+0.49 mV far, -0.63 mV near); open at slow_cold and fast_hot
   * - R2
     - Zero input, typical: replica gates at VCM and pair gates at the PGA
       output common mode, and drains at different voltages, give hundreds of
       pA of residue.
     - major
     - Replica gates on the PGA's sensed output common mode; pair, replica
       and mirror cascoded with drains at VREF; SWAP exchanges pair and
       replica.
     - ``energy_steps`` row ``e_zero``
     - met at typ; open at the corners with R1
   * - R3
     - Beta bench at fast_hot, code 0.995: common-node parasitics, ten unit
       switches and droop add up to about 23 % against 20 %.
     - major
     - Each unit samples E through its own switch; the common node is held at
       NL by the NL buffer until the share.
     - ``beta`` rows ``beta_095``, ``beta_0995`` (``droop_uv`` printed)
     - met at typ and slow_cold; open at fast_hot (NL gate leakage about 1 pA)
   * - R4
     - PGA low-pass edge placed at beta x GBW lands at 9.2 to 11 kHz, above
       8.84 kHz.
     - major
     - beta x GBW about 5.1 kHz, input gate capacitance counted in beta.
     - ``pga_ac`` row ``pga_flp``
     - met at every corner (4965 to 7970 Hz)
   * - R5
     - Pseudo-resistors of 1 GOhm on 0.64 pF give 18.4 uV rms of input noise.
     - minor
     - C_f = 2.5 pF, C_in = 10 pF a side, R_pr about 250 MOhm.
     - ``pga_noise`` stretch row (``vn_pr_uv`` printed)
     - 16.0 uV, 9.0 uV of it from the pseudo-resistors; stretch row missed
   * - R6
     - Threshold bench at slow_cold: the flip lies at 0.70 to 0.95 V, above
       the planned 0.8 V input range, so good samples void the row.
     - major
     - Core range 0.2 to 1.0 V at 1.08 V with transmission gates; bisection
       bracketed at VREF + 0.45 to 0.80 V, failing when not bracketed.
     - ``threshold`` row ``threshold_mc``
     - met: 40 of 40 samples in band at slow_cold, r_eff 0.484 to 0.537
   * - R7
     - Power-up leaves C_NL below VREF, so FLAG stays high for up to 19 s of
       silence.
     - major
     - RSTN low ties C_NL and the arrays to the integrator output in reset;
       the first frame after reset is an INIT frame (NL(0) = E(0), FLAG 0).
     - ``frames`` (NL0), ``seq_bench``, ``startup``
     - fixed: NL0 equals E0 in ``frames``; ``seq_bench`` passes; ``startup`` met at typ
   * - R8
     - In silence compare 2 weighs 0.5 mV against a 10 mV latch offset, so
       about half of all parts flag silence.
     - major
     - Latch offset sigma at most 3 mV; compare 2 carries a designed floor
       V_fl = 10 mV towards FLAG = 0, in the reference equations too.
     - ``silence`` bench (core, 40 samples, slow_cold and fast_hot)
     - not built
   * - R9
     - FAR 0 to 1 with the input DC above 0.6 V lifts the summing nodes above
       the input pair's range for 16 to 60 ms.
     - major
     - 0 dB uses 5 half units on their own input and 3 on the opposite one;
       a range change pulses the PGA reset in cycle 0 and blanks the frame.
     - ``range_change`` bench; ``seq_bench`` (blank frame)
     - bench not built
   * - R10
     - Frames bench with B1 = 0.95: frame 3 sits 1.8x from its threshold.
     - minor
     - B1 = 0.995, B2 = 0.95, noise E about 20 mV, bursts about 200 mV.
     - ``frames`` rows ``pattern_far``, ``pattern_near``
     - met at typ in both ranges
   * - S1
     - Fast_hot, code 0.995, silence: 50 fA of NL leakage is 86 uV a frame,
       which the share returns only 0.5 % of, so NL settles 17 mV below E
       and FLAG stays 1 after about 3 s.
     - major
     - Budget the whole NL error of a frame (leakage and share charge) at
       15 uV or less for code 0.995; start ``silence`` at the equilibrium
       NL computed from the measured error.
     - ``beta`` (``droop_uv``), ``silence`` at fast_hot
     - open: ``beta`` shows 162 uV of NL droop over the hold at typ; the
       silence bench is not built
   * - S2
     - C_r2 floats behind an open switch for 14.75 ms; 4 pA of leakage at
       fast_hot moves V_F by 74 mV and flips a frame.
     - major
     - C_r2 is held at VREF until the falling edge of cycle 29, just before
       the share.
     - ``seq_bench`` (cr2rst window); ``threshold`` at fast_hot over a full
       frame
     - fixed in the sequencer; the fast_hot threshold run is not built
   * - S3
     - The start-up row passes with the PGA latched at VDD, since it compares
       with the end-of-reset values.
     - major
     - Settling is measured against VCM and VREF, with the inputs at 0 V
       (``startup``) and at the supply (``startup_high``).
     - ``startup``, ``startup_high``
     - met at typ (0.55 and 0.54 ms); at slow_cold the PGA common mode ends 10.6 mV from vcm
   * - S4
     - SWAP at 1 kHz, in phase with a 1 kHz input, turns pair mismatch into an
       E error of up to 38 % at -18 dBFS.
     - major
     - SWAP toggles once a frame, at the falling edge of cycle 14 (mid
       integration), and back at the falling edge of cycle 31.
     - ``seq_bench`` (swap window); ``energy_steps`` with mismatch samples
     - fixed in the sequencer; mismatch samples of ``energy_steps`` not run
   * - S5
     - After a range change NL keeps the old range's scale, 16 times off, so
       plain noise flags for about 1.3 s.
     - major
     - The frame after the blanked one is an INIT frame, so NL restarts from
       the new range's E.
     - ``seq_bench`` (blank then INIT); ``range_change`` bench
     - fixed in the sequencer; ``range_change`` not built
