# Krivo

Krivo is a 6.000 GHz integer-N charge-pump PLL, delivered as hard IP on IHP SG13G2 with 1.2 V sg13_lv
devices. It clocks the sampler of a high-speed ADC and reports through its own frequency monitor
whether it is on frequency. The reference is 200 MHz and the divide ratio is 30 (÷2 CML, then ÷15
TSPC). The oscillator is a class-C NMOS cross-coupled LC VCO whose gate bias is servoed by a
dynamic-bias amplifier, with an RC filter on its tail source, a 4-bit switched cap_cmim bank and
sg13_lv_nmos varactors. Every other block is plain.

```
 ref ─┬─────────────────────► PFD ─up/dn─► CP ─► LOOP FILTER ─ vctrl ─► VCO ─┬─► BUF (CML) ─► clk_out± (sampler)
 200  │                        ▲  └ wide     (R1 C1 ∥ C2)        bank ─►│
 MHz  │                        └── fb ◄── ÷15 TSPC ◄── CML→CMOS ◄── ÷2 CML ◄┘
      ├─► ÷4 TSPC ─► clk_logic 50 MHz ─► LOGIC ◄── clk_fb4 ◄── ÷4 TSPC ◄── fb
 BIAS: constant-gm core ─► CML tails, buffer, dynamic-bias amplifier
       V/R branch (vmid across rppd drawn like R1) ─► pump current, VCO tail reference
```

## Results

Figures come from the schematic in ngspice, from the Python model on schematic measurements, or from
RTL simulation (no layout is drawn yet), and each names the run that made it. Phase noise and jitter
are estimates. Open items are listed in `signoff/pending`, which CI prints. doc/datasheet.md gives
every block's figures.

| Row | Figure (tt, ss, ff) | Limit | Run, source |
|---|---|---|---|
| Tuning range | 5.555 to 6.555, 5.367 to 6.405, 5.766 to 6.722 GHz | 5.85 to 6.15 GHz covered | tuning, schematic |
| Least band overlap | 72.2, 74.4, 69.2 % | at least 25 % | tuning, schematic |
| Least reach from vmid | 94.3, 89.9, 84.7 MHz | 80.5, 82.1, 78.6 MHz | tuning, schematic |
| VCO phase noise at 1 MHz | −105.9, −103.2, −107.1 dBc/Hz | at most −106 dBc/Hz | vco_noise, schematic, estimate (missed at tt and ss) |
| Loop bandwidth | 3.99 to 4.61, 4.20 to 5.18, 3.56 to 4.17 MHz | 3 to 5.5 MHz | model |
| Phase margin | 62.3, 58.2, 63.9° | at least 55° | model |
| Integrated jitter | 0.52, 0.68, 0.45 ps | at most 1.5 ps | model, estimate |
| Lock time from cold start | 27.9, 28.1, 27.9 µs | at most 40 µs | model, behavioural loop with the RTL |
| Monitor error | 0, 0, 0.098 % | at most 0.2 % | model |
| Reference spur | −66.0, −65.6, −72.5 dBc; 10 samples at tt −57.7 to −83.5 dBc | at most −42 dBc | spur, schematic |
| Duty cycle, 20 samples | 49.81 to 50.11, 49.52 to 50.25, 49.72 to 50.13 % | 47 to 53 % | buffer, schematic |
| Lock from a 100 ps step, settle and hold | 17 and 24, 11 and 30, 18 and 23 cycles | at most 40, at least 20 | loop: whole transistor loop at tt, split runs at ss and ff |
| Model agreement | 27.8, 14.2, 21.9 % | at most 20 % | loop (missed at tt and ff) |
| Power of the analog blocks in lock | 12.92 mW at tt | at most 30 mW | loop, schematic |
| Logic bench, reset test | 0 failures in 19 cases, 0 unknown outputs | | logic, reset |

The figures above come from the CI run of commit b183418 (a clean clone, empty HOME, 92.7 minutes
wall on 8 cores, over the 90-minute aim). The datasheet gives the step of the other sign at every
corner and each bench's CPU time.

The lock transient of the transistor loop at typical (`make lock`):

![Lock transient](doc/plots/lock_tt.png)

Tuning curves at typical (`make tuning`):

![Tuning curves](doc/plots/tuning_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine with ngspice, the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog, Verilator, OpenVAF, Yosys and Python 3 with NumPy:

```
make lock     # the whole transistor loop at typical, writes doc/plots/lock_tt.png
make test     # the measurement and runner tests
```

Both create `.venv` (pytest and matplotlib) on first use. `make tuning`, `make startup`, `make drift`
and `make noise` run the oscillator's benches, `make loop-full` and `make loop-signs` the whole
transistor loop at ss and ff and both step signs, `make logic-sweeps` the logic's reference and band
grid sweeps, and `make noise-plot` the phase noise by source. `make signoff` runs the sign-off below.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI runs
`signoff run signoff/krivo.toml` after the tests. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that every failing item is in `signoff/pending` with its reason.

| Bench | Form | Figures |
|---|---|---|
| loop | `benches/loop.py` | whole transistor loop at tt, split runs at ss and ff: settle_cycles, hold_cycles, model_error_pct, power_mw, count_ok, sign_ok |
| model | `benches/model.py` | bandwidth_mhz, phase_margin_deg, jitter_ps, lock_time_us, monitor_error_pct |
| tuning | `benches/tuning.py` | f_low_ghz, f_high_ghz, overlap_pct, reach from vmid |
| vco_noise | `benches/vco_noise.py` | pn_1mhz_dbc (estimate) |
| spur | `benches/spur.py` | ref_spur_dbc, 10 mismatch samples at tt |
| buffer | `benches/buffer.sp` | duty_pct, 20 mismatch samples a corner |
| pfd | `benches/pfd.py` | phase-window flags for ±1 ns and ±100 ps |
| logic | `benches/logic.py` | failures, cases (behavioural loop with the RTL in d_cosim, tt) |
| reset | `benches/reset.py` | unknown_outputs (Icarus) |

The logic fault (tests/faults/logic_lock_ignores_wide.patch) must make the logic bench fail.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; vco.sp and pll.sp only instantiate leaves |
| benches/ | sign-off and block benches; behavioural/ holds the OpenVAF oscillator and the stand-ins used to close the loop first |
| rtl/ | the logic in SystemVerilog; rtl/cosim/ holds the d_cosim wrapper |
| krivo/ | the kit runner, the measurements, the oscillator's settled-state search, the loop model's equations (model.py) and the behavioural loop |
| tests/ | pytest for the measurements, the model and the RTL; cases/ holds test inputs and faults/ the planted bugs |
| doc/ | datasheet, design review, design failures and plots |
| signoff/ | configuration, the locked limits' copy and the pending list |
