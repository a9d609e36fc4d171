# Krivo datasheet

Krivo locks a class-C LC oscillator to 30 times a 200 MHz reference and drives the ADC sampler's clock
input. This revision is the first closure of the whole loop on transistors, at the typical corner. No
layout is drawn yet, so every figure below comes from the schematic, simulated in ngspice with junction
areas and estimated wire loads. Each row names the run that made it. Rows of the specification that
are not built yet stand in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | 200 MHz reference, CMOS levels |
| clk_outp, clk_outn | out | 6.000 GHz CML clock into the sampler (200 fF per side) |
| clk_logic | out | reference ÷ 4, 50 MHz, clocks the logic |
| clk_fb4 | out | feedback ÷ 4, 50 MHz, for the frequency monitor |
| wide | out | phase-window flag, held until clr |
| clr | in | clears wide |
| rst | in | holds the detector in reset (required while the pump is disabled) |
| rstb | in | divider reset, active low |
| en | in | analog enable |
| cp_en | in | pump enable |
| hold | in | presets vctrl to vmid |
| b0 to b3 | in | band code, 0 is the highest frequency |
| icp0 to icp2 | in | pump current code, Icp = (4 + code) × 23.1 µA, nominal code 4 |
| vctrl | analog | control voltage, for observation |
| vdd, vss | supply | 1.2 V ± 5 % |

## Whole loop

The whole loop on transistors (`benches/loop.py`, tt, schematic; `make lock`). The bench settles the
oscillator by the secant search, picks the band nearest 6 GHz at vmid, finds the vctrl preset by a
secant search over open-loop runs of the whole deck (pump disabled, detector held in reset), then
starts the closed loop with the reference 100 ps ahead of the feedback edge.

| Figure | Value | Limit |
|---|---|---|
| Cycles until the phase error stays within 25 ps of its final value | 14 | at most 40 |
| Cycles held within 25 ps, to the end of the run | 51 | at least 20 |
| Final phase error at the PFD (static offset) | −30.7 ps | |
| Largest excursion past the final value | 17.6 ps (18 % of the step), at cycle 27 | |
| Band code and vctrl preset | 8, 0.6293 V | vctrl within 0.38 to 0.82 V |
| Preset error after 3 open-loop runs | 0.002 MHz | below 1 MHz |
| Supply power of every analog block in lock | 12.35 mW | at most 30 mW |
| Icp at code 4, R1, Icp·R1 | 184.3 µA, 17.97 kΩ, 3.312 V | |
| CPU time of the bench | 2,968 s (49.5 min); 3,550 s in the CI run | aim 30 min |

The static offset comes from the detector and pump (about 3.5 fC a cycle at zero phase error in the
pump bench) and from the 490 ps up and dn pulses in lock. The CPU time is over the 30-minute aim, so
the settling run at the other corners will need the specification's split into a behavioural settling
run and ten cycles on transistors.

![Lock transient](plots/lock_tt.png)

## Oscillator

Tuning bench (`benches/tuning.py`, tt, schematic, real ÷2 and buffer as the tank's load):

| Figure | Value | Limit |
|---|---|---|
| Lowest frequency (code 15, vctrl 0.3 V) | 5.593 GHz | at most 5.85 GHz |
| Highest frequency (code 0, vctrl 0.9 V) | 6.547 GHz | at least 6.15 GHz |
| Least overlap of adjacent bands | 61.6 % | at least 25 % |
| Largest step between bands at vmid | 62.5 MHz | plan: at most 65 MHz |
| Least reach from vmid, down and up | 73.4 and 77.4 MHz | plan: at least 75 MHz |
| Kvco at vmid on the band nearest 6 GHz | 283 MHz/V | plan: 250 MHz/V ± 15 % |
| Single-ended amplitude | 0.317 V | plan: 0.40 V |
| Core and dynamic-bias power | 2.85 mW | plan: 3.0 mW |

The same bench at the other corners (run by hand before CI, schematic):

| Figure | ss | ff | Limit |
|---|---|---|---|
| Lowest frequency | 5.392 GHz | 5.823 GHz | at most 5.85 GHz |
| Highest frequency | 6.371 GHz | 6.742 GHz | at least 6.15 GHz |
| Least overlap | 65.2 % | 56.9 % | at least 25 % |
| Largest step at vmid | 64.3 MHz | 60.6 MHz | plan: at most 65 MHz |
| Least reach down and up | 57.7 and 97.3 MHz | 74.8 and 61.0 MHz | plan: at least 75 MHz |
| Kvco at vmid, found band | 342 MHz/V (code 4) | 239 MHz/V (code 13) | plan: 250 MHz/V ± 15 % |
| Amplitude | 0.202 V | 0.438 V | plan: 0.40 V |

At tt only code 15 falls short of 75 MHz of reach (73 MHz). The amplitude stays below the planned 0.40 V
because the loaded tank's Rp is 340 to 390 Ω, not 415 Ω, and 0.40 V would need more than 3 mW.

Cold start (`benches/vco_startup.py`, schematic, supplies ramped from zero, 5.12 µs at 30 steps a
cycle) and the secant-settled state at the same step:

| Corner | Start of oscillation | Envelope | Amplitude, end / settled | Frequency, end − settled |
|---|---|---|---|---|
| ss (1.14 V, 125 °C) | about 1.7 µs | rises steadily, no squegging | 0.2015 / 0.2053 V | +0.29 MHz |
| tt | about 1.1 µs | settled by about 4 µs | 0.3202 / 0.3229 V | +0.015 MHz |

At ss the amplitude is still about 2 % short at 5.12 µs.

Drift at band 8 and vctrl = vmid (`benches/drift.py`, schematic, `make drift`), over -40 and 125 °C
and 1.14 and 1.26 V, with the nominal point:

| Process | Frequency at 27 °C, 1.2 V | Drift | Reach down and up from vmid |
|---|---|---|---|
| tt | 6002.2 MHz | 19.4 MHz | 80.5 and 79.1 MHz |
| ss | 5803.4 MHz | 11.3 MHz | 82.4 and 84.8 MHz |
| ff | 6226.9 MHz | 23.1 MHz | 75.5 and 72.7 MHz |

The supply moves the frequency by 9.5 to 16.1 MHz and temperature by at most 7.8 MHz. With the band
search leaving up to 56 MHz, a band needs 79.1 MHz of reach each side of vmid, which band 8 misses
at ff.

## Dividers and buffer

Divider chain (`benches/dividers.py`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Ratio of ÷2 and ÷15, ratio of ÷4 | 30, 4 | 30, 4 | 30, 4 |
| Tank crossing to feedback edge | 278 ps | 376 ps | 211 ps |
| ÷2 input capacitance a side | 14.5 fF | 14.6 fF | 14.4 fF |
| Power ÷2 / CML→CMOS / ÷15 / ÷4 | 1.96 / 1.57 / 0.32 / 0.005 mW | 1.56 / 1.17 / 0.28 / 0.005 mW | 2.31 / 2.01 / 0.36 / 0.006 mW |

The ÷2 toggles from 4 to 10 GHz at every corner (the whole sweep). The CML→CMOS converter fails
above 7.0 GHz of input at ss.

Output buffer (`benches/buffer.sp` under `signoff sim`, 20 fixed-seed mismatch samples a corner,
sine of 0.30 V a side through 400 Ω, 200 fF a side):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Duty cycle, range of 20 samples | 48.34 to 50.82 % | 48.04 to 51.02 % | 48.42 to 50.97 % | 47 to 53 % |
| Power | 5.11 mW | 4.26 mW | 5.71 mW | plan: 5.0 mW |

## Detector, pump, filter and bias

| Figure | Value | Run |
|---|---|---|
| Reset pulse | 460 ps | `benches/pfd.py`, tt |
| up and dn width at zero phase error | 499.5 and 489.9 ps | `benches/pfd.py`, tt |
| Phase window threshold | between 325 and 350 ps | scratch sweeps at tt |
| wide for ±1 ns, ±100 ps | set, clear at tt, ss and ff | `benches/pfd.py` under `signoff run` |
| Icp at code 4, vctrl 0.6 V | 184.7 µA up, 185.0 µA down | `benches/charge_pump.py`, tt |
| Worst up/down mismatch over vctrl 0.3 to 0.9 V | 0.44 % (tt), 0.40 % (ss) | `benches/charge_pump.py` |
| R1, C1, drawn C2 | 17.99 kΩ, 13.0 pF, 0.40 pF | `benches/bias.py`, tt |
| Icp·R1 at tt, ss, ff | 3.316, 3.113, 3.522 V | `benches/bias.py` |
| Icp·R1 / vmid at tt, ss, ff | 5.538, 5.475, 5.600 | `benches/bias.py` |
| Detector, pump and bias supply | 0.93 mW | pfd, charge_pump and bias benches, tt |

Icp·R1 moves by −6.1 % and +6.2 % from tt, of which vmid's ±5 % is the larger part.

The pump's vctrl port sees more than the planned C2. An AC run of the oscillator at tt gives 1.26 pF
at its vctrl port through about 5 kΩ, against 0.52 pF planned for C2 with the varactor included.
