# Krivo

Krivo is a 6.000 GHz integer-N charge-pump PLL, delivered as hard IP on IHP SG13G2 with 1.2 V sg13_lv
devices. It clocks the sampler of a high-speed ADC and reports through its own frequency monitor
whether it is on frequency. The reference is 200 MHz and the divide ratio is 30 (÷2 CML, then ÷15
TSPC). The oscillator is a class-C NMOS cross-coupled LC VCO whose gate bias is servoed by a
dynamic-bias amplifier, with RC filters on its tail source and its varactor bias, a 4-bit switched
cap_cmim bank and sg13_lv_nmos varactors. Every other block is plain.

```
 ref ─┬─────────────────────► PFD ─up/dn─► CP ─► LOOP FILTER ─ vctrl ─► VCO ─┬─► BUF (CML) ─► clk_out± (sampler)
 200  │                        ▲  └ wide     (R1 C1 ∥ C2)        bank ─►│
 MHz  │                        └── fb ◄── ÷15 TSPC ◄── CML→CMOS ◄── ÷2 CML ◄┘
      ├─► ÷4 TSPC ─► clk_logic 50 MHz ─► LOGIC ◄── clk_fb4 ◄── ÷4 TSPC ◄── fb
 BIAS: constant-gm core ─► CML tails, buffer, dynamic-bias amplifier
       V/R branch (vmid across rppd drawn like R1) ─► pump current, VCO tail reference
       vmid buffer (from an unloaded vdd/2 divider) ─► vmid, vctrl preset, varactor bias, bank
```

## Results

The oscillator's core and bank are drawn, and the tuning, phase-noise, model, spur and loop benches
simulate their extracted netlists (capacitance only) with every other block's schematic. Figures come
from those simulations in ngspice, from the Python model on their measurements, or from RTL
simulation, and each names the run that made it. Phase noise and jitter are estimates. Open items are
listed in `signoff/pending`, which CI prints. doc/datasheet.md gives every block's figures and the
layout.

| Row | Figure (tt, ss, ff) | Limit | Run, source |
|---|---|---|---|
| Tuning range | 5.509 to 6.421, 5.333 to 6.287, 5.703 to 6.565 GHz | 5.85 to 6.15 GHz covered | model (tuning sweeps), extracted core and bank |
| Top of the drawn core and bank | 6.425, 6.290, 6.568 GHz | at least 6.15 GHz | core (krivo_vco), extracted |
| Least band overlap | 76.7, 77.5, 75.3 % | at least 25 % | model (tuning sweeps), extracted |
| Least reach from vmid | 93.0, 89.1, 91.9 MHz | 80.5, 82.1, 78.6 MHz | model (tuning sweeps), extracted |
| Class-C conduction and swing (project rows, open) | 191.4°, 241.0°, 167.9°; 0.270, 0.179, 0.363 V | at most 170°, at least 0.35 V | model (tuning sweeps), extracted |
| VCO phase noise at 1 MHz | −108.9, −107.0, −109.3 dBc/Hz | at most −106 dBc/Hz | model (noise runs), extracted, estimate |
| Loop bandwidth, over the lock range and its ends | 3.64 to 4.46, 4.01 to 5.10, 3.23 to 3.91 MHz | 3 to 5.5 MHz | model, on the pump's free gain |
| Phase margin | 63.0, 58.2, 65.8° | at least 55° | model |
| Integrated jitter | 0.50, 0.65, 0.42 ps | at most 1.5 ps | model, estimate |
| Lock time from cold start | 27.9, 28.4, 27.8 µs | at most 40 µs | model, behavioural loop with the RTL |
| Monitor error | 0.098, 0, 0 % | at most 0.2 % | model |
| Reference spur | −81.2, −68.4, −80.9 dBc; 10 samples at tt −64.1 to −81.7 dBc | at most −42 dBc | spur, extracted core |
| Lock offset | −5.1, 0.0, −1.2 ps | | spur, extracted core |
| Duty cycle, 20 samples | 49.81 to 50.11, 49.52 to 50.25, 49.72 to 50.13 % | 47 to 53 % | buffer, schematic |
| Lock from a 100 ps step, settle and hold | 11 and 30, 9 and 32, 12 and 29 cycles | at most 40, at least 20 | loop: whole transistor loop at tt, split runs at ss and ff |
| Model agreement | 17.8, 7.7, 5.2 % | at most 20 % | loop |
| Power of the analog blocks in lock | 13.34 mW at tt | at most 30 mW | loop, extracted core and bank |
| Logic bench, reset test | 0 failures in 19 cases, 0 unknown outputs | | logic, reset |
| Short logic bench | 0 failures in 6 checks (cold start and held_off_10mhz) | | logic_short |
| Logic through the OpenROAD flow | setup 7.140 ns, hold 0.100 ns, 0 route violations, 0.983 mW | slack at least 0, 0 violations, at most 1 mW | flow, routed logic |

The figures above come from the CI run of commit c3f7855 (a clean clone, empty HOME, 8 idle cores,
43.5 minutes wall, 294 CPU-minutes of bench commands), which ended SIGNOFF OPEN on the whole IP, with
every row met but the two class-C rows listed in `signoff/pending`, and SIGNOFF PASS on the drawn core
and bank, with all four faults caught. The lock plot below is from `make lock` on commit d271675, whose
circuits differ from the committed ones only by the pump's start-up branch, which passes at most 20 pA
once the pump runs (11 and 30 cycles, 17.8 %). The datasheet gives
each bench's CPU time and the pump's free and held gain at three vctrl levels.

The lock transient of the transistor loop at typical (`make lock`):

![Lock transient](doc/plots/lock_tt.png)

Tuning curves at typical (`make tuning`):

![Tuning curves](doc/plots/tuning_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine with ngspice, the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog, Verilator, OpenVAF, Yosys, Magic and netgen (which `signoff` runs) and
Python 3 with NumPy and the klayout module (`$PYTHON_EXE`, or python3 when that is unset):

```
make lock     # draws and extracts the core and bank, then runs the whole transistor loop at typical
make test     # the measurement and runner tests
```

Both create `.venv` (SciPy, pytest and matplotlib) on first use, and install the pinned SciPy for
python3 too, which runs the benches. `make lock` prints a line at each stage of the loop bench as it
goes and draws doc/plots/lock_tt.png; its exit status is signoff's, so a missed row fails it. `make layout` draws the oscillator's core
and bank (build/gds) and writes their extracted netlists, with each device's fingers merged again
(build/extracted), and `make layout-plot` writes doc/plots/layout.png. `make tuning`, `make startup`, `make drift`
and `make noise` run the oscillator's benches, `make loop-full` and `make loop-signs` the whole
transistor loop at ss and ff and both step signs, `make logic-sweeps` the logic's reference and band
grid sweeps, `make noise-plot` the output phase noise by source and `make vco-noise-plot` the
oscillator's phase noise by source on the extracted core and bank. `make signoff` runs the sign-off below.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI runs
`make layout` and then `signoff run` on signoff/krivo.toml (the whole IP) and signoff/krivo_vco.toml
(the drawn core and bank: DRC, LVS, extraction and core_top) after the tests. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that every failing item is in `signoff/pending` with its reason.

| Bench | Form | Figures |
|---|---|---|
| loop | `benches/loop.py` | whole transistor loop at tt, split runs at ss and ff: settle_cycles, hold_cycles, model_error_pct, power_mw, count_ok, sign_ok |
| model | `benches/model.py` | f_low_ghz, f_high_ghz, overlap_pct, reach from vmid, conduction, swing, Rp, eta, tail margin and device voltage over seven stress runs (tuning sweeps); pn_1mhz_dbc (noise runs, estimate); bandwidth_mhz, phase_margin_deg (both ends of the lock range), jitter_ps, lock_time_us, monitor_error_pct, free and held pump gain |
| loop_gain | `benches/model.py --gain` | bandwidth_mhz, phase_margin_deg on the band nearest 6 GHz over the search residue, tt |
| spur | `benches/spur.py` | ref_spur_dbc, 10 mismatch samples at tt |
| buffer | `benches/buffer.sp` | duty_pct, 20 mismatch samples a corner |
| bias | `benches/bias.py` | vmid_error_mv, preset_settle_ns, startup_ok (every bias output settled from en) |
| pump_startup | `benches/pump_startup.py` | startup_ok, settle_ns of the pump current from en against the 1.28 µs close phase |
| pfd | `benches/pfd.py` | phase-window flags for ±1 ns and ±100 ps |
| logic | `benches/logic.py` | failures, cases (behavioural loop with the RTL in d_cosim, tt) |
| logic_short | `benches/logic.py --short` | failures, cases of the cold start and held_off_10mhz alone, tt |
| reset | `benches/reset.py` | unknown_outputs (Icarus) |
| flow | `benches/flow.py` (flow/) | setup_slack_ns, hold_slack_ns, route_violations, logic_power_mw of the logic through the kit's stock OpenROAD flow |
| core | `benches/core.py` (krivo_vco) | f_high_ghz of the drawn core and bank at code 0 and vctrl 0.9 V |

The model, loop_gain, spur and loop benches simulate the extracted core and bank, and so do `make tuning`
and `make vco-noise-plot`, whose tuning and vco_noise benches no row reads. Every bench simulates what it
reports and shares no result with another. The model bench settles the oscillator once for its sweeps,
noise runs and pushing runs. The loop bench settles the oscillator, sweeps only the band nearest 6 GHz
around its lock and measures the model's blocks beside its transistor deck. The spur at tt and its
mismatch samples take the oscillator's gain from short runs near lock, and ss and ff settle first.
`make signoff` and CI give signoff as many bench runs at once as the machine has cores, with every bench
but the loop at nice 19; signoff starts them in the order of the locked rows, which put the whole loop
first and the model bench second. .ci/run prints each bench run's CPU and wall time. The logic fault
(tests/faults/logic_lock_ignores_wide.patch) must make the short logic bench fail, the layout
fault (tests/faults/bank_switch_via.patch, one missing Via1 on a bank switch) the bank's LVS, the
filter fault (tests/faults/filter_c1_quarter.patch, C1's units drawn at the size of 1 pF) the loop_gain
bench's phase margin at tt, and the detector fault (tests/faults/pfd_window_one_cell.patch, each phase-window delay
line one cell long) the wide_lag row. `make crossings` runs each block's shortest bench on the
schematic at slow and cold, fast and hot at the low supply, and with the passives of the opposite
corner (scripts/crossings.py, outside CI).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; vco.sp and pll.sp only instantiate leaves |
| layout/ | klayout.db scripts of the core and bank, and the configuration that `signoff extract` reads for Magic's netlists |
| benches/ | sign-off and block benches; behavioural/ holds the OpenVAF oscillator and the stand-ins used to close the loop first |
| rtl/ | the logic in SystemVerilog; rtl/cosim/ holds the d_cosim wrapper |
| flow/ | the logic's configuration, constraints and run script for the kit's stock OpenROAD flow |
| krivo/ | the kit runner, the measurements, the oscillator's settled-state search, the loop model's equations (model.py) and the behavioural loop |
| tests/ | pytest for the measurements, the model and the RTL; cases/ holds test inputs and faults/ the planted bugs |
| doc/ | datasheet, design review, design failures and plots |
| signoff/ | configuration, the locked limits' copy and the pending list |
