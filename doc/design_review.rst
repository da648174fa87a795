Design review
=============

The plan was reviewed twice before any circuit existed, by reading only. The
first round (R1 to R10) corrected the architecture before the blocks were
built. The second round (S1 to S5) was taken up with the first transistor-level
cut, the review of that cut as built (V1 to V11) with the second, and the review of the drawn core (V12 to V17) with the third. Each row names the test or run that covers it. Status gives what the
``signoff run signoff/rolvad.toml`` of this revision shows, with the decision core
extracted from its layout; a row still open is on ``signoff/pending`` with its best figure.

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
     - met at every corner in both ranges, -0.69 to +1.53 mV (signoff sim of energy_steps at three corners); over mismatch few samples meet it (doc/energy_mismatch.md)
   * - R2
     - Zero input, typical: replica gates at VCM and pair gates at the PGA
       output common mode, and drains at different voltages, give hundreds of
       pA of residue.
     - major
     - Replica gates on the PGA's sensed output common mode; pair, replica
       and mirror cascoded with drains at VREF; SWAP exchanges pair and
       replica.
     - ``energy_steps`` row ``e_zero``
     - met on the nominal netlist with R1; under mismatch the vcm replica against the pair scales E (doc/energy_mismatch.md)
   * - R3
     - Beta bench at fast_hot, code 0.995: common-node parasitics, ten unit
       switches and droop add up to about 23 % against 20 %.
     - major
     - Each unit samples E through its own switch; the common node is held at
       NL by the NL buffer until the share.
     - ``beta`` rows ``beta_095``, ``beta_0995`` (``droop_uv`` printed)
     - met at typ and slow_cold at both NL levels; code 0.995 at fast_hot open (33.7 %)
   * - R4
     - PGA low-pass edge placed at beta x GBW lands at 9.2 to 11 kHz, above
       8.84 kHz.
     - major
     - beta x GBW about 5.1 kHz, input gate capacitance counted in beta.
     - ``pga_ac`` row ``pga_flp``
     - met at every corner (6199 to 8065 Hz)
   * - R5
     - Pseudo-resistors of 1 GOhm on 0.64 pF give 18.4 uV rms of input noise.
     - minor
     - C_f = 2.5 pF, C_in = 10 pF a side, R_pr about 250 MOhm.
     - ``pga_noise`` stretch row (``vn_pr_uv`` printed)
     - 16.1 uV, 9.0 uV of it from the pseudo-resistors; stretch row missed
   * - R6
     - Threshold bench at slow_cold: the flip lies at 0.70 to 0.95 V, above
       the planned 0.8 V input range, so good samples void the row.
     - major
     - Core range 0.2 to 1.0 V at 1.08 V with transmission gates; bisection
       bracketed at VREF + 0.45 to 0.80 V, failing when not bracketed.
     - ``threshold`` row ``threshold_mc``
     - met: ``make mc`` on the schematic core puts 40 of 40 slow_cold samples in band (r_eff 0.482 to 0.528, doc/threshold_mc.md); the bench now searches in compare cycles of one ngspice session and fails if the flip lies outside 0.45 to 0.80 V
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
     - open: false_flags 0 on nominal devices at every corner and in the 2 CI samples at each extreme, but ``make silence`` over 20 samples a corner (schematic core) flags in 1 of 20 at slow_cold and 4 of 20 at fast_hot (doc/silence.md); latch and buffer offset together are about 6 to 7 mV sigma; 40 samples not run
   * - R9
     - FAR 0 to 1 with the input DC above 0.6 V lifts the summing nodes above
       the input pair's range for 16 to 60 ms.
     - major
     - 0 dB uses 5 half units on their own input and 3 on the opposite one;
       a range change pulses the PGA reset in cycle 0 and blanks the frame.
     - ``range_change`` bench; ``seq_bench`` (blank frame)
     - met at typ with the inputs at 0 V and at the supply (0 flag errors, recover_frames 0); ``make range-corners`` on the schematic of the reworked core gives 0 flag errors and 0 recovery frames at slow_cold and fast_hot with the inputs at both rails (doc/range_change.md)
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
     - open: the silence bench now runs at fast_hot; false_flags 0 at every corner, nl_error missed (see V1); 4 of 20 fast_hot mismatch samples flag (doc/silence.md)
   * - S2
     - C_r2 floats behind an open switch for 14.75 ms; 4 pA of leakage at
       fast_hot moves V_F by 74 mV and flips a frame.
     - major
     - C_r2 is held at VREF until the falling edge of cycle 29, just before
       the share.
     - ``seq_bench`` (cr2rst window); ``threshold`` at fast_hot over a full
       frame
     - fixed: ``threshold_full`` at fast_hot over a full frame reads r_eff 0.528 (extracted core, CI run of revision 0c7498e), 0.482 on the schematic core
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
     - fixed in the sequencer; ``make energy-mc`` over 20 samples a range shows the energy rows met in 5 of 20 near-field and 1 of 20 far-field samples, from replica-to-pair mismatch that SWAP does not reach (doc/energy_mismatch.md)
   * - S5
     - After a range change NL keeps the old range's scale, 16 times off, so
       plain noise flags for about 1.3 s.
     - major
     - The frame after the blanked one is an INIT frame, so NL restarts from
       the new range's E.
     - ``seq_bench`` (blank then INIT); ``range_change`` bench
     - fixed: ``range_change`` at typ recovers in 0 frames with 0 flag errors
   * - V1
     - Fast_hot frames: NL rises 4.2 mV in a frame with E below it (about
       2.7 pA on C_NL); typical frames end 0.5 to 0.6 mV above the reference
       chain. Units and common nodes leak as well.
     - major
     - One minimum NMOS links NL to a bus held at the NL buffer output; every
       held node is switched by NMOS whose gates rest at 0 V, or PMOS whose
       gates rest two gate-source drops above E with their wells on E; share
       and hold gates close one gate-source drop above NL.
     - ``silence`` row ``nl_error`` (every corner); ``frames`` rows
       ``nl_track_far``, ``nl_track_near``
     - open: silence nl_error +203 to +526 uV on the schematic core with 1 pF on e (buffer input gate current and switch channel charge), and +296 to +398 uV on the extracted core with C_NL as ten plates (signoff sim of silence at three corners, revision 03d1c04); the +1052 to +8582 uV of the CI run of revision 0c7498e was ngspice round-off on 200 parallel C_NL units (doc/failures/layout-nl-hold-drift.md)
   * - V2
     - ``frames`` judges the flags but never the NL chain.
     - major
     - ``frames_post`` prints ``nl_err_mv``, the largest distance of NL from
       the reference chain started at the measured NL0 and fed the measured E.
     - ``frames`` rows ``nl_track_far`` (every corner), ``nl_track_near``
       (typ), at most 0.5 mV
     - built; open: gmin out of the decks (4.04 to 0.78 mV at typ); 0.53 to 1.10 mV on the schematic core, each frame carrying the core's own error of V1; 0.20 (fast_hot) to 0.67 mV (typ) far-field and 0.75 mV near-field on the extracted core with C_NL as ten plates (signoff sim of frames, revision 03d1c04); the 15.9 to 17.8 mV of the CI run of revision 0c7498e was the round-off drift of V1
   * - V3
     - C_r1 rises 50 mV/ms at fast_hot, about 60 mV by compare 2, which flags
       noise frame 1 at fast_hot.
     - major
     - Every device on C_r1 has E on both sides until the share (C_r2 share
       and INIT branches are T-switches whose middle waits at E); the latch
       tail parks at VREF behind switched cascodes.
     - ``floor`` row ``cr1_hold`` (+-2 mV, every corner)
     - fixed on the schematic core (within 0.9 mV); extracted, -1.87 mV at fast_hot in signoff/core.toml, while the floor bench gives no value at fast_hot
   * - V4
     - Fast_hot: the near-field squarer leaks more than I0 and about 10 pA
       reach the integrator summing node.
     - major
     - Square-law devices as stacks of short devices, low-voltage cascode
       mirror; integrator input wells on the tail, reset with only NMOS on
       the summing node.
     - ``energy_steps`` rows ``e_zero``, ``e_step_min``, ``e_step_max``
     - fixed: nr held at vref by an amplifier, OTA pair 0.5/1 um, MQO leakage copied onto nr; e_zero -0.69 mV near-field and +1.53 mV far-field at fast_hot (doc/failures/energy-corner-floor.md)
   * - V5
     - Slow_cold: the replica cascode leaves saturation, and the PGA output
       common mode ends 10.6 mV from VCM after 6 ms of reset.
     - major
     - Low-voltage cascode mirror in the squarer; the PGA common-mode
       feedback steers twice the current.
     - ``energy_steps``; ``startup``, ``startup_high``
     - fixed: every slow_cold energy row met; startup 0.40 ms and startup_high 0.37 ms at slow_cold
   * - V6
     - The latch compares C_r1 with the NL buffer output, whose offset moves
       with level, so the compare-2 floor reads 9 to 20 mV against 10 mV.
     - major
     - Buffer mirror lengthened so its offset moves less with NL; floor device
       resized.
     - ``floor`` row ``floor`` (5 to 15 mV, NL 20 mV and 300 mV above VREF)
     - open: 6.5 to 9.1 mV at typ and slow_cold (extracted core, CI run of revision 0c7498e); at fast_hot no single flip, so no value (15.35 mV on the schematic core)
   * - V7
     - ``nlbuf_ac`` reached its operating point only through the transient
       fallback; ``pga_ac`` has a second DC solution.
     - minor
     - ``pga_ac``, ``pga_noise`` and ``nlbuf_ac`` start from a power-up
       transient and refuse the AC run if the operating point strays from it.
     - ``pga_ac``, ``pga_noise``, ``nlbuf_ac``, ``int_ac``
     - fixed for pga_ac, pga_noise and nlbuf_ac; int_ac keeps its 1 GOhm bench resistor (integration always starts from the reset state it stands for) and converges without the transient fallback
   * - V8
     - E at full scale spans 0.23 to 0.56 V over the corners, so the fixed
       10 mV floor stands for input levels 3.8 dB apart.
     - minor
     - ``energy_steps`` prints ``e_fs_mv``; the spread is explained in
       ``doc/energy_scale.md`` and narrowed by the new squarer.
     - ``energy_steps`` (``e_fs_mv``)
     - printed: 285 to 525 mV at full scale over the corners (363 mV at typ), spread explained in doc/energy_scale.md; the PTAT-squared I0 that would cancel the U_T term is not built
   * - V9
     - After a reset in far-field the range switches move as the PGA reset
       opens; with the inputs 50 mV apart NL0 starts tens of mV high.
     - major
     - The INIT frame resets the PGA in cycle 0 while far_q loads.
     - ``seq_bench`` (far_q never moves with the PGA reset open); ``frames``
       with the inputs 50 mV apart; planted fault
       ``init_without_pga_reset``
     - fixed: seq_bench passes and the planted fault is caught; frames with the inputs 50 mV apart give NL0 within 0.1 mV of E0
   * - V10
     - ``beta`` runs only at NL 300 mV above VREF, while the frames run NL
       about 20 mV above it, where 1 - beta at 0.995 is +47 % (typ) and
       -75 % (slow_cold).
     - major
     - ``beta`` runs both levels in one run; each row reads the worst of both
       levels and both arrays.
     - ``beta`` rows ``beta_095``, ``beta_0995``
     - on the schematic core met at typ and slow_cold at both levels, code 0.995 at fast_hot open (33.7 %); on the extracted core with C_NL as ten plates 3.4 / 9.8 % at typ, 12.2 / 9.9 % at slow_cold and 6.3 / 38.0 % at fast_hot for codes 0.95 / 0.995 (signoff sim of beta, revision 03d1c04); the 1274 % before was ngspice round-off on 200 parallel C_NL units (doc/failures/layout-nl-hold-drift.md)
   * - V11
     - One hold signal for both arrays, closed again on the edge that starts
       compare 2, so the charge of the floating common nodes lands on the
       buffer output during the decision.
     - major
     - hold1 and hold2, one per array; the unselected array stays held; the
       selected hold closes at the rise of cycle 31 and compare 2 moves to
       the low half of cycle 31.
     - ``seq_bench``; ``floor`` at fast_hot
     - fixed in the sequencer (seq_bench) and the core; floor at fast_hot 15.35 and 14.45 mV, monotonic in level
   * - V12
     - Share charge: the link and branches opened before the selects, and the
       selects closed at ehi, so NL rose about 19 uV a selected unit in
       silence (+303 uV for a ten-unit share on the extracted core at typ).
     - major
     - The link opens first and every other switch of the share moves on a
       delayed release; branches carry a dummy in antiphase; the share path
       closes at nlhi, two |Vgs| above NL. Select dummies, sized on the
       schematic, took more charge than the selects left once their drawn
       tracks coupled to c1 and c2, so the drawn core has none.
     - ``silence`` (gap between codes 0.95 and 0.995), ``frames`` nl_err_mv
     - open: beta at code 0.95 met at every corner (3.10 % worst, typ); silence at slow_cold gives +62.7 uV at code 0.995 and +383.5 uV at 0.95, about 35 uV a selected unit without select dummies; frames nl_err_mv 0.92 at typ (CI run of revision 6c0a5d1, extracted core)
   * - V13
     - NL-buffer offset on the held path: nlbus and the common nodes wait at
       nlh, so the off links carry about 10 fA a mV of buffer offset at
       fast_hot, the spread of the fast_hot silence samples.
     - major
     - Auto-zero of the buffer on a capacitor during the share was simulated
       and not kept: the zeroing switch carried the offset leakage instead
       and its charge came back at the next share (-124 uV at code 0.995 at
       fast_hot, two false flags). The holds of c1 and c2 stay closed until
       the share starts.
     - ``beta`` prints nlbus - nl; ``make silence`` over 40 samples
     - open: nlbus - nl -3.9 mV at typ; make silence (revision dc91397): 1 of 40 samples flag at slow_cold and 10 of 40 at fast_hot, the code-0.995 error spans -767 to +794 uV at fast_hot
   * - V14
     - Share settling at slow_cold: ten units 7.8 % of E - NL from NL at the
       end of the share (beta_095 12.2 % extracted).
     - major
     - On the drawn core the cause was the gate rails: nlon and ehi come
       from followers that source a few nA, and the drawn gate tracks carry
       about 100 fF each, so nlon fell from 0.9 to 0.27 V at the start of a
       share. Reservoirs of 10 pF on nlon and nlhi and 5 pF on ehi, branches
       0.3 um, selects 0.2 um, share path at nlhi.
     - ``beta`` prints the unit-to-NL residual at the end of the share
     - fixed: share residual under 0.1 % at every corner; beta at code 0.95 2.64 % at slow_cold (CI run of revision 6c0a5d1, extracted core)
   * - V15
     - E kept integrating after the sampling edge, 3/28 of E by compare 2,
       while seven devices on C_r1 saw the difference; compare 2 came 750 us
       after the share began.
     - major
     - The sequencer's freeze output steers the squarer current into vref
       from the sampling edge to the integrator reset; compare 2 moves to the
       high half of cycle 31, 1.25 ms after sampling and 500 us after the
       share begins. The selected hold re-closes at the fall of cycle 31, not
       earlier: with half-cycle steps and break-before-make it cannot close
       before compare 2.
     - ``frames`` at fast_hot prints the C_r1 hold of each frame; ``floor``
       row ``cr1_hold``
     - fixed: cr1_hold -1.70 mV at fast_hot in floor and met at every corner in signoff/core.toml (CI run of revision 6c0a5d1)
   * - V16
     - CI cost: threshold_mc bisected every sample, and every corner of the
       PWL noise was a breakpoint.
     - major
     - ``threshold`` decides in_band from one compare cycle at each band edge
       (``make mc`` and ``threshold_full`` keep the bisection); frames and
       range_change take a breakpoint-free B-source noise. The trtol 7 stop
       was not looked at.
     - user time of ``make test``
     - open: 216 CPU-minutes and 33 minutes in the quiet CI run of revision b7ef99c, against 200; threshold 118 s of user time for 4 slow_cold samples against 301 s; range_change at typ 677 s against 1179 s
   * - V17
     - The frame timing was written out four times besides the sequencer.
     - major
     - ``make rtl`` records the sequencer's waveform (tb/seq_phases_tb.sv) and
       benches/phases.tcl cuts the core benches' PWL phases, E sources and
       measure times from it.
     - moving compare 2 in rtl/seq.sv moved every core bench (tests/phases_test.tcl)
     - fixed: one edit of seq.sv moved beta, floor, hold, silence, threshold and the model's core deck
