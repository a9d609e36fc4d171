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

Every figure is from the schematic in ngspice (no layout is drawn yet) and names the run that made it.
Open items are listed in `signoff/pending`, which CI prints.

| Row | Figure | Limit | Run, source |
|---|---|---|---|
| Lock from a 100 ps step, at tt | 14 cycles | at most 40 | `benches/loop.py`, schematic, all blocks on transistors |
| Held within 25 ps after settling, at tt | 51 cycles | at least 20 | `benches/loop.py`, schematic |
| Power of every analog block in lock, tt | 12.35 mW | at most 30 mW | `benches/loop.py`, schematic |
| Lowest frequency, tt, ss, ff | 5.593, 5.392, 5.823 GHz | at most 5.85 GHz | `benches/tuning.py`, schematic |
| Highest frequency, tt, ss, ff | 6.547, 6.371, 6.742 GHz | at least 6.15 GHz | `benches/tuning.py`, schematic |
| Least band overlap, tt, ss, ff | 61.6, 65.2, 56.9 % | at least 25 % | `benches/tuning.py`, schematic |
| Output duty cycle, 20 mismatch samples, tt, ss, ff | 48.04 to 51.02 % | 47 to 53 % | `benches/buffer.sp`, schematic |
| Phase window, ±1 ns flagged, ±100 ps clear, tt, ss, ff | yes | | `benches/pfd.py`, schematic |

The transistor loop's bench took 49.5 CPU-minutes at tt on an idle machine and 59 under CI's load,
with the same figures. The loop at ss and ff, the model, the noise and spur benches, the logic and
the layout are not built yet, as `signoff/pending` lists. The tuning rows are met on the schematic
only, and the specification holds them to the extracted core. The datasheet (doc/datasheet.md) gives
every block's figures.

The lock transient of the transistor loop at typical (`make lock`):

![Lock transient](doc/plots/lock_tt.png)

Tuning curves at typical (`make tuning`):

![Tuning curves](doc/plots/tuning_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine with ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` and Python 3 with NumPy:

```
make lock     # the whole transistor loop at typical, writes doc/plots/lock_tt.png
make test     # the measurement and runner tests
```

Both create `.venv` (pytest and matplotlib) on first use. `make tuning`, `make startup` and
`make drift` run the oscillator's benches. `make signoff` runs the sign-off below.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI runs
`signoff run signoff/krivo.toml` after the tests. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that every failing item is in `signoff/pending` with its reason.

| Bench | Form | Figures |
|---|---|---|
| tuning | `benches/tuning.py` | f_low_ghz, f_high_ghz, overlap_pct, step and reach |
| loop | `benches/loop.py` | settle_cycles, hold_cycles, power_mw, preset error, icp_r1_v |
| buffer | `benches/buffer.sp` | duty_pct, 20 mismatch samples a corner |
| pfd | `benches/pfd.py` | phase-window flags for ±1 ns and ±100 ps |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; vco.sp and pll.sp only instantiate leaves |
| benches/ | sign-off and block benches; behavioural/ holds the stand-ins used to close the loop first |
| krivo/ | the kit runner, the measurements and the oscillator's settled-state search |
| tests/ | pytest for the measurements and the search |
| doc/ | datasheet, design review, design failures and plots |
| signoff/ | configuration, the locked limits' copy and the pending list |
