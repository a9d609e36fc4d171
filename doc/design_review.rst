Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan against the specification followed.
Each finding below has a failing case, a severity, the fix taken and the test or run that covers
it. The last column says whether that test or run exists in the project now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - Pump current from the constant-gm core makes Icp·R1 ∝ 1/(µCox·R). From tt to ss it rises
       1.4 to 1.8 times (fc up to 7.3 MHz, PM near 49°), at ff it falls to 0.6 times and the
       100 ps step needs 48 cycles.
     - blocker
     - Pump current and VCO tail reference come from a V/R branch, vmid across an rppd drawn like
       R1, so Icp·R1 follows vmid only. C1 raised to 13 pF.
     - The loop bench prints icp_r1_v at its corner (3.312 V at tt). The bias bench
       (benches/bias.py) gave 3.113 V at ss and 3.522 V at ff, run once outside CI and recorded in
       the datasheet. The V/R branch now reads vdd/2 from its own divider, and the bias bench gives
       Icp·R1 of 3.024, 2.839 and 3.211 V at tt, ss and ff with R1 at 7.5 kΩ. The model bench prints
       bandwidth, phase margin and icp_r1_v at tt, ss and ff. The crossings are not run yet.
     - yes
   * - R2
     - A one-sided band search leaves the band 0 to 103 MHz above 6 GHz at vmid, so about one
       alignment in seven locks below the pump's compliance.
     - blocker
     - The search keeps the nearer of codes c and c+1, bands step by at most 65 MHz and reach at
       least 75 MHz each side of vmid.
     - The tuning bench prints step_max_mhz, reach_low_mhz and reach_high_mhz, and the rows
       reach_low and reach_high hold every band at every corner. ``make logic-sweeps`` shifts the
       behavioural band grid across one step in eight increments (16 of 16 runs pass at tt).
     - yes
   * - R3
     - A count-only lock detector reads a loop railed 10 MHz off as locked in nine windows of ten.
     - major
     - Lock needs a clean phase window (the PFD's wide flag) and a steady Gray-coded count.
     - The PFD bench flags 1 ns errors of both signs and leaves 100 ps clear. The logic bench's
       held_off_10mhz never locks, and the logic fault (lock on the count alone) makes it fail. The
       unit bench pins the oscillator 0.1 % low and 1 % high after lock (lost after 127 cycles). The
       1 ms hold runs only in the unit bench (200 µs).
     - partly
   * - R4
     - A preset off by 5 to 8 MHz against the step's sign stretches settling to 38 to 44 cycles;
       a two-point chord misses by about 10 MHz.
     - major
     - The vctrl preset comes from a secant search over open-loop runs of the whole transistor
       deck, pump disabled, to within 1 MHz.
     - The loop bench prints preset_error_mhz with settle_cycles at every corner. ``make
       loop-signs`` runs both step signs at every corner and is not run yet.
     - partly
   * - R5
     - Kvco and the oscillator fit from two points a band differ from the local slope by 0.5 to 1.5
       times, moving the model's step response by up to 34 %.
     - major
     - The tuning bench sweeps seven or more vctrl points on the found band and its neighbours at
       200 steps a cycle. The model uses a monotone spline.
     - The tuning bench sweeps seven points at 200 steps a cycle on the found band and its
       neighbours and prints kvco_mhz_per_v at vmid (283 MHz/V at tt, a local quadratic slope).
       The model bench fits a monotone spline a band and prints kvco_lock_mhz_per_v and
       spline_residual_mhz.
     - yes
   * - R6
     - The MSB-first search cannot tell a reference band 0 can lock from one nothing can lock.
     - major
     - Code 0 is counted once more when the search ends there. The error bit is raised only when
       the chosen band is more than 3 counts from 256 (2 counts since T1).
     - ``make logic-sweeps`` sweeps the reference from 170 to 240 MHz in 2 MHz steps on the typical
       fit (36 of 36 pass, with the 2-count error limit of T1). The logic bench holds 170 and 240 MHz.
     - yes
   * - R7
     - Letting every oscillator run settle its dynamic bias would take about 200 CPU-minutes a
       corner.
     - blocker
     - Every bench finds the settled state by a secant search over three 50 ns runs and starts
       from it with .ic.
     - The tuning and loop benches print cpu_s (488 s and 2,968 s at tt). The comparison of the
       secant-settled state with a full settling run is the make target ``startup``: 0.015 MHz
       apart at tt and 0.29 MHz at ss.
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - Every oscillator run starts from a secant-found state, which is an equilibrium whether or
       not it is stable, so a core that never starts or a servo that squegs would meet every row.
     - major
     - No fix was needed. From discharged nodes at ss the core starts at about 1.7 µs and its
       envelope rises steadily with no squegging. At 5.12 µs the amplitude is 2 % short of the
       settled state and the frequency is 0.29 MHz from it (tt: 0.015 MHz).
     - The make target ``startup`` runs bias references, core and dynamic-bias amplifier from
       discharged nodes for 5.12 µs at ss and tt, and compares the end with the secant state. It
       is too long for CI and is run by hand, with its result in the datasheet.
     - yes
   * - S2
     - The band search may leave 56 MHz of a band's 75 MHz reach used, which leaves 19 MHz for
       temperature and supply drift after lock.
     - major
     - The supply is static after calibration, so only the temperature part of the drift counts
       (14.5, 16.0 and 12.5 MHz at tt, ss and ff). A wider varactor with a tracking gate bias gives
       every band 56 MHz plus that part plus 10 MHz of reach (T1).
     - Closed by T1. The make target ``drift`` splits the drift into its temperature and supply
       parts, and the rows reach_low and reach_high hold every band at every corner.
     - yes
   * - S3
     - A wide flag that samples up or dn only at a delayed reference edge never sees a feedback
       edge that leads, because the reference edge resets both outputs first.
     - major
     - up is sampled at the delayed reference edge and dn at an equally delayed feedback edge, and
       the two held flags are combined into wide.
     - The PFD bench applies ±1 ns and ±100 ps errors to the transistor PFD. The rows
       ``wide_lead``, ``wide_lag``, ``quiet_lead`` and ``quiet_lag`` of signoff/krivo.toml hold
       the flag at every corner.
     - yes
   * - S4
     - When clk_fb4 and clk_logic edges coincide, the Gray-coded count is captured on its
       transition, the difference moves by one and back, and lock is never declared.
     - major
     - Lock accepts a difference that stays within two adjacent values over both windows, and
       the phase flag catches slips.
     - The logic bench's aligned_clocks_locked and alternating_capture_locked, and the unit bench's
       aligned_clocks and alternating_capture.
     - yes
   * - S5
     - Tuning and phase noise are judged on the schematic. With tank capacitance 10 % high and
       40 fF of bank wiring, the top of the range falls below 6.15 GHz.
     - major
     - The core and bank are drawn (layout/vco_core.py, layout/cap_bank.py). Each tank node gains
       about 82 fF in the core and 48 fF in the bank at code 0, so the fixed tank capacitors went
       from 21.75 to 20.7 um and the varactors from 8.6 to 11.58 um to hold the range and the reach.
     - signoff/krivo_vco.toml (DRC, LVS, extraction, core_top at tt, ss and ff on the extracted
       netlist); the tuning, vco_noise, model, spur and loop benches of signoff/krivo.toml run on
       the same extracted netlists.
     - yes

Review of the first transistor loop
-----------------------------------

The first loop was read as netlists and waveforms (L1 to L9), and the revised plan was read again
against the specification (T1 to T5). The figures of the runs named below are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - The vctrl port measured 1.26 pF through about 5 kΩ, which leaves 45 to 47° of phase margin
       with R1 18 kΩ and C1 13 pF.
     - blocker
     - Icp 405 µA, C2 0.2 pF at the pump output. The model then showed a second cause: the varactors
       see vctrl through their 20 kΩ feeds and lag it by 6.5 ns at tt and 8.3 ns at ss, so R1 7.5 kΩ
       and C1 32 pF still gave 50° at tt and 41° at ss. The channel feeds are now 5 kΩ, R1 5.625 kΩ
       and C1 48 pF.
     - The model bench's bandwidth and phase_margin rows at tt, ss and ff, over the vctrl range that
       lock can occupy, with the port and the varactor lag measured by .ac at the corner. The
       transistor loop at tt runs on the same filter in CI.
     - yes
   * - L2
     - Lock pulses of 480 ps, a −30.7 ps static offset and a 36 mV spike on vctrl every cycle.
     - minor
     - The delay cell left the reset path (410 ps at tt, 570 ps at ss, no dead zone at ss). The
       switch drivers load the detector outputs equally and close and open the up and down switches
       within 4 ps at every corner, and half-size dummy switches take up their gate charge, so the
       pump output dips 6 to 10 mV at zero phase error. The switches still leave about 7 fC a cycle
       at zero error, so the loop locks with the feedback 18 to 27 ps ahead and the pump output steps
       43 to 48 mV in lock (101 to 105 mV before).
     - benches/charge_pump.py dead-zone and output-free decks at tt, ss and ff (switch skew, dip,
       output-free gain). The spur bench at every corner prints the ripple at vctrl and at the
       varactors, the pump output's peak and step and the static offset. The model's jitter budget
       shows the pump's share. The loop bench prints final_error_ps.
     - partly (static offset and output-free gain open)
   * - L3
     - After calibration the oscillator drifts with temperature and a band can leave the vctrl range.
     - major
     - The drift bench splits the drift at the found band into its temperature and supply parts. The
       supply is static after calibration, so each corner needs 56 MHz plus its temperature part plus
       10 MHz of reach on each side of vmid.
     - ``make drift``. Rows reach_low and reach_high of the tuning bench at each corner. The model
       bench prints the locked vctrl after a move to the far temperature end at the corner's own
       supply (vctrl_drift_low_v, vctrl_drift_high_v); the other supply end is not run.
     - partly
   * - L4
     - With en low the pump's switches follow up and dn and share the idle nodes' charge with vctrl.
     - major
     - Every switch gate comes through a NAND or NOR with en.
     - benches/charge_pump.py: charge on vctrl over 100 detector cycles with en low, within a
       6.4 fC bound at tt, ss and ff.
     - yes
   * - L5
     - The whole transistor loop took 49.5 CPU-minutes at tt, and three such runs would approach
       CI's limit.
     - major
     - The whole loop runs in CI at tt only. At ss and ff the fitted oscillator settles the loop
       around the transistor bias, detector, pump and filter, and ten cycles on the whole transistor
       deck show the count and the sign.
     - Rows lock, hold, loop_count and loop_sign at ss and ff. CI prints cpu_s for every bench. The
       CI run of commit b183418 took 92.7 minutes wall, over the 90-minute aim: the loop bench starts
       34 minutes into the batch, and the whole loop at tt and the split runs at ss and ff each take
       about 50 minutes. ``make loop-signs`` was run (datasheet); ``make loop-full`` was started and
       had not finished.
     - partly
   * - L6
     - The secant search stopped after three runs and could leave the figures 1.7 MHz off at ff.
     - minor
     - The search runs until the last run is within 0.5 MHz of the settled frequency and fails after
       its count of runs.
     - tests/test_oscillator.py (a slow drift fails, a linear one settles). The tuning bench prints
       settle_residual_mhz.
     - yes
   * - L7
     - The duty bench drove 0.30 V a side, above the 0.20 V that the core gives at ss.
     - major
     - Each corner is driven just below its least amplitude over every band and vctrl: 0.215, 0.12
       and 0.32 V a side at tt, ss and ff. The buffer's output stage takes its gate bias from a
       two-stage offset loop (loop gain 12 at ss), so its own offset no longer moves the crossing.
     - The buffer bench's 20 samples at every corner (``signoff sim``, schematic): 49.82 to 50.11 % at
       tt, 49.52 to 50.25 % at ss, 49.72 to 50.13 % at ff.
     - yes
   * - L8
     - vctrl settled 8 mV above the open-loop preset, so the phase step hid a frequency step.
     - major
     - The source was the oscillator's slow varactor bias and its floating feed nodes, not the
       detector and pump. The loop bench soaks the settled state and starts the feed nodes at their
       mean less their jump.
     - The loop bench prints vctrl_shift_mv and vctrl_shift_mhz.
     - yes
   * - L9
     - A stopped reference freezes the logic with locked set.
     - major
     - A watchdog clocked by clk_fb4 sets lost when 16 feedback cycles pass without a change of a
       square wave divided from clk_logic. locked, lost and error are pins.
     - Unit bench case reference_stopped_after_lock (lost 361 ns after the last clk_logic edge) and
       the logic bench's reference_stop_lost.
     - yes
   * - T1
     - A band left 56 MHz off by the search plus the drift needs about 79 MHz of reach, against
       61.0 MHz up at ff and 57.7 MHz down at ss. An error limit of 3 counts lets a band 60 to 70 MHz
       off raise no error and never lock.
     - blocker
     - Varactor 5.6 to 8.6 µm, its gate bias from a silicided top resistor into a weak-inversion
       replica. The error bit rises above 2 counts and when lock is not declared within 16 windows.
     - Rows reach_low and reach_high at tt, ss and ff. Unit bench cases two_counts_off and
       three_counts_off_beyond_reach, and the logic bench's two_counts_off.
     - yes
   * - T2
     - MON_LO and MON_HI read across an update at 1024 counts tear by 25 %.
     - major
     - Reading MON_LO copies the high bits into a shadow that MON_HI returns.
     - Unit bench case monitor_read_across_update and the logic bench's monitor_tear.
     - yes
   * - T3
     - One shared preset would put a 7.4 MHz step into one record only.
     - major
     - Each record starts at its own lock.
     - The loop bench prints vctrl_preset_v, model_vctrl_preset_v and model_initial_error_mhz.
     - yes
   * - T4
     - With no clk_fb4 the monitor handshake stalls the sequencer.
     - major
     - A count not back 8 cycles after its window closes reads 0, which raises error during search
       and lost after lock.
     - Unit bench cases feedback_stopped_in_search and feedback_stopped_after_lock, and the logic
       bench's fb4_stop_in_search and fb4_stop_after_lock.
     - yes
   * - T5
     - Without C2 the pump output steps past the up source's headroom.
     - major
     - 0.2 pF of C2 at the pump output, 1 pF since N2.
     - The spur bench prints the pump output's peak in lock at every corner, and the pump bench the
       headroom loss.
     - yes
   * - VCO noise
     - Leeson's estimate of the plan leaves out FM from the varactor bias network and the tail filter
       resistor's noise through the tail.
     - major
     - Larger replica and a 4.5 kΩ silicided pull-up on the varactor bias, then 5 kΩ channel feeds.
       The gate feeds, the pull-up and the tail filter resistor remain the largest sources.
     - The vco_noise bench at tt, ss and ff with each source group's share. The row is missed at ss.
     - yes (row missed at ss)

Review of the calibrating loop and the drawn core
-------------------------------------------------

The landed netlists, benches and waveforms were read again, with short decks of the pump's charge a
cycle with its output held and free. The rows below are those that the loop's pump, filter and model
answer. The figures of their runs are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - N1
     - Benches shared their simulations through a store on disk, so one run was judged by several
       benches and a fault run could read a result that its patch never reached.
     - blocker
     - The store is removed and every bench simulates what it reports. The loop bench sweeps only the
       band nearest 6 GHz around its lock, and the filter fault reruns the short loop_gain bench at tt.
     - .ci/run on a clean clone, with each bench's CPU printed by the bench.
     - yes
   * - N2
     - The model took the pump's DC current, but with the output free only 0.56 to 0.70 of it reached
       the 0.2 pF C2, which put the bandwidth below 3 MHz at ff.
     - blocker
     - C2 of 1 pF, R1 of two segments (3.75 kΩ), C1 of 96 pF and 88 µA pump units (704 µA at code
       4). Free over held reaches 0.96 at vmid but stays 0.59 to 0.81 at 0.3 and 0.9 V. An .ac
       of the pump traces the loss to its fast output conductance over the 410 ps overlap (vbn and
       vbp kicked through the units' gate-drain capacitance) and to triode up units at 0.9 V on
       the low supply. Decoupled bias lines did not reach 0.9 (pending as pump_free_gain).
     - The model bench prints the free gain, the held gain and their ratio at its lock vctrl, and
       the charge-pump bench both at vctrl 0.3 V, vmid and 0.9 V (outside CI).
     - yes (ratio at 0.3 and 0.9 V missed)
   * - N3
     - model_agreement missed at tt and ff because of N2.
     - major
     - The model takes the charge a cycle per second of phase error measured with the output free
       on the filter and the vctrl port at its lock vctrl, and adds the idle pump's output
       capacitance to C2. Nothing is fitted to the loop record.
     - The loop bench's model_error_pct at tt, ss and ff (17.0, 7.5 and 5.0 %).
     - yes
   * - N4
     - The pump left 7.4 fC a cycle at zero phase error, so the loop locked 16 to 30 ps early and
       the pump's noise entered for longer.
     - major
     - The down switch passes about 12 ps less of its current than the up switch at vmid. Its
       opening edge is made late by a narrow pull-down in its driver.
     - The spur bench prints static_offset_ps at every corner, and the model bench the jitter by
       source.
     - yes
   * - U1
     - The bandwidth was judged near vmid, while lock may sit the search residue plus the drift
       away, where Kvco is lower.
     - major
     - The model bench takes Kvco at both ends of the worst lock range from two settled runs 20 mV
       apart and prints the bandwidth and phase margin there, with the margin to the limits.
     - The model bench at tt, ss and ff (bandwidth_low_end_mhz, bandwidth_high_end_mhz,
       bandwidth_margin_mhz, phase_margin_margin_deg).
     - yes

Review of the oscillator's noise, swing and bias
------------------------------------------------

The noise bench, the core's conduction and the bias of the varactors and the bank were read again
against settled runs with a current drawn from the tail node. The figures of the runs are in the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - N5
     - The kick ISF converted the tail as 14.6 and 13.9 MHz/mA at tt and ss, while settled runs with
       0.2 mA drawn from vcs moved the tank by 30.9 and 33.7 MHz/mA, so the tail's slow noise was
       under-counted by 6.5 to 7.7 dB.
     - blocker
     - The tail and the varactor bias are converted by their static pushing from settled runs either
       side, with a 20 % linearity guard, and each device counts its pushed or its ISF terms, whichever
       is larger. vb bends past the guard and stays on the ISF terms (1 to 5 % of the noise).
     - The noise runs print pushing_tail_mhz_per_ma beside isf_tail_mhz_per_ma at every corner (the model bench as the noise\_ figures), and
       known-answer tests of the conversion in tests/test_noise.py.
     - yes
   * - N6
     - The noise bench measured band 7 at every corner.
     - minor
     - The bench runs the calibration's binary search at vmid and measures on the band it finds.
     - The noise runs print band at every corner (noise_band in the model bench), and a test of the search rule.
     - yes
   * - N7
     - The pair conducted for about 185° at tt and 225° at ss, with 0.29 and 0.19 V single-ended.
     - blocker
     - Not fixed. A tail reference from the constant-gm core, which rises at ss where the coil loses
       most and falls at ff, reached 0.31 V at ss, but left the conduction at 183 to 195° and bent
       Kvco at ff so far that the loop bandwidth fell below 3 MHz at every corner, so it was
       reverted. 150° at the same average current needs 1.6 to 2 times the gate swing or the pair's
       width, which the coupling ratio, the reach and the ff device voltage do not leave.
     - The tuning sweeps print conduction_deg, amplitude_se_v and tank_efficiency_pct at every corner (the model bench in CI).
     - yes (conduction missed, pending as class_c)
   * - N8
     - The unfiltered varactor bias and the 20 kΩ gate feeds gave 58 % of the noise at ss, and the
       tail filter's 150 kΩ about 13 dB more noise on the tail gate than a bare diode.
     - major
     - A 200 kΩ and 10 pF filter on the varactor bias and a 20 pF tail filter, both precharged while
       hold is high, and 5 kΩ gate feeds. The start-up from discharged nodes at ss, −40 °C and 1.14 V
       starts at 0.71 µs and is within 5 % of its settled swing by 2.37 µs (schematic, with a
       resistor stand-in for the tail reference).
     - The model bench's noise runs at every corner, make startup at ss_cold.
     - yes
   * - N9
     - The phase noise missed −106 dBc/Hz at ss.
     - minor
     - N5 and N8. On the extracted core and bank the core gives −108.9, −107.0 and −109.3 dBc/Hz
       at 1 MHz at tt, ss and ff (CI run of commit 61e2411).
     - The model bench's noise runs at every corner.
     - yes
   * - U2
     - A wider swing raises the peak voltage across the open bank switches, the pair and the varactors
       at ff, 1.26 V and −40 °C, against the kit's 1.65 V for sg13_lv devices.
     - major
     - The bank's open switch nodes are held at vmid.
     - Row device_voltage_ff on model.peak_device_v, from the settled run at ff.
     - yes
   * - vmid
     - The varactor bias returned about 20 µA into vmid and lifted it 38 to 47 mV, and the filter's
       preset through hold took 1,262 ns at tt against the 1.28 µs bias phase.
     - major
     - A buffer on vmid (an amplifier from the unloaded vdd/2 divider driving a PMOS source against a
       40 µA sink).
     - Rows vmid_error and hold_preset on the bias bench at every corner.
     - yes

Review of the sign-off schedule
-------------------------------

The schedule and CPU of the sign-off were read again against a clean-clone run of .ci/run that
ended SIGNOFF FAIL on a starved bench. The figures below are from the clean-clone runs of commits
b682452, 9f54325 and d271675 (8 cores, empty HOME), whose bench tables .ci/run prints
(scripts/bench_times.py).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - V4
     - CI took 70 to 93.5 minutes against an aim of 50. The model bench ran the tuning sweeps and the
       noise runs that the tuning and vco_noise benches ran again, the spur samples settled the
       oscillator each, the pfd bench took 333 to 355 CPU-s a corner, and the logic fault reran the
       whole logic bench after the main batch.
     - major
     - The oscillator's locked rows read the model bench, and the tuning and vco_noise benches left
       the rows (they stay make targets). One settled state serves the model bench's sweeps, noise runs
       and pushing runs, and its band search reads the sweeps' runs; its pushing takes one run a
       stepped deck, brought to zero drift along the band settle's line. The spur at tt and its samples
       take the oscillator's gain from short runs near lock. The pfd bench runs five cases in one deck
       at a 4.9 ps maximum step. The logic fault reruns a short logic bench (cold start and
       held_off_10mhz). The logic benches fit the oscillator from the coarse sweep alone.
     - .ci/run on a clean clone of commit d271675 on 8 idle cores: 38.9 minutes wall and 259
       CPU-minutes of bench commands, SIGNOFF PASS on both configurations with every row met and all
       four faults caught; the spur samples took 113 to 175 CPU-s each, the pfd bench 100 to 104 a
       corner and the logic fault's rerun 418. The run of commit 9f54325, whose benches are the same,
       took 84 minutes on a machine where each bench took 1.6 to 2.6 times these CPU-s.
     - yes
   * - V5
     - signoff ran 32 bench runs at once with three benches at normal priority, and the loop_gain bench
       at nice 19 met its 60-minute time-out, so the verdict followed the machine's load.
     - blocker
     - signoff takes as many bench runs at once as the machine has cores, in the locked rows' order,
       which now put the whole loop first and the model bench second. Only the loop bench runs at
       normal priority. Each time-out allows at least twice the bench's wall time in the packed run
       (model 110 minutes against 77 to 84, loop 100 against 41 to 55, loop_gain 40 against 15.6).
     - Three clean-clone runs in a row (commits b682452, 9f54325 and d271675) ended SIGNOFF PASS. In
       the run of commit d271675 each bench ended within a third of its time-out (model 28.7 minutes
       against 110, loop 21.0 against 100, loop_gain 6.1 against 40).
     - yes
   * - W4
     - The whole loop at tt is one long simulation, so it bounds CI's wall time.
     - major
     - The loop bench starts first at normal priority, settles only band 6 before its search, and its
       band search runs in four decks side by side. In the run of commit d271675 the whole loop at tt
       took 20.0 minutes (settling 2.6, band search 0.3, soak 2.5, open-loop preset 1.3, closed loop
       13.4) and the model bench at ff 28.7, so the model bench is the longest chain.
     - The bench table of .ci/run of commit d271675, and the run folder's NAME.cpu files and their
       times.
     - yes

Review of the class-C core and the loop on its gain
---------------------------------------------------

The fourth revision of the plan and the CI run of commit d271675 were read again against a core that
was not in class-C (V1 to V3), and a second reader worked the swing, the device limit, the noise and the
pump code by hand with a square-law pair (W1 to W5). A class-C core was built, drawn and measured
(commit 56bf0ce) and then reverted, so the committed core is still the 1 nH core on the V/R tail; its
attempts are in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - V1
     - Both ends of the lock range took the pump's free gain measured at the lock vctrl, while the gain
       at the ends is lower (about 0.72 of the held gain at 0.44 V at ff).
     - major
     - The model bench runs the spur bench's free lock runs at both ends of each corner's lock range
       (folders free_low and free_high) and evaluates each end with its own gain.
     - Model bench at every corner in CI (free_gain_low_end_ua, free_gain_high_end_ua,
       bandwidth_low_end_mhz, bandwidth_high_end_mhz and the bandwidth row); tests/test_model.py.
     - yes
   * - V2
     - The swing was current-limited on a 310 Ω tank, the tail sat at its knee at ss, and the pair
       conducted for 191°, 241° and 168° at tt, ss and ff.
     - blocker
     - A 2 nH coil at Q 11 with a 96 µm pair, a 264 µm tail on the constant-gm reference and 10.45 µm
       varactors conducted for 156.0°, 161.9° and 151.5° and swung 0.483, 0.511 and 0.496 V on the
       extracted core, but its swing does not hold over temperature (W1), so it was reverted. The
       tuning sweeps now print Rp, η, the tail's margin and the pair's least drain-source voltage.
     - Rows class_c_conduction and class_c_swing on the model bench at tt, ss and ff, open in
       signoff/pending with the attempts' figures.
     - no
   * - V3
     - model_agreement at tt had 2 points of margin, and the transistor record's tail sat above the
       model's.
     - minor
     - The free gain is read at both ends of the lock range as well as at the lock vctrl. The gain at
       the error sizes that the step passes through is not measured on its own.
     - The loop bench at tt in CI (model_agreement).
     - partly
   * - W1
     - The V/R tail spreads 1.42 times between ss and ff, so class-C at ss would break the device limit
       at ff.
     - blocker
     - device_voltage_ff reads seven stress runs: the settle code at vmid and both vctrl ends, and bands
       0 and 15 at both ends. The constant-gm tail held the swing over the corners only through their
       temperatures: at ss the swing halved from 125 to −40 °C and the frequency at vmid moved 55.5 MHz.
       An amplitude loop on the tail is not built.
     - device_voltage_ff on the model bench at ff in CI; class_c_conduction and class_c_swing in
       signoff/pending.
     - partly
   * - W2
     - Eight 5 kΩ varactor feeds alone give about −114.8 dBc/Hz, so a FoM of 184 dB at tt is out of reach.
     - major
     - The FoM aim at tt is 183 dB. The noise bench prints the resistors group's share (the feeds and
       the pair's gate resistors) at every corner. The committed core's FoM stays near 180 dB.
     - Model bench noise figures in CI (noise_share_resistors_pct, pn_1mhz_dbc); the datasheet gives
       the FoM at each corner.
     - partly
   * - W3
     - No single pump code fitted the bandwidth window over the corners and lock ends.
     - major
     - Not built on the committed core. The class-C attempt's Kvco at vmid was 400, 373 and 405 MHz/V at
       tt, ss and ff against 413, 485 and 365, which narrows the spread between corners.
     - Model bench at every corner and both ends in CI.
     - no
   * - W5
     - vcs near 0.4 V leaves no headroom at ss.
     - major
     - vcs stays at 0.30 V. A tail mirror whose reference drain sits one resistor drop below its gate,
       near the tail's own drain voltage, held 20 mV of margin at ss in the class-C attempt and was
       reverted with it.
     - tail_margin_v and pair_vds_min_v from the tuning sweeps at every corner in CI.
     - no
