# Design failures

Each entry is a circuit, bench or loop that did not work when first run, with its cause and the fix.
All runs are schematic simulations in ngspice at tt unless an entry names another corner.

## Loop closure

The loop was first closed with every block replaced by a behavioural stand-in (benches/behavioural/),
then the blocks were swapped for their transistors one at a time.

The swaps that locked at once, all at tt with `benches/loop.py --behavioural ...`:

| Blocks on transistors | settle_cycles | hold_cycles | Final phase error | CPU |
|---|---|---|---|---|
| none (all stand-ins) | 10 | 55 | −6.5 ps | 16 s |
| PFD | 10 | 55 | −0.9 ps | 27 min |
| all but the oscillator | 17 | 48 | −25.6 ps | 40 min |
| all | 14 | 51 | −30.7 ps | 49.5 min |

- **Transistor PFD swapped in (loop locked).** The loop settled in 10 cycles as with the stand-in, but the
  run took 27 CPU-minutes against 15 s. About 200 PSP devices of the detector cost 2.5 ms per Newton
  iteration. No fix in this revision. The device count of every block now sets the loop's CPU time.
- **Dividers, pump, filter, bias and buffer swapped in (first try stalled).** The ÷2 latch sat balanced for
  18 ns and the ÷30 period read from the open-loop run was wrong, so the preset search wandered. The bench
  now tips the latch and the converter's keepers with .ic, and refuses an open-loop run whose feedback
  periods differ by more than 1 %.
- **Same swap, second try (vctrl fell 100 mV in 30 ns with the pump disabled).** The run had started with
  `uic`, so every node not named in .ic started at 0 V, and a 14 A spike at t = 0 knocked vctrl down. The
  runs now start from the operating point with the .ic values held, and the tank is started by a 50 ps
  current kick.
- **Same swap, third try (vctrl still fell with the pump disabled).** The detector ran during the open-loop
  runs. Its pulses closed the pump's steering switches onto the idle source and sink nodes (0.2 V and 0 V,
  since the disabled sources let them float), and the charge they shared pulled vctrl down each cycle. The
  detector is now held in reset whenever the pump is disabled, in the bench and as a rule for the
  sequencer.

## Oscillator

- **No start, tail collapsed.** The first 20 µm pair with vb guessed at 0.65 V pulled vcs to 0.06 V, so the
  tail left saturation and the tank never started. vb now comes from the secant search, and a 30 ps
  current kick across the tank starts each run.
- **Amplitude stuck near class-B (0.19 to 0.24 V at 2 mA).** The loaded tank's Rp is 340 to 390 Ω, not
  415 Ω, and a narrow pair keeps both sides conducting. A wider pair and 2.4 mA of tail give 0.32 V. The
  planned 0.40 V is not reachable within about 3 mW.
- **Weak class-C at ss (0.145 V with a 64 µm pair).** Lower mobility at 125 °C widened the conduction
  angle. A 128 µm pair and 1 pF of gate coupling give 0.205 V.
- **Irregular bank steps (43 to 86 MHz).** The 80 kΩ rppd bias resistors of the bank added about 7 fF each,
  which does not scale with the bit's weight. Minimum pull devices driven by the bit itself replaced them,
  and the steps run monotonically from 44 to 63 MHz.
- **Varactor Q of 4 to 6.** The kit's rfmode=1 card carries a fixed 40 Ω gate resistance per instance, so
  the varactor is split into unit instances.
- **Kvco dome of ±20 %.** Varactors tied to one side see only about 0.23 V of swing, and offset sections
  would have needed a gate bias above vdd. Coupling each varactor across the tank flattened Kvco to about
  ±7 % over 0.38 to 0.82 V.
- **Short tuning runs read 2.6 MHz high.** The varactor gate bias drifts about 5 mV with a 30 ns time
  constant once the tank swings, so it is now one of the settled nodes.
- **Secant overshoot at ss.** The drift of vb bends sharply where the class-C amplitude collapses, and the
  kicked amplitude decaying during a run distorted the reading. The search now uses false position once
  the root is bracketed, scales the kick to the previous run's amplitude and predicts the other slow nodes
  at the new vb.
- **Slow dynamic-bias start.** The first amplifier slewed vb at 0.13 V/µs at ss, so oscillation began only
  at 3.4 µs. Split-tail degeneration and the wider pair moved the start to 1.7 µs.
- **Drift runs not settled at ff after three secant runs.** vb still moved about 0.1 V/µs and vcs sat at
  0.19 to 0.27 V instead of 0.30 V. The drift bench settles over five runs, which moved its frequencies by
  up to 1.7 MHz. The tuning bench still uses three, so its ff figures may carry a similar error.

## Dividers and buffer

- **÷2 first cut, tail source under three stacked pairs.** The tail node sat at 47 mV and nothing toggled,
  because a 0.13 µm lv NMOS carries only about 16 µA/µm at Vgs = 0.6 V and four stacked devices do not fit
  in 1.2 V. The tail was dropped and the clock pairs are biased from a short-channel replica fed by ibias.
  The latch gain was then only 1.3, which 690 Ω loads and wider sense and hold pairs raised.
- **÷2 never started.** A noiseless divider with perfectly symmetric drive sits at its balance point. The
  benches tip the master latch with .ic.
- **Operating point failed with the CML preamp.** The converter's output sat at mid-supply, the TSPC loops
  saw a half-on clock and gmin stepping failed. The benches set .ic on the converter's keeper nodes.
- **First converter too slow at ss.** Self-biased inverters alone swung only 0.33 to 1.17 V at 3 GHz at
  1.14 V and 125 °C, and the chain divided by 20. A CML preamp was added in front, and 600 µA in it with a
  lighter output stage extended ss operation from about 6.5 to 7.0 GHz.
- **÷15 too slow at ss.** Flop A's three-device pull-down was 0.75 µm and its output drove too much, so it
  fell only to 0.29 V. That stage was widened to 1.5 µm and load moved off the node.
- **÷15 retiming race.** The path from the 3 GHz edge through ÷3 and ÷5 to the retiming flop took 353 ps at
  ss, longer than the 333 ps input period, and an early version gave an extra feedback edge after reset.
  The retiming flop now decodes the state before ÷5 moves (NAND of xa, xb, xc, xe), so its data settle two
  input cycles early.
- **Buffer stages directly coupled.** Under mismatch the duty cycle's σ was 1.03 % and the worst sample
  47.1 %, because stage 1's offset passed straight through. Stage 2 is now coupled through 150 fF caps,
  which brought σ to 0.7 %.
- **Divider bench measured only the periods it found.** A converter that skipped cycles passed, the check
  started before the coupling networks had settled, and the ratio took in the first period after reset.
  The bench now counts edges, waits 3 ns and drops the first feedback edge.
- **Singular matrix on 2 of 20 ff mismatch seeds.** ngspice reported it at the buffer's capacitor-coupled
  gate-bias nodes and recovered by gmin stepping. The deck sets `.options rshunt=1e12`, which left the
  results unchanged.

## Detector, pump, filter and bias

- **Phase window too short.** A first window delay of about 0.46 ns flagged 150 ps errors, because it
  sampled before the lock pulses ended. Three `dlygate4sd3` and one `dlygate4sd1` put the threshold near
  340 ps.
- **Pump mismatch with NMOS sources in charge.** With the NMOS sources setting the current and the PMOS
  following, up and down differed by 1.8 to 3.7 % and Icp moved about ±15 % with vctrl, because the kit
  NMOS output resistance is poor (about 50 %/V even at L = 2 µm). The PMOS sources now set the current and
  the NMOS side follows the replica amplifier.
- **Steering switches too small.** Switches of 2 µm and 4 µm dropped 0.26 to 0.29 V through body effect
  and weak drive at Vgs near 0.9 V. They are 8 µm and 20 µm in fingers, with one-finger replicas.
- **Replica amplifier output swing.** It could not pull vbn to about 0.33 V when vctrl was above 0.7 V at
  1.14 V, so its loop saturated and mismatch reached 4.5 % at 0.9 V. Each input half now folds both branch
  currents to the output.
- **Pump current moving with corner.** The pump's NMOS mirror drain followed vdd − Vsg, which moved
  Icp·R1/vmid by −2.0 % at ss and +3.0 % at ff. A cascode held at the diode voltage cut this to ±1.1 %.
- **Constant-gm resistor from a weak-inversion estimate.** About 2.3 kΩ ran the core at 70 to 85 µA. The
  simulated value is about 6 kΩ (45.9 µm of rppd).
- **Larger detector drivers.** Upsizing either set raised the detector-and-pump charge offset from 3.5 to
  4.3 fC a cycle, so it was reverted.
- **Bench slips.** A maximum step of exactly 2 ps hit "timestep too small" at a source breakpoint (1.9 ps
  is used), the bias operating point first ran with en low, and the pump bench printed the lock charge with
  its sign flipped. All three were fixed in the benches.
