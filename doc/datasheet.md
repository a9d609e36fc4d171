# Krivo datasheet

Krivo locks a class-C LC oscillator to 30 times a 200 MHz reference, drives the ADC sampler's clock
input and reports through its own frequency monitor whether it is on frequency. A dynamic-bias
amplifier servoes the oscillator's gate bias, and RC filters on the tail and on the varactor bias,
both precharged while the calibration holds vctrl, keep flicker upconversion and FM low. A 4-bit cap_cmim bank and sg13_lv_nmos varactors tune it. The logic calibrates the
band at start-up, closes the loop and watches lock.

```
 ref ─┬─────────────────────► PFD ─up/dn─► CP ─► LOOP FILTER ─ vctrl ─► VCO ─┬─► BUF (CML) ─► clk_out± (sampler)
 200  │                        ▲  └ wide     (R1 C1 ∥ C2)        bank ─►│
 MHz  │                        └── fb ◄── ÷15 TSPC ◄── CML→CMOS ◄── ÷2 CML ◄┘
      ├─► ÷4 TSPC ─► clk_logic 50 MHz ─► LOGIC ◄── clk_fb4 ◄── ÷4 TSPC ◄── fb
 BIAS: constant-gm core ─► CML tails, buffer, dynamic-bias amplifier
       V/R branch (vdd/2 across rppd segments drawn like R1) ─► pump current, VCO tail reference
       vmid buffer (from an unloaded vdd/2 divider) ─► vmid, vctrl preset, varactor bias, bank
```

The oscillator's core and switched bank are drawn. The tuning, phase-noise, model, loop_gain, spur and
loop benches simulate their extracted netlists (capacitance only) with every other block's schematic
(ngspice, junction areas and estimated wire loads for the routes between blocks). Other figures come
from schematics, from the Python model on these measurements, or from RTL simulation. Each figure
names its run. Phase noise and jitter are estimates from simulated sensitivities and device noise,
because ngspice's devices are silent in transient. What is open stands in `signoff/pending`.

## Results

The sign-off runs (`signoff run signoff/krivo.toml` and `signoff/krivo_vco.toml`, the CI run of the
commit named in the README):

| Row | tt | ss | ff | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Lowest frequency | 5.509 GHz | 5.333 GHz | 5.703 GHz | at most 5.85 GHz | extracted core and bank | model (tuning sweeps) |
| Highest frequency | 6.421 GHz | 6.287 GHz | 6.565 GHz | at least 6.15 GHz | extracted core and bank | model (tuning sweeps) |
| Top of the drawn core and bank (core_top) | 6.425 GHz | 6.290 GHz | 6.568 GHz | at least 6.15 GHz | extracted core and bank | core |
| Least band overlap | 76.7 % | 77.5 % | 75.3 % | at least 25 % | extracted core and bank | model (tuning sweeps) |
| Least reach below vmid | 93.0 MHz | 89.1 MHz | 91.9 MHz | 80.5, 82.1, 78.6 MHz | extracted core and bank | model (tuning sweeps) |
| Least reach above vmid | 114.9 MHz | 121.8 MHz | 95.3 MHz | 80.5, 82.1, 78.6 MHz | extracted core and bank | model (tuning sweeps) |
| VCO phase noise at 1 MHz (estimate) | −108.9 dBc/Hz | −107.0 dBc/Hz | −109.3 dBc/Hz | at most −106 dBc/Hz | extracted core and bank | model (noise runs) |
| Peak voltage across any oscillator device, seven stress runs | | | 1.498 V | at most 1.65 V at ff (project row) | extracted core and bank | model (tuning sweeps) |
| Conduction angle of the pair | 191.4° | 241.0° | 167.9° | at most 170° (project row, open) | extracted core and bank | model (tuning sweeps) |
| Single-ended swing | 0.270 V | 0.179 V | 0.363 V | at least 0.35 V (project row, open) | extracted core and bank | model (tuning sweeps) |
| vmid against vdd/2, core and bank loading it | +0.30 mV | −0.10 mV | +0.76 mV | within ±10 mV (project row) | schematic | bias |
| Loop filter preset from en | 503 ns | 530 ns | 410 ns | at most 1,280 ns (project row) | schematic | bias |
| Bias outputs settled within 1 % from en | 50.5 ns | 64.9 ns | 37.8 ns | within the 2 µs run (project row) | schematic | bias |
| Pump current within 1 % from en | 307 ns | 370 ns | 256 ns | within the 1.28 µs close phase (project row) | schematic | pump_startup |
| Loop bandwidth, over the lock range and at both its ends | 3.64 to 4.46 MHz | 4.01 to 5.10 MHz | 3.23 to 3.91 MHz | 3 to 5.5 MHz | model | model |
| Phase margin, worst over the lock range | 63.0° | 58.2° | 65.8° | at least 55° | model | model |
| Integrated jitter, 10 kHz to 90 MHz (estimate) | 0.50 ps | 0.65 ps | 0.42 ps | at most 1.5 ps (stretch 1.2 ps) | model | model |
| Lock time from cold start | 27.9 µs | 28.4 µs | 27.8 µs | at most 40 µs | model | model |
| Monitor error | 0.098 % | 0.000 % | 0.000 % | at most 0.2 % | model | model |
| Reference spur | −81.2 dBc | −68.4 dBc | −80.9 dBc | at most −42 dBc (stretch −45) | extracted core, schematic pump and filter | spur |
| Reference spur, 10 mismatch samples at tt | −64.1 to −81.7 dBc | | | at most −42 dBc | extracted core, schematic pump and filter | spur |
| Duty cycle, 20 mismatch samples | 49.81 to 50.11 % | 49.52 to 50.25 % | 49.72 to 50.13 % | 47 to 53 % | schematic | buffer |
| Lock from a 100 ps step, settle and hold cycles | 11, 30 | 9, 32 | 12, 29 | at most 40, at least 20 | extracted core and bank (ss, ff: fitted oscillator around transistors) | loop |
| Model agreement | 17.8 % | 7.7 % | 5.2 % | at most 20 % | extracted core and bank, and model | loop |
| Power of every analog block in lock | 13.34 mW | | | at most 30 mW | extracted core and bank | loop |
| Logic bench | 0 failures, 19 cases | | | 0 failures, at least 6 cases | model and RTL | logic |
| Short logic bench (project rows) | 0 failures, 6 cases | | | 0 failures, at least 6 cases | model and RTL | logic_short |
| Unknown outputs after reset | 0 | | | 0 | RTL | reset |
| Logic setup slack, slow and fast Liberty, 5 % derate | 7.140 ns (worst, slow) | | | at least 0 | routed logic | flow |
| Logic hold slack, slow and fast Liberty, 5 % derate | 0.100 ns (worst, fast) | | | at least 0 | routed logic | flow |
| Detailed-route violations | 0 | | | 0 | routed logic | flow |
| Logic power at 50 MHz, typical Liberty | 0.983 mW | | | at most 1 mW | routed logic | flow |
| IP power (analog in lock and logic), goal | 14.32 mW | | | at most 30 mW | loop and flow | goal |

Every figure in the table is from a clean-clone run of .ci/run on commit c3f7855 (empty HOME, 8
idle cores, 43.5 minutes wall; its CPU is in the CPU section). signoff/krivo.toml ended SIGNOFF OPEN
with every row met but the two class-C rows, which stand in `signoff/pending` with the attempts, and
signoff/krivo_vco.toml ended SIGNOFF PASS. The model bench runs the tuning sweeps and the oscillator's
noise runs and prints their figures, so the oscillator's rows read it. The bandwidth is taken over the
lock range with the pump's free gain measured at each end, which lowered the least figure at tt from
4.09 to 3.64 MHz and at ff from 3.45 to 3.23 MHz against the run of commit d271675.

The four planted faults are each caught by the row they aim at: the logic's lock on the count alone
(tests/faults/logic_lock_ignores_wide.patch) by the short logic bench's held_off_10mhz case (1 failure),
one missing Via1 on a bank switch (tests/faults/bank_switch_via.patch) by the bank's LVS, C1's units
drawn at the size of 1 pF (tests/faults/filter_c1_quarter.patch) by the loop_gain bench's phase margin
at tt (48.2°), and phase-window delay lines of one cell (tests/faults/pfd_window_one_cell.patch) by
wide_lag at every corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | 200 MHz reference, CMOS levels |
| clk_outp, clk_outn | out | 6.000 GHz CML clock into the sampler (200 fF per side) |
| clk_logic | out | reference ÷ 4, 50 MHz, clocks the logic |
| clk_fb4 | out | feedback ÷ 4, 50 MHz at lock, for the monitor and lock detector |
| locked, lost, error | out | logic pins, readable without the reference |
| addr, wdata, wr, rdata | in, out | register port, synchronous to clk_logic |
| rst_n | in | power-on reset of the logic, asserted low |
| rstb | in | divider reset, active low |
| vctrl | analog | control voltage, for observation |
| vdd, vss | supply | 1.2 V ± 5 % |

Inside the IP the logic drives the analog enable (en), the band code (b3..b0, 0 is the highest
frequency), the pump current code (icp2..icp0, Icp = (4 + code) × 88 µA, code 4 after reset),
hold (vctrl to vmid), cp_en and the detector's reset (rst, high whenever the pump is disabled), and
clears the detector's wide flag (clr).

## Logic

The logic (rtl/*.sv, top krivo_logic, 183 flip-flops after Yosys) runs on clk_logic. Its only other
clock is clk_fb4. Every flip-flop is reset by rst_n, which asserts asynchronously and is released
through two flip-flops in each clock domain.

From reset, and on every restart or rising enable, the sequencer steps through the phases below.
The detector is held in reset, the pump is disabled and vctrl is held at vmid until the loop closes.

| Phase | STATE | Logic cycles |
|---|---|---|
| Off (enable low) | 0 | |
| Bias settle | 1 | 64 |
| Dynamic-bias settle | 2 | 192 |
| Band search, 4 steps of 16 settle + 256 count | 3 | 1088 |
| Extra count of code 0, only when the search ends there | 4 | 272 |
| Loop close (hold released, detector and pump enabled) | 5 | 64 |
| Lock detect, at least 2 windows of 64 | 6 | 128 |
| Locked | 7 | |
| Lost | 8 | |

Lock is declared 1536 cycles (30.7 µs) after the sequence starts, or 1808 cycles (36.2 µs) with the
extra count, and the locked pin follows two cycles later. Each search step counts clk_fb4 over 256
cycles, so 256 counts is 6.000 GHz and one count is 23.4 MHz. The search is binary from the MSB, a
count above 256 keeps the bit set, and the band kept is the nearer to 256 of codes c and c + 1. A
count comes back 5 to 8 cycles after its window closes, so the next trial code goes out then and
settles for at least 8 cycles. The error bit is raised when the kept band's count is more than
2 counts from 256, when a count does not come back within 8 cycles, and when lock is not declared
within 16 windows of the start of lock detection.

- Lock is declared after two consecutive 64-cycle windows with no wide pulse, in which the difference
  between the Gray-coded clk_fb4 count and the clk_logic count took no more than two adjacent values.
- Lock is lost after a whole window of wide reads, when the difference moves two values outside the
  pair seen at lock, or when the monitor's count does not come back.
- A watchdog clocked by clk_fb4 samples a square wave of four clk_logic cycles and sets lost when 16
  feedback cycles pass without a change, so a stopped reference is reported.
- The monitor counts clk_fb4 over 1024 logic cycles (4096 reference cycles) every 1040 cycles, so 1024
  counts is 6.000 GHz and one count is 0.1 %. On frequency is set within 1024 ± 2.

| Register | Address | Bits | Reset | Access |
|---|---|---|---|---|
| CTRL | 0x0 | 0 enable, 1 restart, 2 manual band, 3 manual icp | 0x01 | read and write; restart reads 0 |
| BAND | 0x1 | 3:0 | 0x08 | write the manual code, read the code on the band pins |
| ICP | 0x2 | 2:0 | 0x04 | drives icp when manual icp is set |
| STATUS | 0x3 | 0 locked, 1 lost, 2 error, 3 on frequency, 4 busy | 0x00 | read only |
| MON_LO | 0x4 | monitor count 7:0 | 0x00 | read only; loads the shadow |
| MON_HI | 0x5 | shadow of monitor count 10:8 | 0x00 | read only |
| STATE | 0x6 | 3:0 sequencer phase | 0x00 | read only |

Every clk_logic edge with addr at MON_LO copies the high bits of the count into the shadow that
MON_HI returns, so a pair read across an update does not tear.

| Run | Figure | Value |
|---|---|---|
| Unit bench, 21 cases (tests/test_rtl.py, Icarus) | failed checks | 0 of 95 |
| Unit bench, cold start | locked pin after the sequence starts | 1538 cycles (30.8 µs), 1810 with the extra count |
| Unit bench, reference stopped after lock | lost after the last clk_logic edge | 361 ns |
| Reset test (benches/reset.py, Icarus) | unknown outputs over 8 reset and 3000 later edges | 0 |
| Logic bench (benches/logic.py, behavioural loop at tt, oscillator fitted from the coarse sweep) | failures, cases | 0 failures in 19 cases (CI run of commit d271675, 640 CPU-s) |
| Short logic bench (benches/logic.py --short, cold start and held_off_10mhz) | failures, cases | 0 failures in 6 checks (same run, 788 CPU-s); 1 failure with the logic fault |
| make logic-sweeps (behavioural loop at tt) | reference 170 to 240 MHz in 2 MHz steps, band grid in eighths of a step | 36 of 36 and 16 of 16 pass |
| OpenSTA on the Yosys netlist, typical library, no wires or clock tree, activity 0.1 | logic power, estimate before any flow | 0.55 mW |

### Place and route

The logic goes through the kit's stock OpenROAD flow (flow/, `benches/flow.py`), with both clocks at
20 ns as asynchronous groups, a 5 % early and late derate on every delay, the slow and fast Liberty
corners for repair and timing and the typical one for power. The clock tree is held to sg13g2_buf_1
and buf_2, because the tree builder's own choice of sg13g2_buf_16 leaves and dummy loads took a
quarter of the logic's power. Figures from the routed layout with OpenRCX parasitics
(flow bench in the CI run of commit 5c17f1b):

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast | 7.140 ns and 8.850 ns |
| Worst hold slack, slow and fast | 0.236 ns and 0.100 ns (the flow's hold margin is 0.1 ns) |
| Detailed-route violations | 0 |
| Power at the typical corner, OpenSTA's default activity (0.1 a cycle on the inputs) | 0.983 mW (flip-flops 0.594, logic 0.265, clock tree 0.127) |
| Core area, die | 30,464 µm², 210.6 × 210.6 µm |
| Cell area, cells, flip-flops (filler left out) | 19,374 µm², 1,266, 183 |
| Run time, two threads | 410 s wall and 635 CPU-s alone (`signoff sim`), 672 CPU-s in the CI run |

The power is within the specification's 1 mW by under 2 %. Nearly all of it is the flip-flops' clock
pins and the tree, so clock gating of the enable registers is where margin would come from.

## Whole loop

At tt the whole loop runs on transistors (`benches/loop.py`). The bench measures the blocks for the
model, settles the oscillator by the secant search, soaks it for 160 ns so that the varactors' slow
bias and feed nodes start at their settled means, picks the band nearest 6 GHz at vmid, presets vctrl
by a secant search over open-loop runs of the whole deck (pump disabled, detector in reset), then
starts the closed loop with the reference 100 ps ahead of the feedback's static offset. At ss and ff
the fitted oscillator settles the loop around the transistor bias, detector, pump and filter, and ten
reference cycles on the whole transistor deck, started in lock, show the count and the sign of the
correction.

| Figure | tt, whole loop | ss, split runs | ff, split runs | Limit |
|---|---|---|---|---|
| Cycles until the error stays within 25 ps of its final value | 13 | 9 | 12 | at most 40 |
| Cycles held within 25 ps, to the end of the 40-cycle run | 28 | 32 | 29 | at least 20 |
| First and final phase error at the detector | +95.3, +3.3 ps | +100.4, −2.1 ps | +99.9, −5.4 ps | |
| Band and vctrl preset | 6, 0.637 V | 3, 0.614 V | 10, 0.681 V | |
| vctrl at the end less its preset | +0.49 mV (+0.20 MHz) | | | |
| Count and sign of the correction | right, right (the step itself) | right, right (ten cycles) | right, right (ten cycles) | |
| Model against the record (model_error_pct) | 17.0 % | 7.5 % | 5.0 % | at most 20 % |
| Static offset that the model and the edges take (free pump at the model's lock) | −4.7 ps | +0.4 ps | −0.1 ps | |
| Supply power of every analog block in lock | 13.34 mW | | | at most 30 mW at tt |
| CPU of the bench | 2,564 s | 1,336 s | 1,591 s | |

All three columns are from the CI run of commit 0779727, and `make lock` on the same circuits gave
the same tt figures. All are on the
extracted core and bank with the other blocks' schematics. At ss and ff the model is compared with
the settling run, whose oscillator is the fit and whose detector, pump and filter are transistors.

In the CI run of commit 10bc506, before the mend, the whole loop at tt gave 42.8 %, with settle and hold 11 and 30. Its
reference edges were placed 15 ps late against the feedback, because the edge placement took the
source's delay less half its rise, so the transistors answered a step of about 85 ps while the model
answered 100 ps. The ten-cycle check at ss shows the same bias: its mean errors were +30 and −70 ps
where ±50 ps were set, and +43 and −64 ps with the placement mended (`signoff sim` at ss, outside CI). With the placement mended the first error is +95.3 ps (the offset plus 100 ps) and
the two records agree within 17.0 %. What remains is the model's faster start and small overshoot
against the transistors' slower tail (12 ps at cycle 20), which suggests that part of the oscillator's
answer to vctrl arrives later than the tuning runs read it.

The step of the other sign (`make loop-signs`, the reference 100 ps late, run outside CI on commit
b183418, schematic, before the layout):

| Figure | tt, whole loop | ss, split runs | ff, split runs |
|---|---|---|---|
| Settle and hold cycles | 20, 20 | 12, 28 | 20, 20 |
| First and final phase error | −136.1, +5.7 ps | −123.6, −13.5 ps | −113.5, +2.5 ps |
| model_error_pct | 31.4 % | 18.2 % | 27.8 % |
| Count and sign of the correction | | right, right | right, right |

With this sign the hold meets its limit exactly at tt and ff, and the final errors differ from those
of the other sign by 20 to 45 ps, because the transistor record is still moving slowly at the end of
40 cycles.

The whole transistor loop at ss and ff (`make loop-full`, the reference 100 ps early, run outside CI
on commits b183418 at ff and 86c117b at ss, whose circuits and loop bench are the same):

| Figure | ss, whole loop | ff, whole loop | Limit |
|---|---|---|---|
| Band and vctrl preset | 4, 0.545 V | 11, 0.575 V | |
| Settle and hold cycles | 10, 31 | 14, 27 | at most 40, at least 20 |
| First and final phase error | +61.4, −28.6 ps | +71.4, −17.4 ps | |
| vctrl at the end less its preset | −0.72 mV (−0.36 MHz) | +0.58 mV (+0.19 MHz) | |
| model_error_pct | 17.8 % | 24.9 % | at most 20 % |
| Supply power of every analog block in lock | 10.73 mW | 15.23 mW | |
| CPU of the run | 3,457 s | 4,642 s | |

The whole loop settles and holds at both corners, as the split runs found. At ff the model picks
band 12 at 0.653 V where the transistors pick band 11 at 0.575 V. In the transistor deck's band scan 6 GHz lies 22 MHz below
band 11 and 27 MHz above band 12 at vmid, so the fit's own small error tips the choice; each record
starts at its own lock.

![Lock transient](plots/lock_tt.png)

The plot is the `make lock` run of the tt column above, with the model's record drawn about the
transistors' final error.

## Loop model

The model (krivo/model.py, run by `benches/model.py` at each corner) takes its inputs from runs at
that corner on the extracted core and bank and the other blocks' schematics: the tuning points fitted
by a monotone spline, the detector-and-pump gain and static offset with the pump's output free on the
filter and the vctrl port at the model's lock vctrl (the spur bench's lock runs), the filter and the
vctrl port's admittance by .ac, the idle pump's own output capacitance (added to C2), the lag of the
varactors' own voltage behind vctrl, and the drift to the far temperature end. Bandwidth and phase
margin are taken at every local Kvco of the vctrl range that lock can occupy on the found band and its
neighbours (the 56 MHz search residue plus the temperature drift), and at both ends of that range on
the found band with Kvco from two settled runs 20 mV apart. The worst is printed. Lock time is the cold
start of the behavioural loop with the RTL in d_cosim, by the 25 ps rule, with the locked pin agreeing.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bandwidth, least and greatest over the lock range and its ends | 3.78, 4.34 MHz | 4.17, 5.05 MHz | 3.28, 3.64 MHz |
| Margin of the bandwidth to 3 and 5.5 MHz | 0.78 MHz | 0.45 MHz | 0.28 MHz |
| Phase margin, worst over the lock range and its ends | 63.3° | 58.2° | 66.2° |
| Low end of the lock range: vctrl, Kvco, bandwidth, phase margin | 0.443 V, 382 MHz/V, 4.03 MHz, 64.4° | 0.446 V, 482 MHz/V, 4.78 MHz, 59.4° | 0.440 V, 314 MHz/V, 3.35 MHz, 66.7° |
| High end of the lock range: vctrl, Kvco, bandwidth, phase margin | 0.764 V, 369 MHz/V, 3.90 MHz, 64.7° | 0.705 V, 419 MHz/V, 4.22 MHz, 61.8° | 0.821 V, 318 MHz/V, 3.39 MHz, 66.6° |
| Kvco at the model's lock | 406 MHz/V | 493 MHz/V | 343 MHz/V |
| Pump at code 4: DC current, held gain, free gain | 698, 624, 558 µA | 584, 514, 486 µA | 831, 750, 617 µA |
| Free over held gain at the lock vctrl | 0.89 | 0.94 | 0.82 |
| Icp·R1 | 2.62 V | 2.45 V | 2.79 V |
| C2 with the idle pump's output (0.122 to 0.124 pF) | 1.15 pF | 1.25 pF | 1.05 pF |
| Static offset, output free and held | −4.7, −6.2 ps | +0.4, −3.0 ps | −0.1, −2.3 ps |
| Drift to the far temperature end, found band | 7.7 MHz | 6.1 MHz | 6.8 MHz |
| Jitter, total (estimate) | 0.463 ps | 0.607 ps | 0.390 ps |
| of which pump, oscillator, dividers, reference, R1 | 0.411, 0.110, 0.124, 0.104, 0.053 ps | 0.521, 0.160, 0.207, 0.113, 0.073 ps | 0.353, 0.088, 0.083, 0.097, 0.040 ps |
| Lock time (25 ps rule), locked pin | 28.10, 30.84 µs | 28.09, 30.84 µs | 28.00, 30.84 µs |
| Monitor error | 0.098 % (one count in 1024) | 0 % | 0 % |
| CPU | 1,777 s | 1,629 s | 1,837 s |

All from the CI run of commit 0779727 (`benches/model.py`, model on measurements of the extracted core
and bank and the other blocks' schematics). The shares add as squares with the bias block's smaller
shares, which the bench prints as well.

The jitter budget assumes a reference floor of −150 dBc/Hz at the detector input. The pump is most of
it, with its noise averaged over the lock pulse. With the static offset near zero the pump's share fell
from 0.485 to 0.411 ps at tt (0.604 to 0.521 at ss, 0.424 to 0.353 at ff) although its current rose
from 403 to 698 µA. The free gain is 0.82 to 0.94 of the held gain at the lock vctrl and falls to
0.59 at the ends of the vctrl range (`pump_free_gain` in `signoff/pending`). The loop_gain bench
repeats the bandwidth and phase margin at tt on the band nearest 6 GHz over the search residue alone
(3.87 to 4.33 MHz, 63.4°, 532 CPU-s), and the filter fault is aimed at it.

![Phase noise by source](plots/phase_noise_ss.png)

The plot is the ss run of the model bench on the circuits before the 5 kΩ channel feeds (estimate).

## Oscillator

The tail filter (150 kΩ and 20 pF) and the varactor gate bias filter (200 kΩ and 10 pF) are
precharged through switches while hold is high, so the band search starts on settled bias, and the
gate-side varactor feeds are 5 kΩ. The bank's open switch nodes are held at vmid. The tail follows the
V/R current, like the pump. A tail reference from the constant-gm core held the swing near 0.31 V at
every corner but bent the tuning curve at ff and cost the loop bandwidth (doc/failures.md).

Tuning sweeps (`benches/tuning.py`, run inside the model bench in the CI run of commit c3f7855, extracted
core and bank, divider and buffer as the tank's load, tail reference from the bias block's schematic):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency (code 15, vctrl 0.3 V) | 5.509 GHz | 5.333 GHz | 5.703 GHz | at most 5.85 GHz |
| Highest frequency (code 0, vctrl 0.9 V) | 6.421 GHz | 6.287 GHz | 6.565 GHz | at least 6.15 GHz |
| Least overlap of adjacent bands | 76.7 % | 77.5 % | 75.3 % | at least 25 % |
| Largest step between bands at vmid | 55.6 MHz | 57.6 MHz | 52.7 MHz | |
| Least reach from vmid, down and up | 93.0 and 114.9 MHz | 89.1 and 121.8 MHz | 91.9 and 95.3 MHz | 80.5, 82.1, 78.6 MHz |
| Kvco at vmid, found band | 413 MHz/V | 487 MHz/V | 365 MHz/V | |
| Band nearest 6 GHz at vmid | 6 | 3 | 10 | |
| Single-ended amplitude, settled band | 0.270 V | 0.179 V | 0.363 V | at least 0.35 V (open, class_c_swing) |
| Conduction angle of the pair | 191.4° | 241.0° | 167.9° | at most 170° (open, class_c_conduction) |
| Current efficiency η, fundamental over tail | 78.3 % | 67.8 % | 82.9 % | |
| Tank Rp at the settle code, differential | 313 Ω | 292 Ω | 329 Ω | |
| Tail margin to saturation, least over the cycle | 72.1 mV | 4.9 mV | 113.5 mV | |
| Pair's least drain-source voltage | 0.634 V | 0.703 V | 0.565 V | |
| Least amplitude over every band and vctrl | 0.207 V | 0.119 V | 0.291 V | |
| Peak across a pair device (drain to source), settle code | 1.178 V | 1.063 V | 1.299 V | |
| Peak across a varactor, an open bank switch, settle code | 0.949, 0.441 V | 0.763, 0.298 V | 1.115, 0.583 V | |
| Peak across any device over the seven stress runs | 1.305 V | 1.112 V | 1.498 V | at most 1.65 V at ff |
| Core, amplifier and tail reference power | 2.79 mW | 2.21 mW | 3.52 mW | |

The conduction angle is the share of the cycle in which a pair device carries more than 5 % of its peak
current. The current efficiency is the fundamental of the differential drain current over the pair's DC
current, 2/π (63.7 %) for a pair that switches its whole tail current and toward 100 % for narrow
pulses, and Rp is the differential fundamental voltage over that current. The stress runs are the
settle code at vmid and both vctrl ends and bands 0 and 15 at both ends; the worst is band 0 at vctrl
0.3 V at ff. The kit allows 1.65 V across sg13_lv devices (SG13G2 process specification, sections 2.1
and 2.2). The pair is not in class-C at tt and ss, and the tail sits at its knee at ss.

A class-C core (2 nH coil at Q 11, 96 µm pair, 264 µm tail on the constant-gm reference, 10.45 µm
varactors, commit 56bf0ce) conducted for 156.0°, 161.9° and 151.5° and swung 0.483, 0.511 and 0.496 V on
the extracted core and bank with 1.592 V at ff (tuning bench, run outside CI). Its reference held the
swing over the corners only through their temperatures, and at ss the swing halved from 125 to −40 °C
and the frequency moved 55.5 MHz, so the lock range at ss widened past the pump's free gain and the
bandwidth at its ends fell to 2.91 and 2.16 MHz. It was reverted, and class-C with a swing that holds
over temperature needs an amplitude loop on the tail (doc/failures.md).

The top of the drawn core and bank alone (core bench of signoff/krivo_vco.toml, code 0 at vctrl 0.9 V,
settled there, extracted, same CI run) is 6.425, 6.290 and 6.568 GHz at tt, ss and ff against at least
6.15 GHz, in 224, 320 and 315 CPU-s.

Each side of vmid must reach the band search's residue (56 MHz), the corner's temperature drift and
10 MHz of margin, because the loop must hold lock from the calibration temperature to either end of
−40 to 125 °C. The supply is static after calibration. The reach rows keep the drift bench's figures from
before the 5 kΩ channel feeds and the bias filters. The drift bench on the present circuits (`make drift`,
schematic, at bands 8, 4 and 12 and vmid, every process at −40 and 125 °C and both supply ends and at
27 °C and 1.2 V, run outside CI, 2,123 CPU-s) gives less:

| Process | Temperature part, either supply end | Supply part, either temperature | Reach needed | Reach row |
|---|---|---|---|---|
| tt | 11.7 MHz | 4.0 MHz | 77.7 MHz | 80.5 MHz |
| ss | 12.7 MHz | 3.1 MHz | 78.7 MHz | 82.1 MHz |
| ff | 9.2 MHz | 8.2 MHz | 75.2 MHz | 78.6 MHz |

The varactor's gate bias comes from a silicided resistor into a weak-inversion replica, so it falls
when hot and rises when cold, as the balance point of the tuning curve does with the swing. This
centres the curve on vmid at every corner and doubles the temperature drift.

Phase noise (`benches/vco_noise.py`, estimate, run inside the model bench in the CI run of commit
c3f7855, extracted core and bank; `make noise` runs it alone and gave the same figures at tt). The
bench starts from the tuning sweeps' settled state, runs the calibration's search at vmid on the sweeps'
runs, settles on the band it finds, takes the ISF from 20 charge
kicks and each device's noise from .noise at 16 bias points of the cycle. The tail current and the
varactor bias are converted by their static pushing wherever that exceeds the ISF terms. Each
stepped deck, either side, is one run from the band's settled state, brought to zero drift along the
band search's own line (oscillator.settled_along); its correction is printed (noise_pushing_*_correction_mhz),
and one above the search's 0.5 MHz tolerance would send that deck to the full search. Run alone at tt and
inside the model bench at ss, the corrections were 0.09 MHz or less and the pushing within 0.4 % of the
three-run searches it replaced.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Phase noise at 1 MHz | −108.9 dBc/Hz | −107.0 dBc/Hz | −109.3 dBc/Hz | at most −106 dBc/Hz |
| At 100 kHz and 10 MHz | −74.5, −130.7 | −75.6, −127.8 | −72.7, −133.2 | |
| Band measured, frequency | 5, 6.046 GHz | 2, 6.042 GHz | 9, 6.037 GHz | |
| Leeson's estimate at 1 MHz | −113.8 | −110.6 | −116.6 | |
| White, FM and pushed terms at 1 MHz | −113.1, −113.0, −115.6 | −110.0, −110.5, −119.9 | −115.7, −115.2, −112.6 | |
| Shares at 1 MHz: resistors, pair, tail, tank | 28, 20, 22, 13 % | 37, 25, 6, 19 % | 16, 12, 48, 8 % | |
| Tail pushing, settled and from the ISF | 36.3, 15.5 MHz/mA | 30.2, 13.0 MHz/mA | 39.4, 15.2 MHz/mA | |
| Varactor bias pushing, settled and fast | −383, −433 MHz/V | −446, −505 MHz/V | −335, −373 MHz/V | |
| FoM (core, amplifier and tail reference power) | 180.0 dB | 179.1 dB | 179.4 dB | aim at least 183 dB at tt, not met |

The resistors group holds the varactor feeds and the pair's gate resistors, and the tail group the tail
devices, their filter and the bias block that feeds the tail reference. The FoM is
−L(1 MHz) + 20 log(6 GHz / 1 MHz) − 10 log(P / 1 mW) with the tuning sweeps' power. The tail's settled
pushing is 2.3 to 2.6 times what the ISF implies, because the tail current moves the frequency through
the amplitude and the varactor nodes after the ISF's read window.

Cold start (`make startup`, schematic, hold high for the run as in the bias and dynamic-bias phases,
with a resistor stand-in for the tail reference): at ss, −40 °C and 1.14 V the core starts at
0.71 µs (0.1 V single-ended) and is within 5 % of its settled swing by 2.37 µs, inside the 5.12 µs of
the two phases.

![Tuning curves](plots/tuning_tt.png)

![Oscillator phase noise by source at ss](plots/vco_noise_ss.png)

The source plot is the vco_noise run at ss of the CI run of commit 61e2411, whose noise figures this run repeats (`make vco-noise-plot CORNER=ss` draws it
again from a run of its own).

## Layout

The oscillator's core and switched bank are drawn with the kit's PCells by two short klayout.db scripts
(layout/vco_core.py, layout/cap_bank.py, `make layout`), and signed off by signoff/krivo_vco.toml: the
kit's KLayout DRC deck, LVS by Magic and netgen, and a capacitance-only extraction. The coil stays a pi
model outside the core, so tankp and tankn are TopMetal2 pins at the core's top edge where it lands.

| Cell | Size | Area | Added to each tank node |
|---|---|---|---|
| vco_core | 147.0 × 323.8 µm | 47,599 µm² | 81.6 fF (about 34 fF to vss, 18 fF to vcs, 17 fF to the other node) |
| cap_bank | 60.1 × 35.1 µm | 2,111 µm² | 10.0 fF directly, about 48 fF at code 0 through the switch nodes |

The sizes are from the drawing scripts and the loads from Magic's capacitance-only extraction. The
core is mirrored about its vertical centre line: the pair and the tail below the tank lines, the
coupling, fixed and varactor capacitors in two columns on each side, the four varactor units mirrored
two a side, and the bias resistors along the bottom of that part inside a substrate ring. The six
5 pF filter units (four on the tail gate, two on the varactor bias) fill a band below it in three rows
of two, each plate 3,295 µm² against the kit's 5,625 µm² (MIM.g), and the 200 kΩ varactor bias
resistor is a 15-segment rppd meander beside the precharge switches. The bank's bits sit in binary
order along its tank lines, each mirrored about the line between them with its switch between its two
capacitors, and a Metal5 vmid line over the vdd line feeds the pull devices. vss is the only net that
taps the substrate.

Magic gives every finger of a transistor as a device of its own, and the kit's model cards divide the
outer fringe capacitance by ng, so 64 single fingers carry 47 % more gate capacitance than one device
of 64 fingers. `make layout` merges each device's fingers again into one device of ng fingers, named
as in the schematic (krivo/extraction.py), and every bench simulates that netlist, which keeps all of
Magic's wiring capacitance. On Magic's per-finger netlist the core alone reached 6.120 GHz at tt
against 6.399 GHz merged, before the final sizing (extracted_fingers in `signoff/pending`). The kit's
Magic deck counts a MIM top plate as facing the substrate although its bottom plate lies under it,
which puts about 5.4 fF of each bank tank node's 6.5 fF to vss; the drawing is not changed for it.

The drawn tank lowered the range and Kvco, so the fixed tank capacitors went from 21.75 to 20.7 µm
and the varactors from 8.6 to 11.58 µm (doc/failures.md). The long resistors are drawn as series
segments, which simulate 2.2 % (38 µm rppd) and 2.9 % (321 µm rsil) above one device of their length.

![Layout](plots/layout.png)

The plot is `make layout-plot` (scripts/plot_layout.py), the core on the left and the bank on the right
to the same scale, in the kit's layer colours.

## Dividers and buffer

Divider chain (`benches/dividers.py`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Ratio of ÷2 and ÷15, ratio of ÷4 | 30, 4 | 30, 4 | 30, 4 |
| Tank crossing to feedback edge | 278 ps | 376 ps | 211 ps |
| ÷2 input capacitance a side | 14.5 fF | 14.6 fF | 14.4 fF |
| Power ÷2 / CML→CMOS / ÷15 / ÷4 | 1.96 / 1.57 / 0.32 / 0.005 mW | 1.56 / 1.17 / 0.28 / 0.005 mW | 2.31 / 2.01 / 0.36 / 0.006 mW |

Output buffer (`benches/buffer.sp` under `signoff sim`, 20 fixed-seed mismatch samples a corner, each
corner driven just below the oscillator's least amplitude over every band and vctrl, through 400 Ω,
200 fF a side, 20 cycles counted from 12 ns):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Drive a side | 0.215 V | 0.12 V | 0.32 V | |
| Duty cycle, range of 20 samples | 49.82 to 50.11 % | 49.52 to 50.25 % | 49.72 to 50.13 % | 47 to 53 % |
| Power, range of 20 samples | 5.08 to 5.29 mW | 4.19 to 4.29 mW | 5.68 to 5.98 mW | |
| Input capacitance a side at the tank | 12.40 to 12.72 fF | 11.97 to 12.29 fF | 12.46 to 12.76 fF | |

At the least drive the output stage does not limit (about 100 mV differential at ss), so its own
offset would move the crossing by about 0.3 % a millivolt. A slow two-stage amplifier senses the mean
output difference through 200 kΩ and 1.4 pF and sets the output stage's gate bias, with a loop gain of
12 at ss, 21 at tt and 28 at ff. The drive at ss belongs to band 15 at vctrl 0.3 V, which never locks
6 GHz there.

## Detector, pump, filter and bias

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock pulse (up and dn at zero phase error) | 410 ps | 570 ps | 294 ps | `benches/pfd.py` |
| Icp at code 4, from the bias block | 698 µA | 584 µA | 831 µA | `benches/model.py` |
| Icp at code 4, 20 µA reference | 702 µA | 688 µA | 712 µA | `benches/charge_pump.py` |
| Worst up/down mismatch, vctrl 0.3 to 0.9 V | 0.42 % | 0.48 % | 0.53 % | `benches/charge_pump.py` |
| Current lost at vctrl 0.3 or 0.9 V | 3.06 % | 5.09 % | 2.97 % | `benches/charge_pump.py` |
| Charge on vctrl with en low, 100 detector cycles | −0.86 fC | 3.89 fC | −1.37 fC | `benches/charge_pump.py`, bound 6.4 fC |
| Switch skew, up less down, closing and opening | +2.9, −43.9 ps | +4.4, −72.2 ps | +5.5, −36.0 ps | `benches/charge_pump.py`, detector driving |
| Pump output dip at zero phase error, output free | 3.0 mV | 4.9 mV | 4.0 mV | `benches/charge_pump.py` |
| Gain at ±10 ps, vctrl held, at 0.3 V, vmid, 0.9 V | 0.82, 0.91, 0.70 Icp | 0.83, 0.88, 0.76 Icp | 0.78, 0.92, 0.72 Icp | `benches/charge_pump.py` |
| Gain at ±10 ps, output free, at 0.3 V, vmid, 0.9 V | 0.59, 0.81, 0.58 Icp | 0.61, 0.85, 0.44 Icp | 0.51, 0.73, 0.58 Icp | `benches/charge_pump.py` |
| Free over held gain, at 0.3 V, vmid, 0.9 V | 0.72, 0.89, 0.82 | 0.74, 0.97, 0.59 | 0.66, 0.80, 0.81 | `benches/charge_pump.py`, at least 0.9 planned |
| Zero-charge phase at vmid, output free and held | −4.8, −6.3 ps | +2.5, −1.1 ps | −0.8, −2.6 ps | `benches/charge_pump.py` |
| Lock offset and pump output peak in lock, extracted core | −5.1 ps, 0.614 V | 0.0 ps, 0.597 V | −1.2 ps, 0.653 V | spur, CI run of commit 61e2411 |
| Pump output step in lock | 13.3 mV | 12.6 mV | 12.6 mV | spur, CI run of commit 61e2411 |
| CPU of the pump bench | 1,104 s | 1,160 s | 1,092 s | `benches/charge_pump.py` |

The pump bench rows are runs of `benches/charge_pump.py` outside CI on the circuits of commit 10bc506,
at nice 19 beside that commit's CI run; the spur rows are from the CI run. The free decks carry the
filter and the oscillator's vctrl port with the tank held, as the loop sees them.

Free over held falls at the ends of the vctrl range because the pump answers each lock pulse's own
step of vctrl for the whole 410 ps overlap. An .ac of the pump with up and down closed and vctrl held
(outside CI, schematic, tt) gives 1.2 to 1.8 mS at 0.3 V, 0.49 mS at vmid and 0.55 mS at 0.9 V between
100 MHz and 1 GHz, most of it the units' gate-drain capacitance kicking vbn and vbp. At ss and 0.9 V
the up units are in triode as well. The attempts are in doc/failures.md.

R1 is two rppd segments of 1.875 kΩ (3.75 kΩ) and the V/R branch sixteen of the same segment, so
Icp·R1 follows vdd/2. C1 is 96 pF and C2 1 pF at the pump output. One pump unit is 88 µA, four are
always on and the code adds 1, 2 and 4, so code 4 gives 704 µA. The varactor channel feeds are 5 kΩ,
so the varactors lag vctrl by about 1.9 ns.

The pump's switched nodes hold an effective 0.13 pF at vmid and 0.24 to 0.32 pF at the ends of the
vctrl range, which shares charge with C2 on every pulse. With 1 pF the free gain at vmid is 0.80 to
0.97 of the held gain, and 0.59 to 0.82 at 0.3 and 0.9 V. Reaching 0.9 at the ends would need about
3 pF, which costs phase margin at ss unless R1 falls too, so the model takes the free gain at its own
lock vctrl and the target stays open (`pump_free_gain`).

The down switch steers near the top of its gate swing and passed about 12 ps less of its current than
the up switch at vmid, which locked the loop 16 to 30 ps early. Its driver's pull-down is 0.7 µm, so
it opens 36 to 72 ps after the up switch and the two pairs pass equal charge near vmid. The lock offset
is now within 5 ps at every corner and the pump output steps 13 mV in lock (41 to 45 mV before). The
current lost at 0.9 V and 1.14 V (ss) rose from 3.96 to 5.09 % with the 88 µA units.

vmid is driven by a buffer: an amplifier compares it with an unloaded vdd/2 divider and drives a 16/1
PMOS source against a 40 µA sink, because the oscillator's varactor bias returns 16 to 26 µA into vmid
and the bank's pull devices sit on it. The bias bench (CI run of commit 61e2411, schematic, with the
core and bank attached) gives:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| vmid less vdd/2 | +0.30 mV | −0.10 mV | +0.76 mV | within ±10 mV |
| Current the core returns into vmid | 19.8 µA | 16.5 µA | 25.8 µA | |
| Supply current of the buffer | 33.5 µA | 42.0 µA | 27.2 µA | |
| Loop filter preset through hold, from en | 503 ns | 530 ns | 411 ns | at most 1,280 ns |

Its loop gain, from decks built from the bias bench, crosses at 1.8 to 2.4 MHz with 69 to 93° of phase
margin with C1 on the hold switch, and at 6.0 to 8.9 MHz with 105 to 114° with vmid's 2 pF alone. From a
cold start with en rising at 20 ns, every bias output settles within 1 % in 37.8, 50.5 and 64.9 ns at
ff, tt and ss (the slowest is ib_amp; bias bench, schematic, run outside CI, gear integration; with the
trapezoidal step an ammeter on the amplifier diode crept by 1.7 % over 10 µs at ff while every node
held, which was the step's artifact, doc/failures.md).

## Crossings

`make crossings` (scripts/crossings.py, outside CI) runs each block's shortest bench on the schematic
at slow and cold (ss, −40 °C, 1.14 V), fast and hot at the low supply (ff, 125 °C, 1.14 V), typical
devices with the worst-case and best-case passives (tt, 27 °C, 1.2 V), and slow and fast devices with
the opposite passives at their own supply and temperature. The bounds are the specification's rows
where a row names the figure (core f_high_ghz at least 6.15 GHz, duty 47 to 53 %, the detector's
window flags) and the block's own working check elsewhere (bias start-up, pump off with en low,
division by 30 and 4). This session's run did not finish: "not run" marks what it had not reached.

| Bench | Figure | ss_cold | ff_hot_low | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| bias | startup_ok | 1 | 1 | 1 | 1 | not run | not run |
| bias | icp_ua | 343 | 418.9 | 368 | 445.2 | not run | not run |
| pfd | wide_lead_1ns | 1 | 1 | 1 | not run | not run | not run |
| pfd | wide_lag_1ns | 1 | 1 | 1 | not run | not run | not run |
| pfd | wide_lead_100ps | 0 | 0 | 0 | not run | not run | not run |
| pfd | wide_lag_100ps | 0 | 0 | 0 | not run | not run | not run |
| charge_pump | en_low_ok | not run | not run | not run | not run | not run | not run |
| charge_pump | mismatch_pct_worst | not run | not run | not run | not run | not run | not run |
| charge_pump | headroom_loss_pct | not run | not run | not run | not run | not run | not run |
| dividers | ratio | 30 | 30 | 30 | not run | not run | not run |
| dividers | ratio4 | 4 | 4 | 4 | not run | not run | not run |
| core | f_high_ghz | 6.532 | 6.882 | not run | not run | not run | not run |
| buffer | duty_pct | 50.01 | 50 | 50 | not run | not run | not run |

No figure that was reached misses its bound.

## Power

| Part | Power | Run, source |
|---|---|---|
| Every analog block in lock, tt | 13.34 mW | loop bench at tt, CI run of commit 61e2411, extracted core and bank |
| Core, dynamic-bias amplifier and tail reference, tt | 2.79 mW | model bench's tuning sweeps, CI run of commit b682452, extracted core and bank |
| ÷2, CML→CMOS, ÷15 and ÷4, tt | 3.86 mW | `benches/dividers.py`, schematic |
| Output buffer, tt | 5.08 to 5.29 mW | `benches/buffer.sp`, 20 samples, schematic |
| Logic at 50 MHz, typical Liberty | 0.983 mW | flow bench, routed logic, OpenSTA's default activity |

The whole IP takes 14.32 mW (the analog blocks in lock and the routed logic), against 30 mW. The pump's
88 µA units add about 0.4 mW to the analog blocks.

## CPU

CPU and wall time of each bench run in the clean-clone run of .ci/run on commit c3f7855 (empty HOME,
8 idle cores), as .ci/run prints them (scripts/bench_times.py). Every bench simulates what it reports:
no result is shared between benches or fault runs. signoff had as many bench runs at once as the
machine has cores, in the rows' order, with the loop bench at normal priority and every other bench at
nice 19; the drawn core's configuration ran beside it on two runs at nice 19.

| Bench | CPU tt | CPU ss | CPU ff | Wall in the run |
|---|---|---|---|---|
| loop (whole loop at tt, split runs at ss and ff) | 1,783 s | 1,036 s | 1,439 s | 23.5, 16.6, 23.6 min |
| model (tuning sweeps with seven stress runs, noise runs, blocks, drift, both ends' free lock runs, cold start) | 2,524 s | 2,163 s | 2,589 s | 30.5, 30.5, 35.2 min |
| spur | 113 s | 285 s | 497 s | 5.0, 10.5, 19.9 min |
| spur, 10 mismatch samples at tt | 125 to 244 s each | | | 3.2 to 10.9 min each |
| logic | 548 s | | | 6.3 min |
| logic_short | 374 s | | | 4.7 min |
| loop_gain | 371 s | | | 5.7 min |
| flow (no corners) | 234 s | | | 3.3 min |
| pfd | 96 s | 91 s | 101 s | 2.0, 1.9, 2.1 min |
| bias | 7 s | 6 s | 6 s | 0.1 min |
| pump_startup | 3 s | 3 s | 3 s | 0.1 min |
| reset | under 1 s | | | |
| core (krivo_vco, at nice 19 beside the whole IP) | 187 s | 272 s | 304 s | 7.5, 10.6, 13.2 min |
| Fault reruns: loop_gain, logic_short, pfd at tt, ss, ff | 363 s, 366 s, 61, 61, 63 s | | | 5.0, 4.3, 1.1 min and less |

The buffer deck's 60 mismatch runs are not in the table, since a deck prints no CPU figure. The run
took 43.5 minutes wall (2,608 s), with 294 CPU-minutes of bench commands, and ended SIGNOFF OPEN on the
whole IP (the two class-C rows) and SIGNOFF PASS on the drawn core, with all four faults caught. The
model bench at ff is the longest chain (35.2 minutes). Its CPU rose from 1,674 to 2,045 s a corner in
the run of commit d271675 to 2,163 to 2,589 s, for the free lock runs at both ends of the lock range and
the stress runs. A first clean-clone run of commit eff04ea, whose benches are the same, took 49 minutes
and 342 CPU-minutes and ended SIGNOFF FAIL only because the class-C rows were listed in
`signoff/pending` under keys that signoff does not read as rows.
