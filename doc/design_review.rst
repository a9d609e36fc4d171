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
       the datasheet: −6.1 % and +6.2 %, of which vmid's ±5 % is the larger part. The model bench's
       bandwidth and phase margin at every corner are not built yet.
     - partly
   * - R2
     - A one-sided band search leaves the band 0 to 103 MHz above 6 GHz at vmid, so about one
       alignment in seven locks below the pump's compliance.
     - blocker
     - The search keeps the nearer of codes c and c+1, bands step by at most 65 MHz and reach at
       least 75 MHz each side of vmid.
     - The tuning bench prints step_max_mhz, reach_low_mhz and reach_high_mhz (62.5, 73.4 and
       77.4 MHz at tt, so the lowest band falls 1.6 MHz short of 75 MHz). The logic-bench sweep of
       the band grid is not built yet.
     - partly
   * - R3
     - A count-only lock detector reads a loop railed 10 MHz off as locked in nine windows of ten.
     - major
     - Lock needs a clean phase window (the PFD's wide flag) and a steady Gray-coded count.
     - The PFD bench flags 1 ns errors of both signs and leaves 100 ps clear. The logic-bench cases
       are not built yet.
     - partly
   * - R4
     - A preset off by 5 to 8 MHz against the step's sign stretches settling to 38 to 44 cycles;
       a two-point chord misses by about 10 MHz.
     - major
     - The vctrl preset comes from a secant search over open-loop runs of the whole transistor
       deck, pump disabled, to within 1 MHz.
     - The loop bench prints preset_error_mhz with settle_cycles (0.002 MHz after three open-loop
       runs at tt). The make target for both step signs at every corner is not built yet.
     - partly
   * - R5
     - Kvco and the oscillator fit from two points a band differ from the local slope by 0.5 to 1.5
       times, moving the model's step response by up to 34 %.
     - major
     - The tuning bench sweeps seven or more vctrl points on the found band and its neighbours at
       200 steps a cycle. The model uses a monotone spline.
     - The tuning bench sweeps seven points at 200 steps a cycle on the found band and its
       neighbours and prints kvco_mhz_per_v at vmid (283 MHz/V at tt, a local quadratic slope).
       The model's spline and its residual are not built yet.
     - partly
   * - R6
     - The MSB-first search cannot tell a reference band 0 can lock from one nothing can lock.
     - major
     - Code 0 is counted once more when the search ends there. The error bit is raised only when
       the chosen band is more than 3 counts from 256.
     - The logic-bench reference sweep from 170 to 240 MHz is not built yet.
     - no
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
     - Open. At band 8 the drift over -40 to 125 °C and 1.14 to 1.26 V is 19.4 MHz at tt,
       11.3 MHz at ss and 23.1 MHz at ff, mostly from the supply. Every band then needs 79.1 MHz
       of reach each side of vmid, and band 8 at ff has 75.5 and 72.7 MHz.
     - The make target ``drift`` measures the drift at a fixed band in every process corner. The
       wider reach is listed in ``signoff/pending`` as ``drift_reach``.
     - run exists, fix open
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
     - A logic case that dithers the capture between old and new counts. The logic is not built
       yet.
     - no
   * - S5
     - Tuning and phase noise are judged on the schematic. With tank capacitance 10 % high and
       40 fF of bank wiring, the top of the range falls below 6.15 GHz.
     - major
     - A configuration of kind analog for the core and bank with DRC, LVS and the tuning, overlap
       and phase-noise rows on the extracted netlist, and the loop run on it.
     - The layout is not built yet.
     - no
